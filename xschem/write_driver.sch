v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matches MDL} 340 -165 0 0 0.2 0.2 {}
T {D high writes Q high
through WBLB} 520 -165 0 0 0.2 0.2 {}
T {column select foot,
twice the data pair} 180 -40 0 0 0.2 0.2 {}
N 320 -230 320 -320 {lab=WBL}
N 680 -230 680 -320 {lab=WBLB}
N 0 -200 280 -200 {lab=D_B}
N 320 -200 500 -200 {lab=VSS}
N 680 -200 500 -200 {lab=VSS}
N 500 -200 500 20 {lab=VSS}
N 320 -170 320 -130 {lab=#net1}
N 320 -130 400 -130 {lab=#net1}
N 400 -130 400 -90 {lab=#net1}
N 400 -130 680 -130 {lab=#net1}
N 680 -130 680 -170 {lab=#net1}
N 400 -60 400 -30 {lab=VSS}
N 400 -30 400 20 {lab=VSS}
N 0 -60 360 -60 {lab=WD}
N 0 20 500 20 {lab=VSS}
N 0 80 780 80 {lab=D}
N 780 80 780 -200 {lab=D}
N 780 -200 720 -200 {lab=D}
C {devices/ipin.sym} 0 -60 0 0 {name=p1 lab=WD}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=D}
C {devices/ipin.sym} 0 -200 0 0 {name=p3 lab=D_B}
C {devices/iopin.sym} 320 -320 0 0 {name=p4 lab=WBL}
C {devices/iopin.sym} 680 -320 0 0 {name=p5 lab=WBLB}
C {devices/iopin.sym} 0 20 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 1 {name=MDL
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MDH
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=MWD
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
