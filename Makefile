# dibble-lumen build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES    := lumen_amp lumen_bias lumen_sw lumen_rstsw lumen_sel lumen_caps lumen_buf
NETLISTS  := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem keeps its preferences under HOME and exits without a netlist when the folder is missing
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(dir $@) -N $(notdir $@) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; cat $@.log; exit 1; }

clean:
	rm -rf build
