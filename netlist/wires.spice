* Wire loads outside the drawn column. The column's own wiring comes from its
* extraction; benches that hold fewer than sixteen drawn columns add the
* others' wire as extracted from one column (the others parameter).

* WORDLINES
* The strap from the row driver to the first column, near 5 um of metal 1,
* and 1.46 fF (WR) or 1.32 fF (RD) across each column
.subckt write_wordline_wire WL VSS others=0
C0 WL VSS {1e-15 + others * 1.46e-15}
.ends

.subckt read_wordline_wire WL VSS others=0
C0 WL VSS {1e-15 + others * 1.32e-15}
.ends

* COLUMN CONTROL
* PCH_B, SE and WD run up from clock_gen to the array, near 30 um at about
* 0.2 fF/um, so 6 fF, then across each column: PCH_B 16.9 fF (it runs the
* column's height from the amplifier to the precharge), SE 4.1 fF, WD 1.0 fF
.subckt pch_wire LINE VSS others=0
C0 LINE VSS {6e-15 + others * 16.9e-15}
.ends

.subckt se_wire LINE VSS others=0
C0 LINE VSS {6e-15 + others * 4.1e-15}
.ends

.subckt wd_wire LINE VSS others=0
C0 LINE VSS {6e-15 + others * 1.0e-15}
.ends

* LATCH GATE
* LG runs along the 22 input latches and up from clock_gen, near 90 um at
* about 0.2 fF/um, so 18 fF
.subckt control_wire LINE VSS
C0 LINE VSS 18f
.ends
