* sram9t_16x16 read energy, self-shutting against reference amplifier
.include netlist/wires.spice
.include netlist/column.spice

* SUPPLIES
* Each column has its own source, which feeds its amplifier, AND, output
* latch and precharge. Its cells, control, rows and drivers share VDD.
VDD VDD 0 {vdd}
VSELF VDD_SELF 0 {vdd}
VREF VDD_REF 0 {vdd}

* STIMULUS
* Two short write cycles set the start state, so that no initial condition
* reaches inside the columns: row 0 takes 1, then row 15 takes 0. Then both
* rows are read at 10 MHz, and an idle edge ends the second read's window.
* Row selects move while CLK is low and the wordlines are off. Rows 1 to 14
* stay unselected in whatever state the operating point leaves them, the same
* in both paths.
.param tstop=242n
VCLK CLK_SRC 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0
+ 40n 0 40.1n {vdd} 90n {vdd} 90.1n 0 140n 0 140.1n {vdd} 190n {vdd} 190.1n 0 240n 0 240.1n {vdd})
VRE RE_SRC 0 PWL(0 {vdd} 215n {vdd} 215.1n 0)
VWE WE_SRC 0 PWL(0 {vdd} 19n {vdd} 19.1n 0)
VD D_SRC 0 PWL(0 {vdd} 11n {vdd} 11.1n 0)
VD_B D_B_SRC 0 PWL(0 0 11n 0 11.1n {vdd})
VPA0 PA0_SRC 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 20n 0 20.1n {vdd} 115n {vdd} 115.1n 0)
VPB0 PB0_SRC 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 20n 0 20.1n {vdd} 115n {vdd} 115.1n 0)
VPA15 PA15_SRC 0 PWL(0 0 11n 0 11.1n {vdd} 20n {vdd} 20.1n 0 115n 0 115.1n {vdd} 215n {vdd} 215.1n 0)
VPB15 PB15_SRC 0 PWL(0 0 11n 0 11.1n {vdd} 20n {vdd} 20.1n 0 115n 0 115.1n {vdd} 215n {vdd} 215.1n 0)
VOFF OFF_SRC 0 0

* INPUT DRIVERS
Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
Xbuf_RE RE_SRC 0 0 VDD VDD RE sky130_fd_sc_hd__buf_2
Xbuf_WE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
Xbuf_PA0 PA0_SRC 0 0 VDD VDD PA0 sky130_fd_sc_hd__buf_2
Xbuf_PB0 PB0_SRC 0 0 VDD VDD PB0 sky130_fd_sc_hd__buf_2
Xbuf_PA15 PA15_SRC 0 0 VDD VDD PA15 sky130_fd_sc_hd__buf_2
Xbuf_PB15 PB15_SRC 0 0 VDD VDD PB15 sky130_fd_sc_hd__buf_2
Xbuf_D D_SRC 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
Xbuf_D_B D_B_SRC 0 0 VDD VDD D_B sky130_fd_sc_hd__buf_2
Xbuf_OFF OFF_SRC 0 0 VDD VDD OFF sky130_fd_sc_hd__buf_2

* CONTROL
Xclock CLK RE WE PCH_B LG READ RDEN WREN WD SE_IN SE VDD 0 clock_gen
Xdelay READ SE_IN VDD 0 delay_line
Xwire_PCH_B PCH_B 0 pch_wire others=14
Xwire_LG LG 0 control_wire
Xwire_SE SE 0 se_wire others=14
Xwire_WD WD 0 wd_wire others=14

* ROWS
Xrow0 PA0 PB0 RDEN WREN RD0 WR0 VDD 0 row_driver
Xrow15 PA15 PB15 RDEN WREN RD15 WR15 VDD 0 row_driver
Xwire_RD0 RD0 0 read_wordline_wire others=14
Xwire_WR0 WR0 0 write_wordline_wire others=14
Xwire_RD15 RD15 0 read_wordline_wire others=14
Xwire_WR15 WR15 0 write_wordline_wire others=14
Xload_RD0 RD0 0 wordline_load
Xload_WR0 WR0 0 wordline_load
Xload_RD15 RD15 0 wordline_load
Xload_WR15 WR15 0 wordline_load

* SELF-SHUTTING PATH
Xself WR0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF WR15
+ RD0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF RD15
+ PCH_B WD SE D D_B Q_SELF WBL_SELF WBLB_SELF RBL_SELF RBLB_SELF VDD_SELF VDD 0 column
Xflop_self CLK Q_SELF 0 0 VDD VDD QF_SELF sky130_fd_sc_hd__dfxtp_1
CQ_SELF Q_SELF 0 10f

* REFERENCE PATH
Xref WR0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF WR15
+ RD0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF RD15
+ PCH_B WD SE D D_B Q_REF WBL_REF WBLB_REF RBL_REF RBLB_REF VDD_REF VDD 0 column_ref
Xflop_ref CLK Q_REF 0 0 VDD VDD QF_REF sky130_fd_sc_hd__dfxtp_1
CQ_REF Q_REF 0 10f

* OTHER COLUMNS AND LATCHES
* Gate loads of the 14 columns and 22 input latches that the macro adds to
* each control line and wordline, as kit devices in m copies, so that SE
* meets RD with the macro's edges.
Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=14
Xload_lg_p VDD LG VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 m=22
Xload_lg_n 0 LG 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 m=22
Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=14
Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=14
Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=14
Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=14
.subckt wordline_load WL VSS
Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=14
.ends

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
