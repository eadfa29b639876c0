v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WRITE ACCESS} 20 -360 0 0 0.3 0.3 {}
T {STORAGE CORE} 560 -365 0 0 0.3 0.3 {}
T {READ PORT} 300 150 0 0 0.3 0.3 {}
T {hvt, long: ff leakage and Vt mismatch} 530 -290 0 0 0.2 0.2 {}
T {long for hold margin under mismatch} 540 -130 0 0 0.2 0.2 {}
T {beats the weak
hvt pull-up} 160 -215 0 0 0.2 0.2 {}
T {beats the weak
hvt pull-up} 1035 -175 0 0 0.2 0.2 {}
T {long: a slow read line
lets SE come first} 280 -20 0 0 0.2 0.2 {}
T {long: a slow read line
lets SE come first} 880 -20 0 0 0.2 0.2 {}
T {shared foot,
twice the read pair} 475 72 0 0 0.2 0.2 {}
N 0 -460 300 -460 {lab=WR}
N 300 -460 980 -460 {lab=WR}
N 300 -460 300 -260 {lab=WR}
N 980 -460 980 -220 {lab=WR}
N 0 -290 260 -290 {lab=WBL}
N 1020 -250 1240 -250 {lab=WBLB}
N 460 -380 820 -380 {lab=VDD}
N 460 -380 460 -330 {lab=VDD}
N 820 -380 820 -330 {lab=VDD}
N 460 -330 460 -300 {lab=VDD}
N 820 -330 820 -300 {lab=VDD}
N 640 -380 640 -420 {lab=VDD}
N 460 -270 460 -170 {lab=Q}
N 820 -270 820 -170 {lab=QB}
N 500 -300 500 -140 {lab=QB}
N 780 -300 780 -140 {lab=Q}
N 260 -230 460 -230 {lab=Q}
N 460 -230 780 -230 {lab=Q}
N 1020 -190 820 -190 {lab=QB}
N 820 -190 500 -190 {lab=QB}
N 460 -140 460 -110 {lab=VSS}
N 820 -140 820 -110 {lab=VSS}
N 460 -110 460 -60 {lab=VSS}
N 820 -110 820 -60 {lab=VSS}
N 460 -60 820 -60 {lab=VSS}
N 760 -60 760 200 {lab=VSS}
N 260 -230 260 0 {lab=Q}
N 1020 -190 1020 0 {lab=QB}
N 0 -30 220 -30 {lab=RBLB}
N 1060 -30 1240 -30 {lab=RBL}
N 260 -260 140 -260 {lab=VSS}
N 220 0 140 0 {lab=VSS}
N 140 -260 140 200 {lab=VSS}
N 1020 -220 1180 -220 {lab=VSS}
N 1060 0 1180 0 {lab=VSS}
N 1180 -220 1180 200 {lab=VSS}
N 220 30 220 60 {lab=#net1}
N 1060 30 1060 60 {lab=#net1}
N 220 60 640 60 {lab=#net1}
N 640 60 1060 60 {lab=#net1}
N 640 60 640 90 {lab=#net1}
N 0 120 600 120 {lab=RD}
N 640 120 640 150 {lab=VSS}
N 640 150 640 200 {lab=VSS}
N 0 200 1180 200 {lab=VSS}
C {devices/ipin.sym} 0 -460 0 0 {name=p1 lab=WR}
C {devices/ipin.sym} 0 120 0 0 {name=p2 lab=RD}
C {devices/iopin.sym} 0 -290 0 1 {name=p3 lab=WBL}
C {devices/iopin.sym} 1240 -250 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} 1240 -30 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} 0 -30 0 1 {name=p6 lab=RBLB}
C {devices/iopin.sym} 640 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 200 0 1 {name=p8 lab=VSS}
C {devices/lab_wire.sym} 360 -230 0 0 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 920 -190 0 0 {name=l2 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -300 0 1 {name=MPU0
W=0.42
L=0.25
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=MPU1
W=0.42
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -140 0 1 {name=MPD0
W=0.42
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MPD1
W=0.42
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -260 0 1 {name=MWA0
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MWA1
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MRD0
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
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=MRD1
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
C {sky130_fd_pr/nfet_01v8.sym} 620 120 0 0 {name=MRF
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
