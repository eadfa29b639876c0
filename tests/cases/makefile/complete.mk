# Netlists and layout, the layout named directly
BLOCKS := bitcell clock_gen
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
netlists: $(NETLISTS)
bench: netlists build/layout/column.gds
	true
