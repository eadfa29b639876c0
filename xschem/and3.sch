v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND3, THRESHOLD NEAR 1.0 V ON B AND C} 160 -420 0 0 0.3 0.3 {}
T {TAIL DRIVER} 1060 -420 0 0 0.3 0.3 {}
T {lvt lifts the threshold;
no leakage, since YB
is high in standby} 450 -225 0 0 0.2 0.2 {}
T {lvt: same reason as MPB} 670 -225 0 0 0.2 0.2 {}
T {SE at the foot, so B and C
see the full stack} 890 155 0 0 0.2 0.2 {}
T {hvt: off in standby;
wider for the tail's rise} 1150 -225 0 0 0.2 0.2 {}
T {tail gate down within 60 ps} 1150 155 0 0 0.2 0.2 {}
N 0 -340 1130 -340 {lab=VDD}
N 220 -290 220 -340 {lab=VDD}
N 440 -290 440 -340 {lab=VDD}
N 660 -290 660 -340 {lab=VDD}
N 1120 -290 1120 -340 {lab=VDD}
N 220 -260 230 -260 {lab=VDD}
N 230 -260 230 -340 {lab=VDD}
N 440 -260 450 -260 {lab=VDD}
N 450 -260 450 -340 {lab=VDD}
N 660 -260 670 -260 {lab=VDD}
N 670 -260 670 -340 {lab=VDD}
N 1120 -260 1130 -260 {lab=VDD}
N 1130 -260 1130 -340 {lab=VDD}
N 220 -230 220 -160 {lab=YB}
N 440 -230 440 -160 {lab=YB}
N 660 -230 660 -160 {lab=YB}
N 220 -160 1080 -160 {lab=YB}
N 860 -160 860 -110 {lab=YB}
N 1080 -260 1080 120 {lab=YB}
N 860 -50 860 -10 {lab=N1}
N 860 50 860 90 {lab=N2}
N 860 150 860 220 {lab=VSS}
N 860 -80 870 -80 {lab=VSS}
N 860 20 870 20 {lab=VSS}
N 860 120 870 120 {lab=VSS}
N 870 -80 870 220 {lab=VSS}
N 1120 150 1120 220 {lab=VSS}
N 1120 120 1130 120 {lab=VSS}
N 1130 120 1130 220 {lab=VSS}
N 0 220 1130 220 {lab=VSS}
N 1120 -230 1120 90 {lab=Y}
N 1120 -60 1280 -60 {lab=Y}
N 0 -80 820 -80 {lab=B}
N 400 -260 400 -80 {lab=B}
N 0 20 820 20 {lab=C}
N 620 -260 620 20 {lab=C}
N 0 120 820 120 {lab=A}
N 180 -260 180 120 {lab=A}
C {devices/ipin.sym} 0 120 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 20 0 0 {name=p3 lab=C}
C {devices/opin.sym} 1280 -60 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 0 -340 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 220 0 1 {name=p6 lab=VSS}
C {devices/lab_wire.sym} 330 -160 0 0 {name=l1 sig_type=std_logic lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -260 0 0 {name=MPB
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -260 0 0 {name=MPC
W=4.0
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
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MNB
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
C {sky130_fd_pr/nfet_01v8.sym} 840 20 0 0 {name=MNC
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
C {sky130_fd_pr/nfet_01v8.sym} 840 120 0 0 {name=MNA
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MNY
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -260 0 0 {name=MPY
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
model=pfet_01v8_hvt
spiceprefix=X
}
