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
* Sixteen write cycles and a read, of 5 ns high and 3 ns low, set the start
* state, so that no initial condition reaches inside the columns and neither
* a cell nor an output latch is left in the state that the operating point
* happens to give it: row 0 takes 1, rows 1 to 14 take 0 through wordline
* pulses of their own, row 15 takes 0, and a read of row 15 sets both Q low.
* Then rows 0 and 15 are read at 10 MHz, each turning Q over, and an idle
* edge ends the second read's window. Row selects move while CLK is low and
* the wordlines are off.
.param tstop=352n
VCLK CLK_SRC 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0
+ 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 29n 0 29.1n {vdd} 34n {vdd} 34.1n 0
+ 37n 0 37.1n {vdd} 42n {vdd} 42.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0
+ 53n 0 53.1n {vdd} 58n {vdd} 58.1n 0 61n 0 61.1n {vdd} 66n {vdd} 66.1n 0
+ 69n 0 69.1n {vdd} 74n {vdd} 74.1n 0 77n 0 77.1n {vdd} 82n {vdd} 82.1n 0
+ 85n 0 85.1n {vdd} 90n {vdd} 90.1n 0 93n 0 93.1n {vdd} 98n {vdd} 98.1n 0
+ 101n 0 101.1n {vdd} 106n {vdd} 106.1n 0 109n 0 109.1n {vdd} 114n {vdd} 114.1n 0
+ 117n 0 117.1n {vdd} 122n {vdd} 122.1n 0 125n 0 125.1n {vdd} 130n {vdd} 130.1n 0
+ 133n 0 133.1n {vdd} 138n {vdd} 138.1n 0
+ 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd})
VRE RE_SRC 0 PWL(0 {vdd} 315n {vdd} 315.1n 0)
VWE WE_SRC 0 PWL(0 {vdd} 131n {vdd} 131.1n 0)
VD D_SRC 0 PWL(0 {vdd} 11n {vdd} 11.1n 0)
VD_B D_B_SRC 0 PWL(0 0 11n 0 11.1n {vdd})
VPA0 PA0_SRC 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 139n 0 139.1n {vdd} 215n {vdd} 215.1n 0)
VPB0 PB0_SRC 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 139n 0 139.1n {vdd} 215n {vdd} 215.1n 0)
VPA15 PA15_SRC 0 PWL(0 0 123n 0 123.1n {vdd} 139n {vdd} 139.1n 0 215n 0 215.1n {vdd} 315n {vdd} 315.1n 0)
VPB15 PB15_SRC 0 PWL(0 0 123n 0 123.1n {vdd} 139n {vdd} 139.1n 0 215n 0 215.1n {vdd} 315n {vdd} 315.1n 0)
* Wordlines of rows 1 to 14, each high in its write cycle, a little after the
* CLK edge and until it falls, as a row driver would hold it
VWR1 WR1_SRC 0 PWL(0 0 13.3n 0 13.4n {vdd} 18.1n {vdd} 18.2n 0)
VWR2 WR2_SRC 0 PWL(0 0 21.3n 0 21.4n {vdd} 26.1n {vdd} 26.2n 0)
VWR3 WR3_SRC 0 PWL(0 0 29.3n 0 29.4n {vdd} 34.1n {vdd} 34.2n 0)
VWR4 WR4_SRC 0 PWL(0 0 37.3n 0 37.4n {vdd} 42.1n {vdd} 42.2n 0)
VWR5 WR5_SRC 0 PWL(0 0 45.3n 0 45.4n {vdd} 50.1n {vdd} 50.2n 0)
VWR6 WR6_SRC 0 PWL(0 0 53.3n 0 53.4n {vdd} 58.1n {vdd} 58.2n 0)
VWR7 WR7_SRC 0 PWL(0 0 61.3n 0 61.4n {vdd} 66.1n {vdd} 66.2n 0)
VWR8 WR8_SRC 0 PWL(0 0 69.3n 0 69.4n {vdd} 74.1n {vdd} 74.2n 0)
VWR9 WR9_SRC 0 PWL(0 0 77.3n 0 77.4n {vdd} 82.1n {vdd} 82.2n 0)
VWR10 WR10_SRC 0 PWL(0 0 85.3n 0 85.4n {vdd} 90.1n {vdd} 90.2n 0)
VWR11 WR11_SRC 0 PWL(0 0 93.3n 0 93.4n {vdd} 98.1n {vdd} 98.2n 0)
VWR12 WR12_SRC 0 PWL(0 0 101.3n 0 101.4n {vdd} 106.1n {vdd} 106.2n 0)
VWR13 WR13_SRC 0 PWL(0 0 109.3n 0 109.4n {vdd} 114.1n {vdd} 114.2n 0)
VWR14 WR14_SRC 0 PWL(0 0 117.3n 0 117.4n {vdd} 122.1n {vdd} 122.2n 0)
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
Xself WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF RD15
+ PCH_B WD SE D D_B Q_SELF WBL_SELF WBLB_SELF RBL_SELF RBLB_SELF VDD_SELF VDD 0 column
Xflop_self CLK Q_SELF 0 0 VDD VDD QF_SELF sky130_fd_sc_hd__dfxtp_1
CQ_SELF Q_SELF 0 10f

* REFERENCE PATH
Xref WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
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
* KLU solves the large extracted matrices about twice as fast as Sparse 1.3
.option method=gear klu
.control
* BLOCK CURRENTS
* Channel current and Vds of each device whose drain or source is the path's
* supply, by its schematic name. The extracted column renames its devices, so
* there these vectors stay empty and blocks.dat holds none of them: the post
* script tells the two forms apart from the run's cells.spice.
set devices = ( xprecharge.xmrp0.msky130_fd_pr__pfet_01v8_hvt xprecharge.xmrp1.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xprecharge.xmwp0.msky130_fd_pr__pfet_01v8_hvt xprecharge.xmwp1.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xsense.xmp0.msky130_fd_pr__pfet_01v8 xsense.xmp1.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xsense.xmpr0.msky130_fd_pr__pfet_01v8_hvt xsense.xmpr1.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xand.xmpa.msky130_fd_pr__pfet_01v8 xand.xmpb.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xand.xmpc.msky130_fd_pr__pfet_01v8_lvt xand.xmpy.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xout.xmpen.msky130_fd_pr__pfet_01v8_hvt xout.xmpsh.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xout.xmprh.msky130_fd_pr__pfet_01v8_hvt xout.xmpsb.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xout.xmprb.msky130_fd_pr__pfet_01v8_hvt xout.xmpl0.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xout.xmpl1.msky130_fd_pr__pfet_01v8_hvt xout.xmpl2.msky130_fd_pr__pfet_01v8_hvt )
set devices = ( $devices xout.xmpl3.msky130_fd_pr__pfet_01v8_hvt xout.xmpq.msky130_fd_pr__pfet_01v8_hvt )
set blocks = ( )
foreach path xself xref
  foreach device $devices
    set blocks = ( $blocks @m.{$path}.{$device}[id] @m.{$path}.{$device}[vds] )
  end
end
save $blocks
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(CLK) i(VSELF) i(VREF) v(Q_SELF) v(Q_REF) v(RBL_SELF) v(RBLB_SELF) v(RBL_REF) v(RBLB_REF)
* A saved device that does not exist leaves an empty vector, which any test
* of it warns about and signoff takes for an error, so the empty ones are
* dropped and every vector left is written.
remzerovec
wrdata blocks.dat all
.endc
.end
