v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {READ = CLK AND RE AND NOT WE} 320 -800 0 0 0.3 0.3 {}
T {SE LATCH, CLEARED WHILE CLK IS LOW} 1620 -800 0 0 0.3 0.3 {}
T {set from SE_IN rather than the buffered SE,
so RD ends nearer the rise of SE} 1620 -770 0 0 0.2 0.2 {}
T {RDEN = READ AND NOT LATCHED,
BUFFERED TO 16 ROW DRIVERS} 2500 -820 0 0 0.3 0.3 {}
T {WREN = CLK AND WE,
TO 16 ROW DRIVERS} 3180 -820 0 0 0.3 0.3 {}
T {WD = CLK AND WE,
TO 16 WRITE DRIVER FEET} 4000 -820 0 0 0.3 0.3 {}
T {SE BUFFER, TO 16 ANDS
AND OUTPUT LATCHES} 4820 -820 0 0 0.3 0.3 {}
T {PRECHARGE HOLD-OFF DELAY} 5340 -800 0 0 0.3 0.3 {}
T {PCH_B falls last: K1 to K6 hold it high
until WD, SE and the wordline enables are down} 5340 -770 0 0 0.2 0.2 {}
T {PCH_B = CLK OR DELAYED CLK} 6420 -800 0 0 0.3 0.3 {}
T {LG = PCH_B TWO STAGES EARLY,
LIGHTLY LOADED, TO THE
22 INPUT LATCHES} 6860 -840 0 0 0.3 0.3 {}
T {BUFFERED TO
16 COLUMNS} 7240 -820 0 0 0.3 0.3 {}
T {CLK nearest the output,
the late input} 1040 -165 0 0 0.2 0.2 {}
T {standard Vt:
as MPE0} 2590 -285 0 0 0.2 0.2 {}
T {standard Vt: high in standby,
so it never leaks} 2750 -285 0 0 0.2 0.2 {}
T {hvt: off in standby} 4650 -285 0 0 0.2 0.2 {}
T {hvt: off in standby; a sharp
edge into 16 ANDs and 66 fF
of wire} 5110 -285 0 0 0.2 0.2 {}
T {L = 0.5: slow stage,
leaks pA (all six)} 5430 -285 0 0 0.2 0.2 {}
T {standard Vt, on in
standby: lifts PCHN
and its 31 um of
gate when CLK falls} 6530 -530 0 0 0.2 0.2 {}
T {wide: PCHN carries LG's edge
at CLK rise} 6710 -80 0 0 0.2 0.2 {}
T {hvt: off in standby; 22 latch
gates and wire within 0.19 ns
of CLK} 7060 -340 0 0 0.2 0.2 {}
T {hvt: off in standby; 16 columns
of 17 fF wire and 6 um of gate} 7670 -285 0 0 0.2 0.2 {}
T {starts the precharge
within the 3 ns low
phase at ss} 7660 -75 0 0 0.2 0.2 {}
N 0 -700 4860 -700 {lab=SE_IN}
N 0 -660 4020 -660 {lab=WE}
N 0 -620 6640 -620 {lab=CLK}
N 0 -580 520 -580 {lab=RE}
N 0 -540 7650 -540 {lab=VDD}
N 0 180 7650 180 {lab=VSS}
N 180 -350 180 -540 {lab=VDD}
N 180 -320 190 -320 {lab=VDD}
N 190 -320 190 -540 {lab=VDD}
N 180 -90 180 180 {lab=VSS}
N 180 -120 190 -120 {lab=VSS}
N 190 -120 190 180 {lab=VSS}
N 140 -320 140 -120 {lab=WE}
N 180 -290 180 -150 {lab=WEB}
N 140 -660 140 -320 {lab=WE}
N 180 -180 340 -180 {lab=WEB}
N 380 -350 380 -540 {lab=VDD}
N 380 -320 390 -320 {lab=VDD}
N 390 -320 390 -540 {lab=VDD}
N 380 -290 380 -220 {lab=READN}
N 560 -350 560 -540 {lab=VDD}
N 560 -320 570 -320 {lab=VDD}
N 570 -320 570 -540 {lab=VDD}
N 560 -290 560 -220 {lab=READN}
N 740 -350 740 -540 {lab=VDD}
N 740 -320 750 -320 {lab=VDD}
N 750 -320 750 -540 {lab=VDD}
N 740 -290 740 -220 {lab=READN}
N 380 -220 1180 -220 {lab=READN}
N 920 -220 920 -150 {lab=READN}
N 340 -320 340 80 {lab=WEB}
N 340 80 880 80 {lab=WEB}
N 520 -580 520 -320 {lab=RE}
N 520 -320 520 -20 {lab=RE}
N 520 -20 880 -20 {lab=RE}
N 700 -620 700 -320 {lab=CLK}
N 700 -320 700 -120 {lab=CLK}
N 700 -120 880 -120 {lab=CLK}
N 920 -90 920 -50 {lab=NR1}
N 920 10 920 50 {lab=NR2}
N 920 110 920 180 {lab=VSS}
N 920 -120 930 -120 {lab=VSS}
N 920 -20 930 -20 {lab=VSS}
N 920 80 930 80 {lab=VSS}
N 930 -120 930 180 {lab=VSS}
N 1220 -350 1220 -540 {lab=VDD}
N 1220 -320 1230 -320 {lab=VDD}
N 1230 -320 1230 -540 {lab=VDD}
N 1220 -90 1220 180 {lab=VSS}
N 1220 -120 1230 -120 {lab=VSS}
N 1230 -120 1230 180 {lab=VSS}
N 1180 -320 1180 -120 {lab=READN}
N 1220 -290 1220 -150 {lab=READ}
N 1220 -220 1340 -220 {lab=READ}
N 1340 -220 1340 480 {lab=READ}
N 1340 480 7900 480 {lab=READ}
C {devices/ipin.sym} 0 -620 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 -580 0 0 {name=p2 lab=RE}
C {devices/ipin.sym} 0 -660 0 0 {name=p3 lab=WE}
C {devices/opin.sym} 7900 240 0 0 {name=p4 lab=PCH_B}
C {devices/opin.sym} 7900 280 0 0 {name=p5 lab=LG}
C {devices/opin.sym} 7900 480 0 0 {name=p6 lab=READ}
C {devices/opin.sym} 7900 440 0 0 {name=p7 lab=RDEN}
C {devices/opin.sym} 7900 400 0 0 {name=p8 lab=WREN}
C {devices/opin.sym} 7900 360 0 0 {name=p9 lab=WD}
C {devices/ipin.sym} 0 -700 0 0 {name=p10 lab=SE_IN}
C {devices/opin.sym} 7900 320 0 0 {name=p11 lab=SE}
C {devices/iopin.sym} 0 -540 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} 0 180 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -320 0 0 {name=MPWB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 -120 0 0 {name=MNWB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -320 0 0 {name=MPR0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 540 -320 0 0 {name=MPR1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 -320 0 0 {name=MPR2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MNR2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=MNR1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MNR0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -320 0 0 {name=MPRD
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MNRD
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1500 -350 1500 -540 {lab=VDD}
N 1500 -320 1510 -320 {lab=VDD}
N 1510 -320 1510 -540 {lab=VDD}
N 1500 -90 1500 180 {lab=VSS}
N 1500 -120 1510 -120 {lab=VSS}
N 1510 -120 1510 180 {lab=VSS}
N 1460 -320 1460 -120 {lab=CLK}
N 1500 -290 1500 -150 {lab=CLKB}
N 1460 -620 1460 -320 {lab=CLK}
N 1500 -220 1640 -220 {lab=CLKB}
N 1640 -480 1640 -120 {lab=CLKB}
N 1640 -480 1980 -480 {lab=CLKB}
N 1980 -480 1980 -420 {lab=CLKB}
N 1680 -90 1680 180 {lab=VSS}
N 1680 -120 1690 -120 {lab=VSS}
N 1690 -120 1690 180 {lab=VSS}
N 1680 -150 1680 -250 {lab=LATCHED}
N 1940 -450 1940 -540 {lab=VDD}
N 1940 -390 1940 -350 {lab=LM}
N 1940 -290 1940 -150 {lab=LATCHED}
N 1940 -90 1940 180 {lab=VSS}
N 1940 -420 1930 -420 {lab=VDD}
N 1930 -420 1930 -470 {lab=VDD}
N 1930 -470 1940 -470 {lab=VDD}
N 1940 -320 1930 -320 {lab=VDD}
N 1930 -320 1930 -420 {lab=VDD}
N 1940 -120 1930 -120 {lab=VSS}
N 1930 -120 1930 180 {lab=VSS}
N 1980 -320 1980 -120 {lab=LATCHEDB}
N 1680 -250 1940 -250 {lab=LATCHED}
N 1940 -250 2100 -250 {lab=LATCHED}
N 2140 -450 2140 -540 {lab=VDD}
N 2140 -390 2140 -350 {lab=LN}
N 2140 -290 2140 -150 {lab=LATCHEDB}
N 2140 -90 2140 180 {lab=VSS}
N 2140 -420 2150 -420 {lab=VDD}
N 2140 -320 2150 -320 {lab=VDD}
N 2150 -320 2150 -540 {lab=VDD}
N 2140 -120 2150 -120 {lab=VSS}
N 2150 -120 2150 180 {lab=VSS}
N 2320 -90 2320 180 {lab=VSS}
N 2320 -120 2330 -120 {lab=VSS}
N 2330 -120 2330 180 {lab=VSS}
N 2320 -150 2320 -220 {lab=LATCHEDB}
N 2100 -320 2100 -120 {lab=LATCHED}
N 2140 -190 1980 -190 {lab=LATCHEDB}
N 2140 -220 2320 -220 {lab=LATCHEDB}
N 2320 -220 2520 -220 {lab=LATCHEDB}
N 2100 -700 2100 -420 {lab=SE_IN}
N 2280 -700 2280 -120 {lab=SE_IN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -320 0 0 {name=MPCB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -120 0 0 {name=MNCB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 -420 0 1 {name=MPL0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 -320 0 1 {name=MPL1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -120 0 0 {name=MNL0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -120 0 1 {name=MNL1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2120 -420 0 0 {name=MPL2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2120 -320 0 0 {name=MPL3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -120 0 0 {name=MNL2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -120 0 0 {name=MNL3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2560 -350 2560 -540 {lab=VDD}
N 2560 -320 2570 -320 {lab=VDD}
N 2570 -320 2570 -540 {lab=VDD}
N 2560 -290 2560 -180 {lab=RDENN}
N 2720 -350 2720 -540 {lab=VDD}
N 2720 -320 2730 -320 {lab=VDD}
N 2730 -320 2730 -540 {lab=VDD}
N 2720 -290 2720 -180 {lab=RDENN}
N 2560 -180 2940 -180 {lab=RDENN}
N 2740 -150 2740 -180 {lab=RDENN}
N 2740 -90 2740 -50 {lab=NE}
N 2740 10 2740 180 {lab=VSS}
N 2740 -120 2750 -120 {lab=VSS}
N 2740 -20 2750 -20 {lab=VSS}
N 2750 -120 2750 180 {lab=VSS}
N 2520 -320 2520 -20 {lab=LATCHEDB}
N 2520 -20 2700 -20 {lab=LATCHEDB}
N 2680 480 2680 -320 {lab=READ}
N 2680 -120 2700 -120 {lab=READ}
N 2980 -350 2980 -540 {lab=VDD}
N 2980 -320 2990 -320 {lab=VDD}
N 2990 -320 2990 -540 {lab=VDD}
N 2980 -90 2980 180 {lab=VSS}
N 2980 -120 2990 -120 {lab=VSS}
N 2990 -120 2990 180 {lab=VSS}
N 2940 -320 2940 -120 {lab=RDENN}
N 2980 -290 2980 -150 {lab=RDEN}
N 2980 -220 3100 -220 {lab=RDEN}
N 3100 -220 3100 440 {lab=RDEN}
N 3100 440 7900 440 {lab=RDEN}
N 3240 -350 3240 -540 {lab=VDD}
N 3240 -320 3250 -320 {lab=VDD}
N 3250 -320 3250 -540 {lab=VDD}
N 3240 -290 3240 -180 {lab=WRENN}
N 3420 -350 3420 -540 {lab=VDD}
N 3420 -320 3430 -320 {lab=VDD}
N 3430 -320 3430 -540 {lab=VDD}
N 3420 -290 3420 -180 {lab=WRENN}
N 3240 -180 3760 -180 {lab=WRENN}
N 3600 -150 3600 -180 {lab=WRENN}
N 3600 -90 3600 -50 {lab=NW}
N 3600 10 3600 180 {lab=VSS}
N 3600 -120 3610 -120 {lab=VSS}
N 3600 -20 3610 -20 {lab=VSS}
N 3610 -120 3610 180 {lab=VSS}
N 3200 -660 3200 -320 {lab=WE}
N 3200 -320 3200 -20 {lab=WE}
N 3200 -20 3560 -20 {lab=WE}
N 3380 -620 3380 -320 {lab=CLK}
N 3380 -320 3380 -120 {lab=CLK}
N 3380 -120 3560 -120 {lab=CLK}
N 3800 -350 3800 -540 {lab=VDD}
N 3800 -320 3810 -320 {lab=VDD}
N 3810 -320 3810 -540 {lab=VDD}
N 3800 -90 3800 180 {lab=VSS}
N 3800 -120 3810 -120 {lab=VSS}
N 3810 -120 3810 180 {lab=VSS}
N 3760 -320 3760 -120 {lab=WRENN}
N 3800 -290 3800 -150 {lab=WREN}
N 3800 -220 3920 -220 {lab=WREN}
N 3920 -220 3920 400 {lab=WREN}
N 3920 400 7900 400 {lab=WREN}
N 4060 -350 4060 -540 {lab=VDD}
N 4060 -320 4070 -320 {lab=VDD}
N 4070 -320 4070 -540 {lab=VDD}
N 4060 -290 4060 -180 {lab=WDN}
N 4240 -350 4240 -540 {lab=VDD}
N 4240 -320 4250 -320 {lab=VDD}
N 4250 -320 4250 -540 {lab=VDD}
N 4240 -290 4240 -180 {lab=WDN}
N 4060 -180 4580 -180 {lab=WDN}
N 4420 -150 4420 -180 {lab=WDN}
N 4420 -90 4420 -50 {lab=ND}
N 4420 10 4420 180 {lab=VSS}
N 4420 -120 4430 -120 {lab=VSS}
N 4420 -20 4430 -20 {lab=VSS}
N 4430 -120 4430 180 {lab=VSS}
N 4020 -660 4020 -320 {lab=WE}
N 4020 -320 4020 -20 {lab=WE}
N 4020 -20 4380 -20 {lab=WE}
N 4200 -620 4200 -320 {lab=CLK}
N 4200 -320 4200 -120 {lab=CLK}
N 4200 -120 4380 -120 {lab=CLK}
N 4620 -350 4620 -540 {lab=VDD}
N 4620 -320 4630 -320 {lab=VDD}
N 4630 -320 4630 -540 {lab=VDD}
N 4620 -90 4620 180 {lab=VSS}
N 4620 -120 4630 -120 {lab=VSS}
N 4630 -120 4630 180 {lab=VSS}
N 4580 -320 4580 -120 {lab=WDN}
N 4620 -290 4620 -150 {lab=WD}
N 4620 -220 4740 -220 {lab=WD}
N 4740 -220 4740 360 {lab=WD}
N 4740 360 7900 360 {lab=WD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -320 0 0 {name=MPE0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -320 0 0 {name=MPE1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -120 0 0 {name=MNE0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -20 0 0 {name=MNE1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2960 -320 0 0 {name=MPEO
W=3.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -120 0 0 {name=MNEO
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 -320 0 0 {name=MPW0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3220 -320 0 0 {name=MPW1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -120 0 0 {name=MNW0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -20 0 0 {name=MNW1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3780 -320 0 0 {name=MPWO
W=3.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -120 0 0 {name=MNWO
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4220 -320 0 0 {name=MPD0
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4040 -320 0 0 {name=MPD1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -120 0 0 {name=MND0
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -20 0 0 {name=MND1
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 -320 0 0 {name=MPDO
W=5.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -120 0 0 {name=MNDO
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4900 -350 4900 -540 {lab=VDD}
N 4900 -320 4910 -320 {lab=VDD}
N 4910 -320 4910 -540 {lab=VDD}
N 4900 -90 4900 180 {lab=VSS}
N 4900 -120 4910 -120 {lab=VSS}
N 4910 -120 4910 180 {lab=VSS}
N 4860 -320 4860 -120 {lab=SE_IN}
N 4900 -290 4900 -150 {lab=SEB}
N 4860 -700 4860 -320 {lab=SE_IN}
N 4900 -220 5040 -220 {lab=SEB}
N 5080 -350 5080 -540 {lab=VDD}
N 5080 -320 5090 -320 {lab=VDD}
N 5090 -320 5090 -540 {lab=VDD}
N 5080 -90 5080 180 {lab=VSS}
N 5080 -120 5090 -120 {lab=VSS}
N 5090 -120 5090 180 {lab=VSS}
N 5040 -320 5040 -120 {lab=SEB}
N 5080 -290 5080 -150 {lab=SE}
N 5080 -220 5200 -220 {lab=SE}
N 5200 -220 5200 320 {lab=SE}
N 5200 320 7900 320 {lab=SE}
N 5380 -620 5380 -320 {lab=CLK}
N 5420 -350 5420 -540 {lab=VDD}
N 5420 -320 5430 -320 {lab=VDD}
N 5430 -320 5430 -540 {lab=VDD}
N 5420 -90 5420 180 {lab=VSS}
N 5420 -120 5430 -120 {lab=VSS}
N 5430 -120 5430 180 {lab=VSS}
N 5380 -320 5380 -120 {lab=CLK}
N 5420 -290 5420 -150 {lab=K1}
N 5420 -220 5560 -220 {lab=K1}
N 5600 -350 5600 -540 {lab=VDD}
N 5600 -320 5610 -320 {lab=VDD}
N 5610 -320 5610 -540 {lab=VDD}
N 5600 -90 5600 180 {lab=VSS}
N 5600 -120 5610 -120 {lab=VSS}
N 5610 -120 5610 180 {lab=VSS}
N 5560 -320 5560 -120 {lab=K1}
N 5600 -290 5600 -150 {lab=K2}
N 5600 -220 5740 -220 {lab=K2}
N 5780 -350 5780 -540 {lab=VDD}
N 5780 -320 5790 -320 {lab=VDD}
N 5790 -320 5790 -540 {lab=VDD}
N 5780 -90 5780 180 {lab=VSS}
N 5780 -120 5790 -120 {lab=VSS}
N 5790 -120 5790 180 {lab=VSS}
N 5740 -320 5740 -120 {lab=K2}
N 5780 -290 5780 -150 {lab=K3}
N 5780 -220 5920 -220 {lab=K3}
N 5960 -350 5960 -540 {lab=VDD}
N 5960 -320 5970 -320 {lab=VDD}
N 5970 -320 5970 -540 {lab=VDD}
N 5960 -90 5960 180 {lab=VSS}
N 5960 -120 5970 -120 {lab=VSS}
N 5970 -120 5970 180 {lab=VSS}
N 5920 -320 5920 -120 {lab=K3}
N 5960 -290 5960 -150 {lab=K4}
N 5960 -220 6100 -220 {lab=K4}
N 6140 -350 6140 -540 {lab=VDD}
N 6140 -320 6150 -320 {lab=VDD}
N 6150 -320 6150 -540 {lab=VDD}
N 6140 -90 6140 180 {lab=VSS}
N 6140 -120 6150 -120 {lab=VSS}
N 6150 -120 6150 180 {lab=VSS}
N 6100 -320 6100 -120 {lab=K4}
N 6140 -290 6140 -150 {lab=K5}
N 6140 -220 6280 -220 {lab=K5}
N 6320 -350 6320 -540 {lab=VDD}
N 6320 -320 6330 -320 {lab=VDD}
N 6330 -320 6330 -540 {lab=VDD}
N 6320 -90 6320 180 {lab=VSS}
N 6320 -120 6330 -120 {lab=VSS}
N 6330 -120 6330 180 {lab=VSS}
N 6280 -320 6280 -120 {lab=K5}
N 6320 -290 6320 -150 {lab=K6}
N 6320 -220 6460 -220 {lab=K6}
N 6500 -450 6500 -540 {lab=VDD}
N 6500 -390 6500 -350 {lab=PO0}
N 6500 -290 6500 -150 {lab=PCHN}
N 6500 -90 6500 180 {lab=VSS}
N 6500 -420 6510 -420 {lab=VDD}
N 6500 -320 6510 -320 {lab=VDD}
N 6510 -320 6510 -540 {lab=VDD}
N 6500 -120 6510 -120 {lab=VSS}
N 6510 -120 6510 180 {lab=VSS}
N 6460 -320 6460 -120 {lab=K6}
N 6460 -620 6460 -420 {lab=CLK}
N 6640 -620 6640 -120 {lab=CLK}
N 6680 -90 6680 180 {lab=VSS}
N 6680 -120 6690 -120 {lab=VSS}
N 6690 -120 6690 180 {lab=VSS}
N 6680 -150 6680 -220 {lab=PCHN}
N 6500 -220 6680 -220 {lab=PCHN}
N 6680 -220 6880 -220 {lab=PCHN}
N 6920 -350 6920 -540 {lab=VDD}
N 6920 -320 6930 -320 {lab=VDD}
N 6930 -320 6930 -540 {lab=VDD}
N 6920 -90 6920 180 {lab=VSS}
N 6920 -120 6930 -120 {lab=VSS}
N 6930 -120 6930 180 {lab=VSS}
N 6880 -320 6880 -120 {lab=PCHN}
N 6920 -290 6920 -150 {lab=LG}
N 6920 -170 7040 -170 {lab=LG}
N 7040 -170 7040 280 {lab=LG}
N 7040 280 7900 280 {lab=LG}
N 6880 -250 7240 -250 {lab=PCHN}
N 7280 -350 7280 -540 {lab=VDD}
N 7280 -320 7290 -320 {lab=VDD}
N 7290 -320 7290 -540 {lab=VDD}
N 7280 -90 7280 180 {lab=VSS}
N 7280 -120 7290 -120 {lab=VSS}
N 7290 -120 7290 180 {lab=VSS}
N 7240 -320 7240 -120 {lab=PCHN}
N 7280 -290 7280 -150 {lab=PCH1}
N 7280 -220 7420 -220 {lab=PCH1}
N 7460 -350 7460 -540 {lab=VDD}
N 7460 -320 7470 -320 {lab=VDD}
N 7470 -320 7470 -540 {lab=VDD}
N 7460 -90 7460 180 {lab=VSS}
N 7460 -120 7470 -120 {lab=VSS}
N 7470 -120 7470 180 {lab=VSS}
N 7420 -320 7420 -120 {lab=PCH1}
N 7460 -290 7460 -150 {lab=PCH2}
N 7460 -220 7600 -220 {lab=PCH2}
N 7640 -350 7640 -540 {lab=VDD}
N 7640 -320 7650 -320 {lab=VDD}
N 7650 -320 7650 -540 {lab=VDD}
N 7640 -90 7640 180 {lab=VSS}
N 7640 -120 7650 -120 {lab=VSS}
N 7650 -120 7650 180 {lab=VSS}
N 7600 -320 7600 -120 {lab=PCH2}
N 7640 -290 7640 -150 {lab=PCH_B}
N 7640 -220 7760 -220 {lab=PCH_B}
N 7760 -220 7760 240 {lab=PCH_B}
N 7760 240 7900 240 {lab=PCH_B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4880 -320 0 0 {name=MPS1
W=3.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4880 -120 0 0 {name=MNS1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5060 -320 0 0 {name=MPS2
W=10.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5060 -120 0 0 {name=MNS2
W=5.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -320 0 0 {name=MPK1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -120 0 0 {name=MNK1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5580 -320 0 0 {name=MPK2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5580 -120 0 0 {name=MNK2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5760 -320 0 0 {name=MPK3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5760 -120 0 0 {name=MNK3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5940 -320 0 0 {name=MPK4
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5940 -120 0 0 {name=MNK4
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6120 -320 0 0 {name=MPK5
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6120 -120 0 0 {name=MNK5
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -320 0 0 {name=MPK6
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -120 0 0 {name=MNK6
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6480 -420 0 0 {name=MPO0
W=4.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6480 -320 0 0 {name=MPO1
W=4.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6660 -120 0 0 {name=MNO0
W=6.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6480 -120 0 0 {name=MNO1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6900 -320 0 0 {name=MPLG
W=20.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -120 0 0 {name=MNLG
W=5.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7260 -320 0 0 {name=MPB1
W=4.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 7260 -120 0 0 {name=MNB1
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7440 -320 0 0 {name=MPB2
W=12.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 7440 -120 0 0 {name=MNB2
W=6.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7620 -320 0 0 {name=MPB3
W=32.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 7620 -120 0 0 {name=MNB3
W=14.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
