* sram9t_16x16 drawn column alone, driven as clock_gen and the row drivers drive it
.include netlist/wires.spice
.include netlist/column.spice
.include benches/column_stimulus.spice

* SUPPLY
VDD VDD 0 {vdd}

* CONTROL LINES THROUGH KIT BUFFERS
Xbuf_WR0 WR0_SRC 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_2
Xbuf_WR15 WR15_SRC 0 0 VDD VDD WR15 sky130_fd_sc_hd__buf_2
Xbuf_WRX WRX_SRC 0 0 VDD VDD WRX sky130_fd_sc_hd__buf_2
Xbuf_RD0 RD0_SRC 0 0 VDD VDD RD0 sky130_fd_sc_hd__buf_2
Xbuf_RD15 RD15_SRC 0 0 VDD VDD RD15 sky130_fd_sc_hd__buf_2
Xbuf_PCH_B PCH_B_SRC 0 0 VDD VDD PCH_B sky130_fd_sc_hd__buf_2
Xbuf_WD WD_SRC 0 0 VDD VDD WD sky130_fd_sc_hd__buf_2
Xbuf_SE SE_SRC 0 0 VDD VDD SE sky130_fd_sc_hd__buf_2
Xbuf_D D_SRC 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
Xbuf_D_B D_B_SRC 0 0 VDD VDD D_B sky130_fd_sc_hd__buf_2
VOFF OFF_SRC 0 0
Xbuf_OFF OFF_SRC 0 0 VDD VDD OFF sky130_fd_sc_hd__buf_2

* COLUMN
* Rows 1 to 14 share one write wordline, raised only to set the start state,
* and their read wordlines are held low.
Xcolumn WR0 WRX WRX WRX WRX WRX WRX WRX WRX WRX WRX WRX WRX WRX WRX WR15
+ RD0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF RD15
+ PCH_B WD SE D D_B Q WBL WBLB RBL RBLB VDD VDD 0 column
Xflop OFF Q 0 0 VDD VDD QF sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f

* OTHER COLUMNS
* The lines that the column shares carry the other fifteen columns' gates,
* as kit devices in m copies, and the full estimated wire, as in the slice.
Xwire_RD0 RD0 0 wordline_wire
Xwire_WR0 WR0 0 wordline_wire
Xwire_RD15 RD15 0 wordline_wire
Xwire_WR15 WR15 0 wordline_wire
Xload_RD0 RD0 0 wordline_load
Xload_WR0 WR0 0 wordline_load
Xload_RD15 RD15 0 wordline_load
Xload_WR15 WR15 0 wordline_load
Xwire_PCH_B PCH_B 0 control_wire
Xwire_SE SE 0 control_wire
Xwire_WD WD 0 control_wire
Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=15
Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=15
Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=15
Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=15
Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=15
.subckt wordline_load WL VSS
Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=15
.ends

.save v(Q) v(SE) v(RBL) v(RBLB)
.tran 50p {tstop} 0 0.5n
.option method=gear
.control
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(Q) v(SE) v(RBL) v(RBLB)
.endc
.end
