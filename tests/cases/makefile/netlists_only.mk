# The bench target before the layout was among its prerequisites
BLOCKS := bitcell clock_gen
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	true
layout: build/layout/column.gds
build/layout/column.gds: layout/column.tcl
	true
bench: netlists
	true
