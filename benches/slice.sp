* sram9t_16x16 column slice: column, decode, control and the other columns' loads
.include netlist/wires.spice
.include netlist/column.spice
.include benches/slice_stimulus.spice

* SUPPLY
VDD VDD 0 {vdd}

* INPUT DRIVERS
Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
Xbuf_A0 A0_SRC 0 0 VDD VDD A0 sky130_fd_sc_hd__buf_2
Xbuf_A1 A1_SRC 0 0 VDD VDD A1 sky130_fd_sc_hd__buf_2
Xbuf_A2 A2_SRC 0 0 VDD VDD A2 sky130_fd_sc_hd__buf_2
Xbuf_A3 A3_SRC 0 0 VDD VDD A3 sky130_fd_sc_hd__buf_2
Xbuf_RE RE_SRC 0 0 VDD VDD RE sky130_fd_sc_hd__buf_2
Xbuf_WE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
Xbuf_D0 D0_SRC 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2

* INPUT LATCHES
Xlatch_A0 A0 LG A0_L A0_LB VDD 0 input_latch
Xlatch_A1 A1 LG A1_L A1_LB VDD 0 input_latch
Xlatch_A2 A2 LG A2_L A2_LB VDD 0 input_latch
Xlatch_A3 A3 LG A3_L A3_LB VDD 0 input_latch
Xlatch_RE RE LG RE_L RE_LB VDD 0 input_latch
Xlatch_WE WE LG WE_L WE_LB VDD 0 input_latch
Xlatch_D0 D0 LG D0_L D0_LB VDD 0 input_latch

* CONTROL AND DECODE
Xclock CLK RE_L WE_L PCH_B LG READ RDEN WREN WD SE_IN SE VDD 0 clock_gen
Xdelay READ SE_IN VDD 0 delay_line
Xpredecode_low A0_L A1_L PL0 PL1 PL2 PL3 VDD 0 predecoder
Xpredecode_high A2_L A3_L PH0 PH1 PH2 PH3 VDD 0 predecoder
Xrow0 PL0 PH0 RDEN WREN RD0 WR0 VDD 0 row_driver
Xwire_RD0 RD0 0 read_wordline_wire others=15
Xwire_WR0 WR0 0 write_wordline_wire others=15
Xload_RD0 RD0 0 wordline_load
Xload_WR0 WR0 0 wordline_load
Xrow1 PL1 PH0 RDEN WREN RD1 WR1 VDD 0 row_driver
Xwire_RD1 RD1 0 read_wordline_wire others=15
Xwire_WR1 WR1 0 write_wordline_wire others=15
Xload_RD1 RD1 0 wordline_load
Xload_WR1 WR1 0 wordline_load
Xrow2 PL2 PH0 RDEN WREN RD2 WR2 VDD 0 row_driver
Xwire_RD2 RD2 0 read_wordline_wire others=15
Xwire_WR2 WR2 0 write_wordline_wire others=15
Xload_RD2 RD2 0 wordline_load
Xload_WR2 WR2 0 wordline_load
Xrow3 PL3 PH0 RDEN WREN RD3 WR3 VDD 0 row_driver
Xwire_RD3 RD3 0 read_wordline_wire others=15
Xwire_WR3 WR3 0 write_wordline_wire others=15
Xload_RD3 RD3 0 wordline_load
Xload_WR3 WR3 0 wordline_load
Xrow4 PL0 PH1 RDEN WREN RD4 WR4 VDD 0 row_driver
Xwire_RD4 RD4 0 read_wordline_wire others=15
Xwire_WR4 WR4 0 write_wordline_wire others=15
Xload_RD4 RD4 0 wordline_load
Xload_WR4 WR4 0 wordline_load
Xrow5 PL1 PH1 RDEN WREN RD5 WR5 VDD 0 row_driver
Xwire_RD5 RD5 0 read_wordline_wire others=15
Xwire_WR5 WR5 0 write_wordline_wire others=15
Xload_RD5 RD5 0 wordline_load
Xload_WR5 WR5 0 wordline_load
Xrow6 PL2 PH1 RDEN WREN RD6 WR6 VDD 0 row_driver
Xwire_RD6 RD6 0 read_wordline_wire others=15
Xwire_WR6 WR6 0 write_wordline_wire others=15
Xload_RD6 RD6 0 wordline_load
Xload_WR6 WR6 0 wordline_load
Xrow7 PL3 PH1 RDEN WREN RD7 WR7 VDD 0 row_driver
Xwire_RD7 RD7 0 read_wordline_wire others=15
Xwire_WR7 WR7 0 write_wordline_wire others=15
Xload_RD7 RD7 0 wordline_load
Xload_WR7 WR7 0 wordline_load
Xrow8 PL0 PH2 RDEN WREN RD8 WR8 VDD 0 row_driver
Xwire_RD8 RD8 0 read_wordline_wire others=15
Xwire_WR8 WR8 0 write_wordline_wire others=15
Xload_RD8 RD8 0 wordline_load
Xload_WR8 WR8 0 wordline_load
Xrow9 PL1 PH2 RDEN WREN RD9 WR9 VDD 0 row_driver
Xwire_RD9 RD9 0 read_wordline_wire others=15
Xwire_WR9 WR9 0 write_wordline_wire others=15
Xload_RD9 RD9 0 wordline_load
Xload_WR9 WR9 0 wordline_load
Xrow10 PL2 PH2 RDEN WREN RD10 WR10 VDD 0 row_driver
Xwire_RD10 RD10 0 read_wordline_wire others=15
Xwire_WR10 WR10 0 write_wordline_wire others=15
Xload_RD10 RD10 0 wordline_load
Xload_WR10 WR10 0 wordline_load
Xrow11 PL3 PH2 RDEN WREN RD11 WR11 VDD 0 row_driver
Xwire_RD11 RD11 0 read_wordline_wire others=15
Xwire_WR11 WR11 0 write_wordline_wire others=15
Xload_RD11 RD11 0 wordline_load
Xload_WR11 WR11 0 wordline_load
Xrow12 PL0 PH3 RDEN WREN RD12 WR12 VDD 0 row_driver
Xwire_RD12 RD12 0 read_wordline_wire others=15
Xwire_WR12 WR12 0 write_wordline_wire others=15
Xload_RD12 RD12 0 wordline_load
Xload_WR12 WR12 0 wordline_load
Xrow13 PL1 PH3 RDEN WREN RD13 WR13 VDD 0 row_driver
Xwire_RD13 RD13 0 read_wordline_wire others=15
Xwire_WR13 WR13 0 write_wordline_wire others=15
Xload_RD13 RD13 0 wordline_load
Xload_WR13 WR13 0 wordline_load
Xrow14 PL2 PH3 RDEN WREN RD14 WR14 VDD 0 row_driver
Xwire_RD14 RD14 0 read_wordline_wire others=15
Xwire_WR14 WR14 0 write_wordline_wire others=15
Xload_RD14 RD14 0 wordline_load
Xload_WR14 WR14 0 wordline_load
Xrow15 PL3 PH3 RDEN WREN RD15 WR15 VDD 0 row_driver
Xwire_RD15 RD15 0 read_wordline_wire others=15
Xwire_WR15 WR15 0 write_wordline_wire others=15
Xload_RD15 RD15 0 wordline_load
Xload_WR15 WR15 0 wordline_load

* COLUMN UNDER TEST
Xcolumn WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D0_L D0_LB Q WBL WBLB RBL RBLB VDD VDD 0 column
Xflop CLK Q 0 0 VDD VDD QF sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f

* OTHER COLUMNS
* Each line carries the gates that the other 15 columns and the other 15 input
* latches hang on it, as kit devices in m copies, and the full estimated wire.
* Per copy: PCH_B sees 5.88 um of hvt PMOS in precharge and sense_amp, LG
* 1.26 um of hvt PMOS and 1.26 um of NMOS in a latch; SE sees 0.84 um of PMOS
* and 1.5 um of NMOS in and3, 0.42 um of hvt PMOS and 0.42 um of NMOS in
* dout_latch; WD sees the 1.68 um foot.
Xwire_PCH_B PCH_B 0 pch_wire others=15
Xwire_LG LG 0 control_wire
Xwire_SE SE 0 se_wire others=15
Xwire_WD WD 0 wd_wire others=15
Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=15
Xload_lg_p VDD LG VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 m=15
Xload_lg_n 0 LG 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 m=15
Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=15
Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=15
Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=15
Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=15
.subckt wordline_load WL VSS
Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=15
.ends

* START STATE: every cell holds 1, Q holds 1
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0
.ic v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0
.ic v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0
.ic v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0
.ic v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0
.ic v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0
.ic v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0
.ic v(xcolumn.xout.lq)={vdd} v(xcolumn.xout.lqb)=0

.save v(CLK) v(Q) v(SE) v(xcolumn.TAIL) v(xcolumn.DB) v(xcolumn.DBB) v(RD0) v(RD15) v(WR0) v(WR15) v(PCH_B) v(LG) v(RBL) v(RBLB) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb) v(WD)
.tran 50p {tstop} 0 2n
* KLU solves the large extracted matrices about twice as fast as Sparse 1.3
.option method=gear klu
.control
run
set wr_singlescale
set wr_vecnames
wrdata slice.dat v(CLK) v(Q) v(SE) v(xcolumn.TAIL) v(xcolumn.DB) v(xcolumn.DBB) v(RD0) v(RD15) v(WR0) v(WR15) v(PCH_B) v(LG) v(RBL) v(RBLB) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb) v(WD)
.endc
.end
