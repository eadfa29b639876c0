* sram9t_16x16 read energy, self-shutting against reference amplifier
.include netlist/wires.spice
.include netlist/column.spice

* SUPPLIES
* Each column has its own source, which feeds its amplifier, AND, output
* latch and precharge. Its cells hang on it too, but a read port draws from
* the bitlines, so the cells add only leakage. Control, rows and drivers
* share VDD.
VDD VDD 0 {vdd}
VSELF VDD_SELF 0 {vdd}
VREF VDD_REF 0 {vdd}

* STIMULUS
* Read row 0 (holds 1), then row 15 (holds 0), then an idle edge that ends
* the second read's window.
.param tstop=222n
VCLK CLK_SRC 0 PWL(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0
+ 220n 0 220.1n {vdd})
VRE RE_SRC 0 PWL(0 {vdd} 195n {vdd} 195.1n 0)
VWE WE_SRC 0 0
VPA0 PA0_SRC 0 PWL(0 {vdd} 95n {vdd} 95.1n 0)
VPB0 PB0_SRC 0 PWL(0 {vdd} 95n {vdd} 95.1n 0)
VPA15 PA15_SRC 0 PWL(0 0 95n 0 95.1n {vdd} 195n {vdd} 195.1n 0)
VPB15 PB15_SRC 0 PWL(0 0 95n 0 95.1n {vdd} 195n {vdd} 195.1n 0)

* INPUT DRIVERS
Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
Xbuf_RE RE_SRC 0 0 VDD VDD RE sky130_fd_sc_hd__buf_2
Xbuf_WE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
Xbuf_PA0 PA0_SRC 0 0 VDD VDD PA0 sky130_fd_sc_hd__buf_2
Xbuf_PB0 PB0_SRC 0 0 VDD VDD PB0 sky130_fd_sc_hd__buf_2
Xbuf_PA15 PA15_SRC 0 0 VDD VDD PA15 sky130_fd_sc_hd__buf_2
Xbuf_PB15 PB15_SRC 0 0 VDD VDD PB15 sky130_fd_sc_hd__buf_2

* CONTROL
Xclock CLK RE WE PCH_B READ RDEN WREN WD SE_IN SE VDD 0 clock_gen
Xdelay READ SE_IN VDD 0 delay_line
Xwire_PCH_B PCH_B 0 control_wire
Xwire_SE SE 0 control_wire
Xwire_WD WD 0 control_wire

* ROWS
Xrow0 PA0 PB0 RDEN WREN RD0 WR0 VDD 0 row_driver
Xrow15 PA15 PB15 RDEN WREN RD15 WR15 VDD 0 row_driver
Xwire_RD0 RD0 0 wordline_wire
Xwire_WR0 WR0 0 wordline_wire
Xwire_RD15 RD15 0 wordline_wire
Xwire_WR15 WR15 0 wordline_wire
Xload_RD0 RD0 0 wordline_load
Xload_WR0 WR0 0 wordline_load
Xload_RD15 RD15 0 wordline_load
Xload_WR15 WR15 0 wordline_load

* SELF-SHUTTING PATH
Xself WR0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WR15 RD0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RD15
+ PCH_B WD SE 0 0 Q_SELF WBL_SELF WBLB_SELF RBL_SELF RBLB_SELF VDD_SELF 0 column
Xwire_self WBL_SELF WBLB_SELF RBL_SELF RBLB_SELF 0 bitline_wires
Xflop_self CLK Q_SELF 0 0 VDD VDD QF_SELF sky130_fd_sc_hd__dfxtp_1
CQ_SELF Q_SELF 0 10f

* REFERENCE PATH
Xref WR0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WR15 RD0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RD15
+ PCH_B WD SE 0 0 Q_REF WBL_REF WBLB_REF RBL_REF RBLB_REF VDD_REF 0 column_ref
Xwire_ref WBL_REF WBLB_REF RBL_REF RBLB_REF 0 bitline_wires
Xflop_ref CLK Q_REF 0 0 VDD VDD QF_REF sky130_fd_sc_hd__dfxtp_1
CQ_REF Q_REF 0 10f

* OTHER COLUMNS AND LATCHES
* Gate loads of the 14 columns and 22 input latches that the macro adds to
* each control line and wordline, as kit devices in m copies, so that SE
* meets RD with the macro's edges.
Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=14
Xload_pch_latch_p VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 m=22
Xload_pch_latch_n 0 PCH_B 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=22
Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=14
Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=14
Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=14
Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=14
.subckt wordline_load WL VSS
Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=14
.ends

* START STATE: even rows hold 1 and odd rows 0, so that each read bitline
* carries the read ports of eight cells. Both Q start at 0.
.ic v(xself.xcell0.q)={vdd} v(xself.xcell0.qb)=0
.ic v(xself.xcell1.q)=0 v(xself.xcell1.qb)={vdd}
.ic v(xself.xcell2.q)={vdd} v(xself.xcell2.qb)=0
.ic v(xself.xcell3.q)=0 v(xself.xcell3.qb)={vdd}
.ic v(xself.xcell4.q)={vdd} v(xself.xcell4.qb)=0
.ic v(xself.xcell5.q)=0 v(xself.xcell5.qb)={vdd}
.ic v(xself.xcell6.q)={vdd} v(xself.xcell6.qb)=0
.ic v(xself.xcell7.q)=0 v(xself.xcell7.qb)={vdd}
.ic v(xself.xcell8.q)={vdd} v(xself.xcell8.qb)=0
.ic v(xself.xcell9.q)=0 v(xself.xcell9.qb)={vdd}
.ic v(xself.xcell10.q)={vdd} v(xself.xcell10.qb)=0
.ic v(xself.xcell11.q)=0 v(xself.xcell11.qb)={vdd}
.ic v(xself.xcell12.q)={vdd} v(xself.xcell12.qb)=0
.ic v(xself.xcell13.q)=0 v(xself.xcell13.qb)={vdd}
.ic v(xself.xcell14.q)={vdd} v(xself.xcell14.qb)=0
.ic v(xself.xcell15.q)=0 v(xself.xcell15.qb)={vdd}
.ic v(xself.xout.lq)=0 v(xself.xout.lqb)={vdd}

.ic v(xref.xcell0.q)={vdd} v(xref.xcell0.qb)=0
.ic v(xref.xcell1.q)=0 v(xref.xcell1.qb)={vdd}
.ic v(xref.xcell2.q)={vdd} v(xref.xcell2.qb)=0
.ic v(xref.xcell3.q)=0 v(xref.xcell3.qb)={vdd}
.ic v(xref.xcell4.q)={vdd} v(xref.xcell4.qb)=0
.ic v(xref.xcell5.q)=0 v(xref.xcell5.qb)={vdd}
.ic v(xref.xcell6.q)={vdd} v(xref.xcell6.qb)=0
.ic v(xref.xcell7.q)=0 v(xref.xcell7.qb)={vdd}
.ic v(xref.xcell8.q)={vdd} v(xref.xcell8.qb)=0
.ic v(xref.xcell9.q)=0 v(xref.xcell9.qb)={vdd}
.ic v(xref.xcell10.q)={vdd} v(xref.xcell10.qb)=0
.ic v(xref.xcell11.q)=0 v(xref.xcell11.qb)={vdd}
.ic v(xref.xcell12.q)={vdd} v(xref.xcell12.qb)=0
.ic v(xref.xcell13.q)=0 v(xref.xcell13.qb)={vdd}
.ic v(xref.xcell14.q)={vdd} v(xref.xcell14.qb)=0
.ic v(xref.xcell15.q)=0 v(xref.xcell15.qb)={vdd}
.ic v(xref.xout.lq)=0 v(xref.xout.lqb)={vdd}
.save v(CLK) i(VSELF) i(VREF) v(Q_SELF) v(Q_REF) v(RBL_SELF) v(RBLB_SELF) v(RBL_REF) v(RBLB_REF)
.tran 50p {tstop} 0 0.2n
.option method=gear
.control
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(CLK) i(VSELF) i(VREF) v(Q_SELF) v(Q_REF) v(RBL_SELF) v(RBLB_SELF) v(RBL_REF) v(RBLB_REF)
.endc
.end
