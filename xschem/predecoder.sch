v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INVERTED ADDRESS} 100 -990 0 0 0.3 0.3 {}
T {P0 = NOR(A0, A1)} 640 -990 0 0 0.3 0.3 {}
T {P1 = NOR(A0B, A1)} 1100 -990 0 0 0.3 0.3 {}
T {P2 = NOR(A0, A1B)} 1560 -990 0 0 0.3 0.3 {}
T {P3 = NOR(A0B, A1B)} 2020 -990 0 0 0.3 0.3 {}
T {series pair,
hvt for ff leakage} 730 -470 0 0 0.2 0.2 {}
N 0 -900 1560 -900 {lab=A0}
N 300 -860 2020 -860 {lab=A0B}
N 0 -820 1320 -820 {lab=A1}
N 560 -780 2240 -780 {lab=A1B}
N 0 -740 2100 -740 {lab=VDD}
N 0 0 2300 0 {lab=VSS}
N 200 -740 200 -550 {lab=VDD}
N 200 -550 200 -520 {lab=VDD}
N 200 -490 200 -170 {lab=A0B}
N 200 -140 200 -110 {lab=VSS}
N 200 -110 200 0 {lab=VSS}
N 120 -900 120 -140 {lab=A0}
N 160 -520 120 -520 {lab=A0}
N 120 -140 160 -140 {lab=A0}
N 200 -330 300 -330 {lab=A0B}
N 300 -330 300 -860 {lab=A0B}
N 460 -740 460 -550 {lab=VDD}
N 460 -550 460 -520 {lab=VDD}
N 460 -490 460 -170 {lab=A1B}
N 460 -140 460 -110 {lab=VSS}
N 460 -110 460 0 {lab=VSS}
N 380 -820 380 -140 {lab=A1}
N 420 -520 380 -520 {lab=A1}
N 380 -140 420 -140 {lab=A1}
N 460 -330 560 -330 {lab=A1B}
N 560 -330 560 -780 {lab=A1B}
N 720 -740 720 -650 {lab=VDD}
N 720 -650 720 -620 {lab=VDD}
N 720 -590 720 -550 {lab=#net1}
N 720 -520 830 -520 {lab=VDD}
N 830 -520 830 -680 {lab=VDD}
N 830 -680 720 -680 {lab=VDD}
N 720 -490 720 -170 {lab=P0}
N 920 -170 920 -200 {lab=P0}
N 920 -200 720 -200 {lab=P0}
N 720 -140 720 -110 {lab=VSS}
N 720 -110 720 0 {lab=VSS}
N 920 -140 920 -110 {lab=VSS}
N 920 -110 920 0 {lab=VSS}
N 640 -900 640 -140 {lab=A0}
N 680 -620 640 -620 {lab=A0}
N 640 -140 680 -140 {lab=A0}
N 660 -820 660 -520 {lab=A1}
N 660 -520 680 -520 {lab=A1}
N 860 -820 860 -140 {lab=A1}
N 860 -140 880 -140 {lab=A1}
N 920 -200 1020 -200 {lab=P0}
N 1020 -200 1020 160 {lab=P0}
N 1020 160 2600 160 {lab=P0}
N 1180 -740 1180 -650 {lab=VDD}
N 1180 -650 1180 -620 {lab=VDD}
N 1180 -590 1180 -550 {lab=#net2}
N 1180 -520 1290 -520 {lab=VDD}
N 1290 -520 1290 -680 {lab=VDD}
N 1290 -680 1180 -680 {lab=VDD}
N 1180 -490 1180 -170 {lab=P1}
N 1380 -170 1380 -200 {lab=P1}
N 1380 -200 1180 -200 {lab=P1}
N 1180 -140 1180 -110 {lab=VSS}
N 1180 -110 1180 0 {lab=VSS}
N 1380 -140 1380 -110 {lab=VSS}
N 1380 -110 1380 0 {lab=VSS}
N 1100 -860 1100 -140 {lab=A0B}
N 1140 -620 1100 -620 {lab=A0B}
N 1100 -140 1140 -140 {lab=A0B}
N 1120 -820 1120 -520 {lab=A1}
N 1120 -520 1140 -520 {lab=A1}
N 1320 -820 1320 -140 {lab=A1}
N 1320 -140 1340 -140 {lab=A1}
N 1380 -200 1480 -200 {lab=P1}
N 1480 -200 1480 120 {lab=P1}
N 1480 120 2600 120 {lab=P1}
N 1640 -740 1640 -650 {lab=VDD}
N 1640 -650 1640 -620 {lab=VDD}
N 1640 -590 1640 -550 {lab=#net3}
N 1640 -520 1750 -520 {lab=VDD}
N 1750 -520 1750 -680 {lab=VDD}
N 1750 -680 1640 -680 {lab=VDD}
N 1640 -490 1640 -170 {lab=P2}
N 1840 -170 1840 -200 {lab=P2}
N 1840 -200 1640 -200 {lab=P2}
N 1640 -140 1640 -110 {lab=VSS}
N 1640 -110 1640 0 {lab=VSS}
N 1840 -140 1840 -110 {lab=VSS}
N 1840 -110 1840 0 {lab=VSS}
N 1560 -900 1560 -140 {lab=A0}
N 1600 -620 1560 -620 {lab=A0}
N 1560 -140 1600 -140 {lab=A0}
N 1580 -780 1580 -520 {lab=A1B}
N 1580 -520 1600 -520 {lab=A1B}
N 1780 -780 1780 -140 {lab=A1B}
N 1780 -140 1800 -140 {lab=A1B}
N 1840 -200 1940 -200 {lab=P2}
N 1940 -200 1940 80 {lab=P2}
N 1940 80 2600 80 {lab=P2}
N 2100 -740 2100 -650 {lab=VDD}
N 2100 -650 2100 -620 {lab=VDD}
N 2100 -590 2100 -550 {lab=#net4}
N 2100 -520 2210 -520 {lab=VDD}
N 2210 -520 2210 -680 {lab=VDD}
N 2210 -680 2100 -680 {lab=VDD}
N 2100 -490 2100 -170 {lab=P3}
N 2300 -170 2300 -200 {lab=P3}
N 2300 -200 2100 -200 {lab=P3}
N 2100 -140 2100 -110 {lab=VSS}
N 2100 -110 2100 0 {lab=VSS}
N 2300 -140 2300 -110 {lab=VSS}
N 2300 -110 2300 0 {lab=VSS}
N 2020 -860 2020 -140 {lab=A0B}
N 2060 -620 2020 -620 {lab=A0B}
N 2020 -140 2060 -140 {lab=A0B}
N 2040 -780 2040 -520 {lab=A1B}
N 2040 -520 2060 -520 {lab=A1B}
N 2240 -780 2240 -140 {lab=A1B}
N 2240 -140 2260 -140 {lab=A1B}
N 2300 -200 2400 -200 {lab=P3}
N 2400 -200 2400 40 {lab=P3}
N 2400 40 2600 40 {lab=P3}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -820 0 0 {name=p2 lab=A1}
C {devices/opin.sym} 2600 160 0 0 {name=p3 lab=P0}
C {devices/opin.sym} 2600 120 0 0 {name=p4 lab=P1}
C {devices/opin.sym} 2600 80 0 0 {name=p5 lab=P2}
C {devices/opin.sym} 2600 40 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} 0 -740 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 180 -520 0 0 {name=MPI0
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -140 0 0 {name=MNI0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -520 0 0 {name=MPI1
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -140 0 0 {name=MNI1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -620 0 0 {name=MP0A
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -520 0 0 {name=MP0B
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MN0A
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MN0B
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 -620 0 0 {name=MP1A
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 -520 0 0 {name=MP1B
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 -140 0 0 {name=MN1A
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -140 0 0 {name=MN1B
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 -620 0 0 {name=MP2A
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 -520 0 0 {name=MP2B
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 -140 0 0 {name=MN2A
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
C {sky130_fd_pr/nfet_01v8.sym} 1820 -140 0 0 {name=MN2B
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 -620 0 0 {name=MP3A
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 -520 0 0 {name=MP3B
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 -140 0 0 {name=MN3A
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
C {sky130_fd_pr/nfet_01v8.sym} 2280 -140 0 0 {name=MN3B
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
