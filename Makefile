BLOCKS := bitcell precharge write_driver sense_amp and3 dout_latch row_driver predecoder delay_line clock_gen input_latch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CORNER ?= tt
BENCH ?= slice

# Corners and supplies of the crossings run outside CI: process corner,
# then the condition that differs from that corner's own
CROSSINGS := ss:temp=85 ff:vdd=1.62 ff:temp=-20 tt:vdd=1.62 tt:vdd=1.98

.PHONY: all netlists layout bench check test crossings plots flow clean offset-spread
all: netlists layout

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and parallel runs need undo kept in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q "^X" $@ || { echo "$@ holds no device" >&2; rm -f $@; exit 1; }

layout: build/layout/column.gds

build/layout/column.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	@rm -f build/layout/column.gds build/layout/column_ref.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null
	@test -s build/layout/column.gds && test -s build/layout/column_ref.gds || { echo "Magic wrote no GDS" >&2; exit 1; }

# Every bench of the macro simulates the drawn column's extraction
bench: netlists layout
	signoff sim signoff/sram9t.toml $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

# Spread of the offset over a mismatch run of the offset bench, from the
# folder that signoff sim --out wrote
offset-spread:
	@test -n "$(RUN)" || { echo "usage: make offset-spread RUN=folder" >&2; exit 2; }
	tclsh benches/offset_spread.tcl $(RUN)

check: netlists layout
	signoff run signoff/column.toml
	signoff run signoff/sram9t.toml

# Each crossing runs in folders of its own, so that they can run at once: the
# nominal slice and macro_corner, and the hold margin over its mismatch run.
crossings: netlists layout
	@mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; at=$${crossing#*:}; name=$$corner-$$(echo $$at | tr '=.' '_p'); \
	    signoff sim signoff/sram9t.toml slice macro_corner --corner $$corner --at $$at --samples 0 \
	        --out build/crossings/$$name > build/crossings/$$name.log 2>&1 & \
	    signoff sim signoff/sram9t.toml snm --corner $$corner --at $$at \
	        --out build/crossings/$$name-snm > build/crossings/$$name-snm.log 2>&1 & \
	done; wait
	tclsh benches/crossings.tcl build/crossings

# The self-test through the kit's stock OpenROAD flow, into build/flow
flow:
	tclsh flow/run.tcl build/flow

# The datasheet's curves, each from signoff sim runs named BENCH_CORNER;
# make -j2 plots runs two at once
PLOT_CORNERS := tt ss ff sf fs
plots: doc/column.png doc/read_tt.png doc/energy_tt.png doc/butterfly_ss.png doc/access_corners.png

# A missed row ends signoff sim with 1, so the run stands if its measure
# wrote its figures; plots.tcl checks the data against them
plot_bench = $(firstword $(subst _, ,$*))
plot_corner = $(lastword $(subst _, ,$*))
build/plots/%/done: $(NETLISTS) build/layout/column.gds $(wildcard benches/*.sp benches/*.tcl netlist/*.spice)
	@mkdir -p build/plots
	signoff sim signoff/sram9t.toml $(plot_bench) --corner $(plot_corner) --samples 0 \
	    --out build/plots/$* > build/plots/$*.log 2>&1; \
	    test -s build/plots/$*/spec/$(plot_bench)/$(plot_corner)/post.log
	touch $@

doc/read_tt.png: build/plots/slice_tt/done doc/plots.tcl
	tclsh doc/plots.tcl read $@ build/plots/slice_tt

doc/energy_tt.png: build/plots/energy_tt/done doc/plots.tcl
	tclsh doc/plots.tcl energy $@ build/plots/energy_tt

doc/butterfly_ss.png: build/plots/snm_ss/done doc/plots.tcl
	tclsh doc/plots.tcl butterfly $@ build/plots/snm_ss

doc/access_corners.png: $(PLOT_CORNERS:%=build/plots/slice_%/done) doc/crossings.md doc/plots.tcl
	tclsh doc/plots.tcl access $@ doc/crossings.md $(PLOT_CORNERS:%=build/plots/slice_%)

doc/column.png: build/layout/column.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py build/layout/column.gds $@

clean:
	rm -rf build
