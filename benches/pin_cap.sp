* sram9t_16x16 input pin capacitance: the latches and clock_gen behind the pins
.include netlist/wires.spice

* Each measured pin is driven by a sky130_fd_sc_hd__buf_2 through a sense
* source, whose current is the charge that the driver puts into the pin. The
* blocks are those that the top netlist hangs on the pins, with its wire
* loads: the 22 input latches on LG, clock_gen with the delay line on READ,
* and the LG, PCH_B, SE and WD wires. The columns' and row drivers' gates on
* PCH_B, SE, WD, RDEN and WREN are left out, three or more stages behind
* CLK's gates. A1 to A3 and D1 to D15 are like A0 and D0 and are held low.

* SUPPLY
VDD VDD 0 {vdd}
VHOLD HOLD 0 0

* STIMULUS, 100 ps edges, one pin moving at a time
* CLK low to 90 ns, latches open: A0, D0, RE and WE each rise and fall.
* CLK high 90 to 180 ns with RE and WE low, latches closed: the same again.
* Then a read (RE high, CLK 200 to 210 ns) and a write (RE and WE high,
* CLK 240 to 250 ns), so that CLK's edges are taken in all three cycles.
.param tstop=270n
VCLK CLK_SRC 0 PWL(0 0 90n 0 90.1n {vdd} 180n {vdd} 180.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0
+ 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0)
VA0 A0_SRC 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)
VD0 D0_SRC 0 PWL(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0)
VRE RE_SRC 0 PWL(0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0
+ 190n 0 190.1n {vdd} 220n {vdd} 220.1n 0 225n 0 225.1n {vdd} 260n {vdd} 260.1n 0)
VWE WE_SRC 0 PWL(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0
+ 225n 0 225.1n {vdd} 260n {vdd} 260.1n 0)

* DRIVERS AND SENSE SOURCES
Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK_DRV sky130_fd_sc_hd__buf_2
VSCLK CLK_DRV CLK 0
Xbuf_A0 A0_SRC 0 0 VDD VDD A0_DRV sky130_fd_sc_hd__buf_2
VSA0 A0_DRV A0 0
Xbuf_D0 D0_SRC 0 0 VDD VDD D0_DRV sky130_fd_sc_hd__buf_2
VSD0 D0_DRV D0 0
Xbuf_RE RE_SRC 0 0 VDD VDD RE_DRV sky130_fd_sc_hd__buf_2
VSRE RE_DRV RE 0
Xbuf_WE WE_SRC 0 0 VDD VDD WE_DRV sky130_fd_sc_hd__buf_2
VSWE WE_DRV WE 0

* INPUT LATCHES, as the top netlist places them
Xlatch_A0 A0 LG A0_L A0_LB VDD 0 input_latch
Xlatch_A1 HOLD LG A1_L A1_LB VDD 0 input_latch
Xlatch_A2 HOLD LG A2_L A2_LB VDD 0 input_latch
Xlatch_A3 HOLD LG A3_L A3_LB VDD 0 input_latch
Xlatch_RE RE LG RE_L RE_LB VDD 0 input_latch
Xlatch_WE WE LG WE_L WE_LB VDD 0 input_latch
Xlatch_D0 D0 LG D0_L D0_LB VDD 0 input_latch
Xlatch_D1 HOLD LG D1_L D1_LB VDD 0 input_latch
Xlatch_D2 HOLD LG D2_L D2_LB VDD 0 input_latch
Xlatch_D3 HOLD LG D3_L D3_LB VDD 0 input_latch
Xlatch_D4 HOLD LG D4_L D4_LB VDD 0 input_latch
Xlatch_D5 HOLD LG D5_L D5_LB VDD 0 input_latch
Xlatch_D6 HOLD LG D6_L D6_LB VDD 0 input_latch
Xlatch_D7 HOLD LG D7_L D7_LB VDD 0 input_latch
Xlatch_D8 HOLD LG D8_L D8_LB VDD 0 input_latch
Xlatch_D9 HOLD LG D9_L D9_LB VDD 0 input_latch
Xlatch_D10 HOLD LG D10_L D10_LB VDD 0 input_latch
Xlatch_D11 HOLD LG D11_L D11_LB VDD 0 input_latch
Xlatch_D12 HOLD LG D12_L D12_LB VDD 0 input_latch
Xlatch_D13 HOLD LG D13_L D13_LB VDD 0 input_latch
Xlatch_D14 HOLD LG D14_L D14_LB VDD 0 input_latch
Xlatch_D15 HOLD LG D15_L D15_LB VDD 0 input_latch

* CONTROL, as the top netlist places it
Xclock CLK RE_L WE_L PCH_B LG READ RDEN WREN WD SE_IN SE VDD 0 clock_gen
Xdelay READ SE_IN VDD 0 delay_line
Xwire_PCH_B PCH_B 0 pch_wire
Xwire_LG LG 0 control_wire
Xwire_SE SE 0 se_wire
Xwire_WD WD 0 wd_wire

* A 50 ps step at most, so that each 100 ps edge takes several points
.tran 10p {tstop} 0 50p
.save v(CLK) v(A0) v(D0) v(RE) v(WE) i(VSCLK) i(VSA0) i(VSD0) i(VSRE) i(VSWE)
.control
run
set wr_singlescale
set wr_vecnames
wrdata pin_cap.dat v(CLK) v(A0) v(D0) v(RE) v(WE) i(VSCLK) i(VSA0) i(VSD0) i(VSRE) i(VSWE)
.endc
.end
