# dibble-lumen build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES    := lumen_amp lumen_bias lumen_sw lumen_rstsw lumen_sel lumen_caps lumen_buf
NETLISTS  := $(LEAVES:%=build/netlist/%.spice)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists clean test unit signoff pending frame

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem keeps its preferences under HOME and exits without a netlist when the folder is missing
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(dir $@) -N $(notdir $@) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; cat $@.log; exit 1; }

# MAIN JOB
# One frame at typical, its figures printed, and doc/frame_tt.png drawn from it.
# signoff sim exits 1 while a row on the same bench is open, so the target
# only requires that the frame's gain row was judged.
FRAME_RUN := build/frame/spec/frame/tt_iph_5.8e-12_tint_0.001

frame: all
	@mkdir -p build
	signoff sim signoff/lumen.toml frame --corner tt --at tint=1e-3 --at iph=5.8e-12 --out build/frame | tee build/frame.log
	@grep -q '^row frame_gain, \(met\|missed\)' build/frame.log || { echo "frame_gain not judged"; exit 1; }
	gnuplot -e "input='$(FRAME_RUN)/frame_wave.dat'; output='doc/frame_tt.png'" scripts/frame_plot.gp

# TESTS
unit:
	tclsh tests/measure_test.tcl
	tclsh tests/model_test.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The script's own tests run last, so that their count closes the log.
test: pending signoff unit

clean:
	rm -rf build

# SEQUENCER
RTL := rtl/lumen_seq_cosim.sv rtl/lumen_seq.sv

.PHONY: cosim lint

cosim: build/cosim/lumen_seq_cosim.so

# vlnggen takes the library's name from the first .v source, so the wrapper is linked in under that extension
build/cosim/lumen_seq_cosim.so: $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/lumen_seq_cosim.sv build/cosim/lumen_seq_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module lumen_seq_cosim lumen_seq_cosim.v ../../rtl/lumen_seq.sv >vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

lint:
	verilator --lint-only -Wall rtl/lumen_seq.sv
	verilator --lint-only -Wall --top-module lumen_seq_cosim $(RTL)

# CROSSINGS
# Each block's shortest bench once at every corner of crossings/lumen_crossings.toml,
# outside CI. A run that misses a row still leaves its log, and the report lists it.
CROSS_CONFIG  := crossings/lumen_crossings.toml
CROSS_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSS_CONFIG) | grep -v crossings)
CROSS_BENCHES := amp loop switch buffer frame
CROSS_LOGS    := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),build/crossings/$(corner)/$(bench).log))
CROSS_AT_frame := --at tint=1e-3 --at iph=5.8e-12

.PHONY: crossings

crossings: all
	rm -rf build/crossings
	$(MAKE) -j3 $(CROSS_LOGS)
	tclsh scripts/crossings.tcl build/crossings $(CROSS_CONFIG) $(CROSS_BENCHES) > doc/crossings.md

build/crossings/%.log:
	@mkdir -p $(dir $@)
	-signoff sim $(CROSS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) $(CROSS_AT_$(notdir $*)) \
	  --out build/crossings/$* > $@.part 2>&1; echo "exit = $$?" >> $@.part
	mv $@.part $@

# LAYOUT
# The drawn core and the netlist it is matched against: the core's own
# level and the leaf cells it holds.
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := lumen_amp lumen_rstsw lumen_sel lumen_sw lumen_caps

.PHONY: layout plot

layout: build/layout/lumen_core.gds build/layout/lumen_core.spice

build/layout/lumen_core.gds: layout/lumen_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lumen_core.tcl >build/layout/magic.log 2>&1 </dev/null
	@grep -q '^drc_count = ' build/layout/magic.log && test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

build/layout/lumen_core.spice: spice/lumen_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p build/layout
	cat $(CORE_LEAVES:%=build/netlist/%.spice) spice/lumen_core.spice >$@

# KLayout in batch draws the picture of the core from its GDS
plot: doc/lumen_core.png

doc/lumen_core.png: build/layout/lumen_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# RECORDS
# The model bench at each corner, then the model's sweeps with the
# parameters of those runs. The transistor points on the transfer plot come
# from the inl bench at slow and the frame bench at tt, 1 ms and 5.8 pA, run
# here. signoff sim exits 1 while a row on its bench is open, so each step
# only requires the data it leaves.
RECORDS         := build/records
RECORDS_CORNERS := tt slow fast
RECORDS_FRAME   := $(RECORDS)/frame/spec/frame/tt_iph_5.8e-12_tint_0.001

.PHONY: records

records: all
	rm -rf $(RECORDS)
	$(MAKE) -j2 $(RECORDS_CORNERS:%=$(RECORDS)/%.log) $(RECORDS)/inl.log $(RECORDS)/frame.log
	@for corner in $(RECORDS_CORNERS); do \
	  test -f $(RECORDS)/$$corner/spec/model/$$corner/lumen_params.txt || \
	    { echo "no model parameters at $$corner"; tail -3 $(RECORDS)/$$corner.log; exit 1; }; done
	@test -f $(RECORDS)/inl/spec/inl/slow/inl.dat || { echo "no inl points"; exit 1; }
	tail -n +2 $(RECORDS)/inl/spec/inl/slow/inl.dat > $(RECORDS)/transistor_inl.dat
	@sed -n 's/^ideal_step_v = //p' $(RECORDS_FRAME)/run.log > $(RECORDS)/frame_ideal.txt
	@sed -n 's/^out_step_v = //p' $(RECORDS_FRAME)/run.log > $(RECORDS)/frame_step.txt
	@test -s $(RECORDS)/frame_ideal.txt && test -s $(RECORDS)/frame_step.txt || { echo "no frame point"; exit 1; }
	paste -d ' ' $(RECORDS)/frame_ideal.txt $(RECORDS)/frame_step.txt > $(RECORDS)/transistor_frame.dat
	tclsh scripts/records.tcl $(RECORDS) $(RECORDS_CORNERS)
	gnuplot -e "folder='$(RECORDS)'; output='doc/model_transfer.png'" scripts/records_transfer.gp
	gnuplot -e "folder='$(RECORDS)'; output='doc/model_dark.png'" scripts/records_dark.gp
	gnuplot -e "folder='$(RECORDS)'; output='doc/model_trim.png'" scripts/records_trim.gp

$(RECORDS)/%.log:
	@mkdir -p $(RECORDS)
	-signoff sim signoff/lumen.toml model --corner $* --out $(RECORDS)/$* > $@ 2>&1

$(RECORDS)/inl.log:
	@mkdir -p $(RECORDS)
	-signoff sim signoff/lumen.toml inl --corner slow --out $(RECORDS)/inl > $@ 2>&1

$(RECORDS)/frame.log:
	@mkdir -p $(RECORDS)
	-signoff sim signoff/lumen.toml frame --corner tt --at tint=1e-3 --at iph=5.8e-12 \
	  --out $(RECORDS)/frame > $@ 2>&1
