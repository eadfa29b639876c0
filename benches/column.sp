* sram9t_16x16 drawn column alone, driven as clock_gen and the row drivers drive it
.include netlist/wires.spice
.include netlist/column.spice
.include benches/column_stimulus.spice

* SUPPLY
VDD VDD 0 {vdd}

* CONTROL LINES THROUGH KIT BUFFERS
* Each buffer is sized for the sixteen columns that its line carries, so
* that its edges come near the slice's (about 0.3 ns from 10 to 90%).
Xbuf_WR0 WR0_SRC 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_4
Xbuf_WR15 WR15_SRC 0 0 VDD VDD WR15 sky130_fd_sc_hd__buf_4
Xbuf_WR1 WR1_SRC 0 0 VDD VDD WR1 sky130_fd_sc_hd__buf_2
Xbuf_WR2 WR2_SRC 0 0 VDD VDD WR2 sky130_fd_sc_hd__buf_2
Xbuf_WR3 WR3_SRC 0 0 VDD VDD WR3 sky130_fd_sc_hd__buf_2
Xbuf_WR4 WR4_SRC 0 0 VDD VDD WR4 sky130_fd_sc_hd__buf_2
Xbuf_WR5 WR5_SRC 0 0 VDD VDD WR5 sky130_fd_sc_hd__buf_2
Xbuf_WR6 WR6_SRC 0 0 VDD VDD WR6 sky130_fd_sc_hd__buf_2
Xbuf_WR7 WR7_SRC 0 0 VDD VDD WR7 sky130_fd_sc_hd__buf_2
Xbuf_WR8 WR8_SRC 0 0 VDD VDD WR8 sky130_fd_sc_hd__buf_2
Xbuf_WR9 WR9_SRC 0 0 VDD VDD WR9 sky130_fd_sc_hd__buf_2
Xbuf_WR10 WR10_SRC 0 0 VDD VDD WR10 sky130_fd_sc_hd__buf_2
Xbuf_WR11 WR11_SRC 0 0 VDD VDD WR11 sky130_fd_sc_hd__buf_2
Xbuf_WR12 WR12_SRC 0 0 VDD VDD WR12 sky130_fd_sc_hd__buf_2
Xbuf_WR13 WR13_SRC 0 0 VDD VDD WR13 sky130_fd_sc_hd__buf_2
Xbuf_WR14 WR14_SRC 0 0 VDD VDD WR14 sky130_fd_sc_hd__buf_2
Xbuf_RD0 RD0_SRC 0 0 VDD VDD RD0 sky130_fd_sc_hd__buf_4
Xbuf_RD15 RD15_SRC 0 0 VDD VDD RD15 sky130_fd_sc_hd__buf_4
Xbuf_PCH_B PCH_B_SRC 0 0 VDD VDD PCH_B sky130_fd_sc_hd__buf_16
Xbuf_WD WD_SRC 0 0 VDD VDD WD sky130_fd_sc_hd__buf_4
Xbuf_SE SE_SRC 0 0 VDD VDD SE sky130_fd_sc_hd__buf_8
Xbuf_D D_SRC 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
Xbuf_D_B D_B_SRC 0 0 VDD VDD D_B sky130_fd_sc_hd__buf_2
VOFF OFF_SRC 0 0
Xbuf_OFF OFF_SRC 0 0 VDD VDD OFF sky130_fd_sc_hd__buf_2

* COLUMN
* Rows 1 to 14 are written once each to set the start state, and their
* read wordlines are held low.
Xcolumn WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF RD15
+ PCH_B WD SE D D_B Q WBL WBLB RBL RBLB VDD VDD 0 column
Xflop OFF Q 0 0 VDD VDD QF sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f

* OTHER COLUMNS
* The lines that the column shares carry the other fifteen columns' gates,
* as kit devices in m copies, and the full estimated wire, as in the slice.
Xwire_RD0 RD0 0 read_wordline_wire others=15
Xwire_WR0 WR0 0 write_wordline_wire others=15
Xwire_RD15 RD15 0 read_wordline_wire others=15
Xwire_WR15 WR15 0 write_wordline_wire others=15
Xload_RD0 RD0 0 wordline_load
Xload_WR0 WR0 0 wordline_load
Xload_RD15 RD15 0 wordline_load
Xload_WR15 WR15 0 wordline_load
Xwire_PCH_B PCH_B 0 pch_wire others=15
Xwire_SE SE 0 se_wire others=15
Xwire_WD WD 0 wd_wire others=15
Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=15
Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=15
Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=15
Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=15
Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=15
.subckt wordline_load WL VSS
Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=15
.ends

.save v(Q) v(SE) v(RBL) v(RBLB) v(PCH_B)
.tran 50p {tstop} 0 0.5n
* KLU solves the large extracted matrices about twice as fast as Sparse 1.3
.option method=gear klu
.control
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(Q) v(SE) v(RBL) v(RBLB) v(PCH_B)
.endc
.end
