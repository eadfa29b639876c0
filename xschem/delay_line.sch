v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRING DELAY, TWO STAGES} 120 -600 0 0 0.3 0.3 {}
T {PULSE WIDTH, FIVE STAGES} 500 -600 0 0 0.3 0.3 {}
T {OUT = F2 AND W5, A PULSE
AT THE RISE OF F2} 1380 -620 0 0 0.3 0.3 {}
T {L = 0.5: slow stage,
leaks pA} 190 -285 0 0 0.2 0.2 {}
T {as MPF1} 370 -285 0 0 0.2 0.2 {}
T {L = 0.5: five slow
stages set the
pulse width} 550 -285 0 0 0.2 0.2 {}
T {hvt: off in standby} 2030 -285 0 0 0.2 0.2 {}
N 0 -440 2010 -440 {lab=VDD}
N 0 100 2010 100 {lab=VSS}
N 0 -220 140 -220 {lab=IN}
N 180 -350 180 -440 {lab=VDD}
N 180 -320 190 -320 {lab=VDD}
N 190 -320 190 -440 {lab=VDD}
N 180 -90 180 100 {lab=VSS}
N 180 -120 190 -120 {lab=VSS}
N 190 -120 190 100 {lab=VSS}
N 140 -320 140 -120 {lab=IN}
N 180 -290 180 -150 {lab=F1}
N 180 -220 320 -220 {lab=F1}
N 360 -350 360 -440 {lab=VDD}
N 360 -320 370 -320 {lab=VDD}
N 370 -320 370 -440 {lab=VDD}
N 360 -90 360 100 {lab=VSS}
N 360 -120 370 -120 {lab=VSS}
N 370 -120 370 100 {lab=VSS}
N 320 -320 320 -120 {lab=F1}
N 360 -290 360 -150 {lab=F2}
N 360 -220 500 -220 {lab=F2}
N 480 -220 480 -500 {lab=F2}
N 480 -500 1580 -500 {lab=F2}
N 1580 -500 1580 -320 {lab=F2}
N 1580 -320 1580 -120 {lab=F2}
N 1580 -120 1760 -120 {lab=F2}
N 540 -350 540 -440 {lab=VDD}
N 540 -320 550 -320 {lab=VDD}
N 550 -320 550 -440 {lab=VDD}
N 540 -90 540 100 {lab=VSS}
N 540 -120 550 -120 {lab=VSS}
N 550 -120 550 100 {lab=VSS}
N 500 -320 500 -120 {lab=F2}
N 540 -290 540 -150 {lab=W1}
N 540 -220 680 -220 {lab=W1}
N 720 -350 720 -440 {lab=VDD}
N 720 -320 730 -320 {lab=VDD}
N 730 -320 730 -440 {lab=VDD}
N 720 -90 720 100 {lab=VSS}
N 720 -120 730 -120 {lab=VSS}
N 730 -120 730 100 {lab=VSS}
N 680 -320 680 -120 {lab=W1}
N 720 -290 720 -150 {lab=W2}
N 720 -220 860 -220 {lab=W2}
N 900 -350 900 -440 {lab=VDD}
N 900 -320 910 -320 {lab=VDD}
N 910 -320 910 -440 {lab=VDD}
N 900 -90 900 100 {lab=VSS}
N 900 -120 910 -120 {lab=VSS}
N 910 -120 910 100 {lab=VSS}
N 860 -320 860 -120 {lab=W2}
N 900 -290 900 -150 {lab=W3}
N 900 -220 1040 -220 {lab=W3}
N 1080 -350 1080 -440 {lab=VDD}
N 1080 -320 1090 -320 {lab=VDD}
N 1090 -320 1090 -440 {lab=VDD}
N 1080 -90 1080 100 {lab=VSS}
N 1080 -120 1090 -120 {lab=VSS}
N 1090 -120 1090 100 {lab=VSS}
N 1040 -320 1040 -120 {lab=W3}
N 1080 -290 1080 -150 {lab=W4}
N 1080 -220 1220 -220 {lab=W4}
N 1260 -350 1260 -440 {lab=VDD}
N 1260 -320 1270 -320 {lab=VDD}
N 1270 -320 1270 -440 {lab=VDD}
N 1260 -90 1260 100 {lab=VSS}
N 1260 -120 1270 -120 {lab=VSS}
N 1270 -120 1270 100 {lab=VSS}
N 1220 -320 1220 -120 {lab=W4}
N 1260 -290 1260 -150 {lab=W5}
N 1260 -220 1400 -220 {lab=W5}
N 1400 -320 1400 -20 {lab=W5}
N 1400 -20 1760 -20 {lab=W5}
N 1440 -350 1440 -440 {lab=VDD}
N 1440 -320 1450 -320 {lab=VDD}
N 1450 -320 1450 -440 {lab=VDD}
N 1620 -350 1620 -440 {lab=VDD}
N 1620 -320 1630 -320 {lab=VDD}
N 1630 -320 1630 -440 {lab=VDD}
N 1440 -290 1440 -180 {lab=OUTB}
N 1620 -290 1620 -180 {lab=OUTB}
N 1440 -180 1960 -180 {lab=OUTB}
N 1800 -150 1800 -180 {lab=OUTB}
N 1800 -90 1800 -50 {lab=NG}
N 1800 10 1800 100 {lab=VSS}
N 1800 -120 1810 -120 {lab=VSS}
N 1800 -20 1810 -20 {lab=VSS}
N 1810 -120 1810 100 {lab=VSS}
N 2000 -350 2000 -440 {lab=VDD}
N 2000 -320 2010 -320 {lab=VDD}
N 2010 -320 2010 -440 {lab=VDD}
N 2000 -90 2000 100 {lab=VSS}
N 2000 -120 2010 -120 {lab=VSS}
N 2010 -120 2010 100 {lab=VSS}
N 1960 -320 1960 -120 {lab=OUTB}
N 2000 -290 2000 -150 {lab=OUT}
N 2000 -220 2140 -220 {lab=OUT}
C {devices/ipin.sym} 0 -220 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 2140 -220 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 -440 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 100 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -320 0 0 {name=MPF1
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -120 0 0 {name=MNF1
W=0.42
L=0.35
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -320 0 0 {name=MPF2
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -120 0 0 {name=MNF2
W=0.42
L=0.35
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -320 0 0 {name=MPW1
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=MNW1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=MPW2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MNW2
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -320 0 0 {name=MPW3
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
C {sky130_fd_pr/nfet_01v8.sym} 880 -120 0 0 {name=MNW3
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
C {sky130_fd_pr/pfet_01v8.sym} 1060 -320 0 0 {name=MPW4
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -120 0 0 {name=MNW4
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -320 0 0 {name=MPW5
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -120 0 0 {name=MNW5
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -320 0 0 {name=MPG0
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -320 0 0 {name=MPG1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -120 0 0 {name=MNG0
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
C {sky130_fd_pr/nfet_01v8.sym} 1780 -20 0 0 {name=MNG1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 -320 0 0 {name=MPO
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -120 0 0 {name=MNO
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
