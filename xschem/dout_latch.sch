v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SET DETECTOR} 400 -1210 0 0 0.3 0.3 {}
T {DBB below about 1.2 V while EN is high} 400 -1172 0 0 0.2 0.2 {}
T {RESET DETECTOR} 1180 -1210 0 0 0.3 0.3 {}
T {DB below about 1.2 V while EN is high} 1180 -1172 0 0 0.2 0.2 {}
T {DETECTOR BUFFERS} 1880 -1210 0 0 0.3 0.3 {}
T {keep the latch's edges off SET and
RESET, whose race decides a small split} 1880 -1172 0 0 0.2 0.2 {}
T {NAND SET-RESET LATCH, ACTIVE-LOW INPUTS} 2480 -1210 0 0 0.3 0.3 {}
T {OUTPUT} 3540 -1210 0 0 0.3 0.3 {}
T {header cuts the lvt
leakage while EN is low} 672 -780 0 0 0.2 0.2 {}
T {interlock: a fired
RESET cuts SET} 672 -680 0 0 0.2 0.2 {}
T {lvt against a long pull-down
lifts the threshold
above the AND's} 672 -585 0 0 0.2 0.2 {}
T {long: the weak
side of the skew} 530 -92 0 0 0.2 0.2 {}
T {interlock: a fired
RESET holds SET low} 730 -92 0 0 0.2 0.2 {}
T {minimum: clamp only} 930 -92 0 0 0.2 0.2 {}
T {as MPSH} 1452 -780 0 0 0.2 0.2 {}
T {interlock: a fired
SET cuts RESET} 1452 -680 0 0 0.2 0.2 {}
T {as MPS} 1452 -585 0 0 0.2 0.2 {}
T {as MNS} 1310 -92 0 0 0.2 0.2 {}
T {interlock: a fired
SET holds RESET low} 1510 -92 0 0 0.2 0.2 {}
T {as MNSC} 1710 -92 0 0 0.2 0.2 {}
T {drives the flop and
10 fF of wire} 3650 -520 0 0 0.2 0.2 {}
N 0 -1100 1200 -1100 {lab=DB}
N 0 -1060 420 -1060 {lab=DBB}
N 240 -1020 1640 -1020 {lab=#net1}
N 1020 -980 1900 -980 {lab=SET}
N 440 -940 2180 -940 {lab=RESET}
N 2080 -1100 2520 -1100 {lab=#net2}
N 2360 -1060 3060 -1060 {lab=#net3}
N 2880 -1020 3260 -1020 {lab=LQ}
N 2500 -980 3560 -980 {lab=LQB}
N 0 -880 3640 -880 {lab=VDD}
N 0 0 3640 0 {lab=VSS}
N 140 -880 140 -590 {lab=VDD}
N 140 -590 140 -560 {lab=VDD}
N 140 -530 140 -170 {lab=#net1}
N 140 -140 140 -110 {lab=VSS}
N 140 -110 140 0 {lab=VSS}
N 100 -560 60 -560 {lab=EN}
N 60 -560 60 -140 {lab=EN}
N 60 -140 100 -140 {lab=EN}
N 0 -300 60 -300 {lab=EN}
N 140 -350 240 -350 {lab=#net1}
N 240 -350 240 -1020 {lab=#net1}
N 520 -880 520 -790 {lab=VDD}
N 520 -790 520 -760 {lab=VDD}
N 520 -730 520 -690 {lab=#net4}
N 520 -630 520 -590 {lab=#net5}
N 520 -660 630 -660 {lab=VDD}
N 520 -560 630 -560 {lab=VDD}
N 630 -560 630 -820 {lab=VDD}
N 630 -820 520 -820 {lab=VDD}
N 520 -530 520 -170 {lab=SET}
N 720 -170 720 -200 {lab=SET}
N 920 -170 920 -200 {lab=SET}
N 520 -200 720 -200 {lab=SET}
N 720 -200 920 -200 {lab=SET}
N 520 -140 520 -110 {lab=VSS}
N 520 -110 520 0 {lab=VSS}
N 720 -140 720 -110 {lab=VSS}
N 720 -110 720 0 {lab=VSS}
N 920 -140 920 -110 {lab=VSS}
N 920 -110 920 0 {lab=VSS}
N 460 -1020 460 -760 {lab=#net1}
N 460 -760 480 -760 {lab=#net1}
N 440 -940 440 -660 {lab=RESET}
N 440 -660 480 -660 {lab=RESET}
N 420 -1060 420 -140 {lab=DBB}
N 420 -560 480 -560 {lab=DBB}
N 420 -140 480 -140 {lab=DBB}
N 660 -940 660 -140 {lab=RESET}
N 660 -140 680 -140 {lab=RESET}
N 860 -1020 860 -140 {lab=#net1}
N 860 -140 880 -140 {lab=#net1}
N 920 -200 1020 -200 {lab=SET}
N 1020 -200 1020 -980 {lab=SET}
N 1300 -880 1300 -790 {lab=VDD}
N 1300 -790 1300 -760 {lab=VDD}
N 1300 -730 1300 -690 {lab=#net6}
N 1300 -630 1300 -590 {lab=#net7}
N 1300 -660 1410 -660 {lab=VDD}
N 1300 -560 1410 -560 {lab=VDD}
N 1410 -560 1410 -820 {lab=VDD}
N 1410 -820 1300 -820 {lab=VDD}
N 1300 -530 1300 -170 {lab=RESET}
N 1500 -170 1500 -200 {lab=RESET}
N 1700 -170 1700 -200 {lab=RESET}
N 1300 -200 1500 -200 {lab=RESET}
N 1500 -200 1700 -200 {lab=RESET}
N 1300 -140 1300 -110 {lab=VSS}
N 1300 -110 1300 0 {lab=VSS}
N 1500 -140 1500 -110 {lab=VSS}
N 1500 -110 1500 0 {lab=VSS}
N 1700 -140 1700 -110 {lab=VSS}
N 1700 -110 1700 0 {lab=VSS}
N 1240 -1020 1240 -760 {lab=#net1}
N 1240 -760 1260 -760 {lab=#net1}
N 1220 -980 1220 -660 {lab=SET}
N 1220 -660 1260 -660 {lab=SET}
N 1200 -1100 1200 -140 {lab=DB}
N 1200 -560 1260 -560 {lab=DB}
N 1200 -140 1260 -140 {lab=DB}
N 1440 -980 1440 -140 {lab=SET}
N 1440 -140 1460 -140 {lab=SET}
N 1640 -1020 1640 -140 {lab=#net1}
N 1640 -140 1660 -140 {lab=#net1}
N 1700 -200 1800 -200 {lab=RESET}
N 1800 -200 1800 -940 {lab=RESET}
N 1980 -880 1980 -590 {lab=VDD}
N 1980 -590 1980 -560 {lab=VDD}
N 1980 -530 1980 -170 {lab=#net2}
N 1980 -140 1980 -110 {lab=VSS}
N 1980 -110 1980 0 {lab=VSS}
N 1900 -980 1900 -140 {lab=SET}
N 1940 -560 1900 -560 {lab=SET}
N 1900 -140 1940 -140 {lab=SET}
N 1980 -350 2080 -350 {lab=#net2}
N 2080 -350 2080 -1100 {lab=#net2}
N 2260 -880 2260 -590 {lab=VDD}
N 2260 -590 2260 -560 {lab=VDD}
N 2260 -530 2260 -170 {lab=#net3}
N 2260 -140 2260 -110 {lab=VSS}
N 2260 -110 2260 0 {lab=VSS}
N 2180 -940 2180 -140 {lab=RESET}
N 2220 -560 2180 -560 {lab=RESET}
N 2180 -140 2220 -140 {lab=RESET}
N 2260 -350 2360 -350 {lab=#net3}
N 2360 -350 2360 -1060 {lab=#net3}
N 2580 -880 2580 -590 {lab=VDD}
N 2580 -590 2580 -560 {lab=VDD}
N 2780 -880 2780 -590 {lab=VDD}
N 2780 -590 2780 -560 {lab=VDD}
N 2580 -530 2580 -270 {lab=LQ}
N 2780 -530 2780 -500 {lab=LQ}
N 2780 -500 2580 -500 {lab=LQ}
N 2580 -210 2580 -170 {lab=#net8}
N 2580 -140 2580 -110 {lab=VSS}
N 2580 -110 2580 0 {lab=VSS}
N 2580 -240 2690 -240 {lab=VSS}
N 2690 -240 2690 0 {lab=VSS}
N 2520 -1100 2520 -240 {lab=#net2}
N 2540 -560 2520 -560 {lab=#net2}
N 2520 -240 2540 -240 {lab=#net2}
N 2500 -980 2500 -140 {lab=LQB}
N 2500 -140 2540 -140 {lab=LQB}
N 2720 -980 2720 -560 {lab=LQB}
N 2720 -560 2740 -560 {lab=LQB}
N 2780 -500 2880 -500 {lab=LQ}
N 2880 -500 2880 -1020 {lab=LQ}
N 3120 -880 3120 -590 {lab=VDD}
N 3120 -590 3120 -560 {lab=VDD}
N 3320 -880 3320 -590 {lab=VDD}
N 3320 -590 3320 -560 {lab=VDD}
N 3120 -530 3120 -270 {lab=LQB}
N 3320 -530 3320 -500 {lab=LQB}
N 3320 -500 3120 -500 {lab=LQB}
N 3120 -210 3120 -170 {lab=#net9}
N 3120 -140 3120 -110 {lab=VSS}
N 3120 -110 3120 0 {lab=VSS}
N 3120 -240 3230 -240 {lab=VSS}
N 3230 -240 3230 0 {lab=VSS}
N 3060 -1060 3060 -240 {lab=#net3}
N 3080 -560 3060 -560 {lab=#net3}
N 3060 -240 3080 -240 {lab=#net3}
N 3040 -1020 3040 -140 {lab=LQ}
N 3040 -140 3080 -140 {lab=LQ}
N 3260 -1020 3260 -560 {lab=LQ}
N 3260 -560 3280 -560 {lab=LQ}
N 3320 -500 3420 -500 {lab=LQB}
N 3420 -500 3420 -980 {lab=LQB}
N 3640 -880 3640 -590 {lab=VDD}
N 3640 -590 3640 -560 {lab=VDD}
N 3640 -530 3640 -170 {lab=Q}
N 3640 -140 3640 -110 {lab=VSS}
N 3640 -110 3640 0 {lab=VSS}
N 3560 -980 3560 -140 {lab=LQB}
N 3600 -560 3560 -560 {lab=LQB}
N 3560 -140 3600 -140 {lab=LQB}
N 3640 -350 3800 -350 {lab=Q}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} 0 -1100 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} 0 -1060 0 0 {name=p3 lab=DBB}
C {devices/opin.sym} 3800 -350 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 -880 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p6 lab=VSS}
C {devices/lab_wire.sym} 1120 -980 0 0 {name=l1 sig_type=std_logic lab=SET}
C {devices/lab_wire.sym} 1000 -940 0 0 {name=l2 sig_type=std_logic lab=RESET}
C {devices/lab_wire.sym} 2980 -1020 0 0 {name=l3 sig_type=std_logic lab=LQ}
C {devices/lab_wire.sym} 2640 -980 0 0 {name=l4 sig_type=std_logic lab=LQB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -560 0 0 {name=MPEN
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
C {sky130_fd_pr/nfet_01v8.sym} 120 -140 0 0 {name=MNEN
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -760 0 0 {name=MPSH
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -660 0 0 {name=MPSI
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -560 0 0 {name=MPS
W=3.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MNS
W=0.42
L=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MNSI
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MNSC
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 -760 0 0 {name=MPRH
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 -660 0 0 {name=MPRI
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -560 0 0 {name=MPR
W=3.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -140 0 0 {name=MNR
W=0.42
L=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -140 0 0 {name=MNRI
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 -140 0 0 {name=MNRC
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 -560 0 0 {name=MPSB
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 -140 0 0 {name=MNSB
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 -560 0 0 {name=MPRB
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 -140 0 0 {name=MNRB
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2560 -560 0 0 {name=MPL0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2760 -560 0 0 {name=MPL1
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -240 0 0 {name=MNL0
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -140 0 0 {name=MNL1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3100 -560 0 0 {name=MPL2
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 -560 0 0 {name=MPL3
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 -240 0 0 {name=MNL2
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 -140 0 0 {name=MNL3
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3620 -560 0 0 {name=MPQ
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -140 0 0 {name=MNQ
W=0.5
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
