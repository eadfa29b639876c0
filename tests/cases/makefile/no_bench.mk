# No bench target
BLOCKS := bitcell clock_gen
netlists: $(BLOCKS:%=build/netlist/%.spice)
