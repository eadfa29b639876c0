# No list of blocks
bench: build/layout/column.gds
	true
