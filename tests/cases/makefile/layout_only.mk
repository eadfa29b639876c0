# A bench target without the netlists
BLOCKS := bitcell clock_gen
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
netlists: $(NETLISTS)
layout: build/layout/column.gds
bench: layout
	true
