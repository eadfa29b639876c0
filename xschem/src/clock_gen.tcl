port CLK i
port RE i
port WE i
port PCH_B o
port LG o
port READ o
port RDEN o
port WREN o
port WD o
port SE_IN i
port SE o
port VDD io
port VSS io

fet MPCB pfet_01v8_hvt {CLKB CLK VDD VDD} 0.84 0.15
fet MNCB nfet_01v8 {CLKB CLK VSS VSS} 0.42 0.15
fet MPWB pfet_01v8_hvt {WEB WE VDD VDD} 0.42 0.15
fet MNWB nfet_01v8 {WEB WE VSS VSS} 0.42 0.15

# PRECHARGE HOLD-OFF DELAY
set previous CLK
foreach stage {1 2 3 4 5 6} {
    fet MPK$stage pfet_01v8 "K$stage $previous VDD VDD" 0.42 0.5 "L = 0.5: slow stage, leaks pA"
    fet MNK$stage nfet_01v8 "K$stage $previous VSS VSS" 0.42 0.5
    set previous K$stage
}

# PCH_B = CLK OR delayed CLK, buffered to 16 columns
fet MPO0 pfet_01v8_hvt {PO0 CLK VDD VDD} 1.68 0.15 "PCH_B must rise with CLK"
fet MPO1 pfet_01v8_hvt {PCHN K6 PO0 VDD} 1.68 0.15
fet MNO0 nfet_01v8 {PCHN CLK VSS VSS} 6.0 0.15 "wide: PCHN carries LG's edge at CLK rise"
fet MNO1 nfet_01v8 {PCHN K6 VSS VSS} 1.0 0.15
# LG = PCH_B two stages early, lightly loaded, to the 22 input latches
fet MPLG pfet_01v8_hvt {LG PCHN VDD VDD} 20.0 0.15 "hvt: off in standby; 22 latch gates and wire within 0.19 ns of CLK"
fet MNLG nfet_01v8 {LG PCHN VSS VSS} 5.0 0.15

fet MPB1 pfet_01v8_hvt {PCH1 PCHN VDD VDD} 2.0 0.15
fet MNB1 nfet_01v8 {PCH1 PCHN VSS VSS} 1.0 0.15
fet MPB2 pfet_01v8_hvt {PCH2 PCH1 VDD VDD} 4.0 0.15
fet MNB2 nfet_01v8 {PCH2 PCH1 VSS VSS} 2.0 0.15
fet MPB3 pfet_01v8_hvt {PCH_B PCH2 VDD VDD} 10.0 0.15 "hvt: off in standby, since PCH_B is low"
fet MNB3 nfet_01v8 {PCH_B PCH2 VSS VSS} 4.0 0.15

# READ = CLK AND RE AND NOT WE
fet MPR0 pfet_01v8_hvt {READN CLK VDD VDD} 0.84 0.15
fet MPR1 pfet_01v8_hvt {READN RE VDD VDD} 0.84 0.15
fet MPR2 pfet_01v8_hvt {READN WEB VDD VDD} 0.84 0.15
fet MNR2 nfet_01v8 {READN CLK NR1 VSS} 1.0 0.15 "CLK nearest the output, the late input"
fet MNR1 nfet_01v8 {NR1 RE NR2 VSS} 1.0 0.15
fet MNR0 nfet_01v8 {NR2 WEB VSS VSS} 1.0 0.15
fet MPRD pfet_01v8_hvt {READ READN VDD VDD} 1.68 0.15
fet MNRD nfet_01v8 {READ READN VSS VSS} 0.84 0.15

# SE LATCH, CLEARED WHILE CLK IS LOW
# Set from SE_IN rather than the buffered SE, so RD ends nearer the rise of SE.
fet MPL0 pfet_01v8_hvt {LM CLKB VDD VDD} 0.84 0.15
fet MPL1 pfet_01v8_hvt {LATCHED LATCHEDB LM VDD} 0.84 0.15
fet MNL0 nfet_01v8 {LATCHED CLKB VSS VSS} 0.42 0.15
fet MNL1 nfet_01v8 {LATCHED LATCHEDB VSS VSS} 0.42 0.15
fet MPL2 pfet_01v8_hvt {LN SE_IN VDD VDD} 0.84 0.15
fet MPL3 pfet_01v8_hvt {LATCHEDB LATCHED LN VDD} 0.84 0.15
fet MNL2 nfet_01v8 {LATCHEDB SE_IN VSS VSS} 0.42 0.15
fet MNL3 nfet_01v8 {LATCHEDB LATCHED VSS VSS} 0.42 0.15

# RDEN = READ AND NOT LATCHED, buffered to 16 row drivers
fet MPE0 pfet_01v8 {RDENN READ VDD VDD} 1.0 0.15 "standard Vt: high in standby, so it never leaks"
fet MPE1 pfet_01v8 {RDENN LATCHEDB VDD VDD} 1.0 0.15
fet MNE0 nfet_01v8 {RDENN READ NE VSS} 1.0 0.15
fet MNE1 nfet_01v8 {NE LATCHEDB VSS VSS} 1.0 0.15
fet MPEO pfet_01v8_hvt {RDEN RDENN VDD VDD} 3.0 0.15
fet MNEO nfet_01v8 {RDEN RDENN VSS VSS} 1.5 0.15

# WREN = CLK AND WE, to 16 row drivers
fet MPW0 pfet_01v8_hvt {WRENN CLK VDD VDD} 0.84 0.15
fet MPW1 pfet_01v8_hvt {WRENN WE VDD VDD} 0.84 0.15
fet MNW0 nfet_01v8 {WRENN CLK NW VSS} 1.0 0.15
fet MNW1 nfet_01v8 {NW WE VSS VSS} 1.0 0.15
fet MPWO pfet_01v8_hvt {WREN WRENN VDD VDD} 3.0 0.15
fet MNWO nfet_01v8 {WREN WRENN VSS VSS} 1.5 0.15

# WD = CLK AND WE, to 16 write driver feet
fet MPD0 pfet_01v8_hvt {WDN CLK VDD VDD} 1.0 0.15
fet MPD1 pfet_01v8_hvt {WDN WE VDD VDD} 1.0 0.15
fet MND0 nfet_01v8 {WDN CLK ND VSS} 1.5 0.15
fet MND1 nfet_01v8 {ND WE VSS VSS} 1.5 0.15
fet MPDO pfet_01v8_hvt {WD WDN VDD VDD} 5.0 0.15 "hvt: off in standby"
fet MNDO nfet_01v8 {WD WDN VSS VSS} 2.5 0.15

# SE BUFFER, to 16 ANDs and output latches
fet MPS1 pfet_01v8_hvt {SEB SE_IN VDD VDD} 1.68 0.15
fet MNS1 nfet_01v8 {SEB SE_IN VSS VSS} 0.84 0.15
fet MPS2 pfet_01v8_hvt {SE SEB VDD VDD} 5.0 0.15 "hvt: off in standby"
fet MNS2 nfet_01v8 {SE SEB VSS VSS} 2.5 0.15
