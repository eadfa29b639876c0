# A bench target that names one block's netlist of two
BLOCKS := bitcell clock_gen
bench: build/netlist/clock_gen.spice build/layout/column.gds
	true
