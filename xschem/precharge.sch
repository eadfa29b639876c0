v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {READ PAIR} 380 -265 0 0 0.3 0.3 {}
T {WRITE PAIR} 1280 -265 0 0 0.3 0.3 {}
T {hvt: same reason as MRP0} 235 -160 0 0 0.2 0.2 {}
T {hvt: off for a stopped
high clock, so it must not
lift the low read line} 770 -235 0 0 0.2 0.2 {}
T {half size: equalizes,
the pull-ups charge} 400 0 0 0 0.2 0.2 {}
T {same as MWP0} 1135 -160 0 0 0.2 0.2 {}
T {full-swing recovery
within the 3 ns
low phase} 1670 -235 0 0 0.2 0.2 {}
T {half size: equalizes,
the pull-ups charge} 1300 0 0 0 0.2 0.2 {}
N 0 -300 1600 -300 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 220 -230 220 -200 {lab=VDD}
N 700 -300 700 -230 {lab=VDD}
N 700 -230 700 -200 {lab=VDD}
N 420 -60 550 -60 {lab=VDD}
N 550 -60 550 -300 {lab=VDD}
N 1120 -300 1120 -230 {lab=VDD}
N 1120 -230 1120 -200 {lab=VDD}
N 1600 -300 1600 -230 {lab=VDD}
N 1600 -230 1600 -200 {lab=VDD}
N 1320 -60 1450 -60 {lab=VDD}
N 1450 -60 1450 -300 {lab=VDD}
N 220 -170 220 120 {lab=RBLB}
N 420 -90 420 -120 {lab=RBLB}
N 420 -120 220 -120 {lab=RBLB}
N 700 -170 700 120 {lab=RBL}
N 420 -30 700 -30 {lab=RBL}
N 1120 -170 1120 120 {lab=WBLB}
N 1320 -90 1320 -120 {lab=WBLB}
N 1320 -120 1120 -120 {lab=WBLB}
N 1600 -170 1600 120 {lab=WBL}
N 1320 -30 1600 -30 {lab=WBL}
N 0 40 1640 40 {lab=PCH_B}
N 180 -200 180 40 {lab=PCH_B}
N 380 -60 380 40 {lab=PCH_B}
N 740 -200 740 40 {lab=PCH_B}
N 1080 -200 1080 40 {lab=PCH_B}
N 1280 -60 1280 40 {lab=PCH_B}
N 1640 -200 1640 40 {lab=PCH_B}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=PCH_B}
C {devices/iopin.sym} 1600 120 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} 1120 120 0 0 {name=p3 lab=WBLB}
C {devices/iopin.sym} 700 120 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} 220 120 0 0 {name=p5 lab=RBLB}
C {devices/iopin.sym} 0 -300 0 1 {name=p6 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -200 0 1 {name=MRP0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=MRP1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -60 0 0 {name=MREQ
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 -200 0 1 {name=MWP0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -200 0 0 {name=MWP1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -60 0 0 {name=MWEQ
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
