BLOCKS := bitcell precharge write_driver sense_amp and3 dout_latch row_driver predecoder delay_line clock_gen input_latch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CORNER ?= tt
BENCH ?= slice

.PHONY: all netlists schematics bench check test clean
all: netlists

schematics: $(BLOCKS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.tcl xschem/mksch.tcl
	tclsh xschem/mksch.tcl $< > $@

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and parallel runs need undo kept in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q "^X" $@ || { echo "$@ holds no device" >&2; rm -f $@; exit 1; }

bench: netlists
	signoff sim signoff/sram9t.toml $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

check: netlists
	signoff run signoff/sram9t.toml

clean:
	rm -rf build
