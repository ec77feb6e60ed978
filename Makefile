# dibble-lumen build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES    := lumen_amp lumen_bias lumen_sw lumen_clrsw lumen_rstsw lumen_sel lumen_caps lumen_buf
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
	tclsh tests/start_check_test.tcl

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

# The benches sample on the falling clock with blocking assignments, and the
# model reads its controls both as edges and as levels, so those two
# warnings are off for them.
BENCH_LINT := verilator --lint-only -Wall -Wno-BLKSEQ -Wno-SYNCASYNCNET --timing

lint:
	verilator --lint-only -Wall rtl/lumen_seq.sv
	verilator --lint-only -Wall --top-module lumen_seq_cosim $(RTL)
	$(BENCH_LINT) --top-module lumen_seq_tb rtl/lumen_seq.sv model/lumen_channel.sv bench/lumen_seq_tb.sv
	$(BENCH_LINT) --top-module lumen_seq_reset_tb rtl/lumen_seq.sv bench/lumen_seq_reset_tb.sv

# LOGIC
# The sequencer bench around the model and the reset test, as signoff runs them.
.PHONY: logic

logic:
	signoff sim signoff/lumen.toml logic --out build/logic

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
# Every drawn block (layout/lumen_*.tcl), and the netlist that the core is
# matched against: the core's own level and the leaf cells it holds.
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := lumen_amp lumen_rstsw lumen_sel lumen_sw lumen_clrsw lumen_caps

.PHONY: layout plot

DRAWN       := $(basename $(notdir $(wildcard layout/lumen_*.tcl)))

layout: $(DRAWN:%=build/layout/%.gds) build/layout/lumen_core.spice build/layout/lumen_buf.spice

# Each drawn block is one Magic script on the shared drawing primitives.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl >build/layout/$*.magic.log 2>&1 </dev/null
	@grep -q '^drc_count = ' build/layout/$*.magic.log && test -f $@ || { tail -20 build/layout/$*.magic.log; exit 1; }

# The channel's decks still take the buffer's schematic with its estimated
# wire loads, so the drawn buffer is matched against it without them.
build/layout/lumen_buf.spice: build/netlist/lumen_buf.spice
	@mkdir -p build/layout
	grep -v '^Cw' $< >$@

build/layout/lumen_core.spice: spice/lumen_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p build/layout
	cat $(CORE_LEAVES:%=build/netlist/%.spice) spice/lumen_core.spice >$@

# KLayout in batch draws the picture of the core from its GDS
plot: doc/lumen_core.png

doc/lumen_core.png: build/layout/lumen_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# DATASHEET PLOTS
# The noise spectrum at fast and the test-mode frame at tt, each from its own
# bench run. signoff sim exits 1 while a row on the same bench is open, so
# each target only requires that its row was judged.
NOISE_RUN    := build/plots/noise/spec/noise/fast
TESTMODE_RUN := build/plots/testmode/spec/testmode/tt

.PHONY: plots

plots: doc/noise_fast.png doc/testmode_tt.png

doc/noise_fast.png: scripts/noise_plot.gp | all
	@mkdir -p build/plots
	-signoff sim signoff/lumen.toml noise --corner fast --out build/plots/noise > build/plots/noise.log 2>&1
	@grep -q '^row noise, \(met\|missed\)' build/plots/noise.log || { cat build/plots/noise.log; exit 1; }
	gnuplot -e "input='$(NOISE_RUN)/t2.dat'; output='$@'; corner='fast'" scripts/noise_plot.gp

doc/testmode_tt.png: scripts/testmode_plot.gp | all
	@mkdir -p build/plots
	-signoff sim signoff/lumen.toml testmode --corner tt --samples 0 --out build/plots/testmode > build/plots/testmode.log 2>&1
	@grep -q '^row test_step, \(met\|missed\)' build/plots/testmode.log || { cat build/plots/testmode.log; exit 1; }
	gnuplot -e "input='$(TESTMODE_RUN)/testmode_wave.dat'; output='$@'" scripts/testmode_plot.gp

# SEQUENCER FLOW
# The stock OpenROAD flow and the timing of its routed result, printed as
# figures, and the picture drawn from its GDS. The layout is not committed.
FLOW_RUN     := build/seq_flow
FLOW_GDS     := $(FLOW_RUN)/orfs/results/sky130hd/lumen_seq/base/6_final.gds
FLOW_SOURCES := rtl/lumen_seq.sv $(wildcard flow/*.tcl flow/*.mk flow/*.sdc)

.PHONY: flow flow_plot

flow: $(FLOW_GDS)

$(FLOW_GDS): $(FLOW_SOURCES)
	@mkdir -p $(FLOW_RUN)
	tclsh flow/run.tcl $(FLOW_RUN) >$(FLOW_RUN)/figures.txt || { cat $(FLOW_RUN)/figures.txt; rm -f $@; exit 1; }
	@cat $(FLOW_RUN)/figures.txt

flow_plot: doc/lumen_seq.png

doc/lumen_seq.png: $(FLOW_GDS) flow/plot.py
	$(PYTHON_EXE) flow/plot.py $< $@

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
