v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EQUALIZERS} 725 -625 0 0 0.3 0.3 {}
T {LATCH} 740 -440 0 0 0.3 0.3 {}
T {BITLINE COUPLING} 130 -530 0 0 0.3 0.3 {}
T {BITLINE COUPLING} 1110 -530 0 0 0.3 0.3 {}
T {minimum:
RBL also
charges DB} 430 -505 0 0 0.2 0.2 {}
T {minimum:
RBLB also
charges DBB} 910 -505 0 0 0.2 0.2 {}
T {on PCH_B, released with
the bitline precharge} 725 -505 0 0 0.2 0.2 {}
T {MP0, MP1: L = 0.5 leaks pA,
so the floating low side stays put} 575 -275 0 0 0.2 0.2 {}
T {MN0, MN1: large pair,
Vt sigma near 7 mV each} 600 -200 0 0 0.2 0.2 {}
T {twice the pair width} 520 -50 0 0 0.2 0.2 {}
T {always-on gate pair,
so the low side
drains its bitline} 220 -470 0 0 0.2 0.2 {}
T {carries the line below
the PMOS threshold} 220 -190 0 0 0.2 0.2 {}
T {as MC0} 1130 -470 0 0 0.2 0.2 {}
T {as MCN0} 1130 -190 0 0 0.2 0.2 {}
N 0 -700 1040 -700 {lab=PCH_B}
N 380 -700 380 -540 {lab=PCH_B}
N 670 -700 670 -540 {lab=PCH_B}
N 1040 -700 1040 -540 {lab=PCH_B}
N 0 -640 1300 -640 {lab=VDD}
N 420 -640 420 -570 {lab=VDD}
N 420 -570 420 -540 {lab=VDD}
N 1000 -640 1000 -570 {lab=VDD}
N 1000 -570 1000 -540 {lab=VDD}
N 520 -640 520 -410 {lab=VDD}
N 520 -410 520 -380 {lab=VDD}
N 900 -640 900 -410 {lab=VDD}
N 900 -410 900 -380 {lab=VDD}
N 710 -540 900 -540 {lab=VDD}
N 420 -510 420 -310 {lab=DB}
N 710 -510 710 -310 {lab=DB}
N 200 -370 200 -290 {lab=DB}
N 200 -310 420 -310 {lab=DB}
N 420 -310 520 -310 {lab=DB}
N 520 -310 860 -310 {lab=DB}
N 520 -350 520 -250 {lab=DB}
N 860 -380 860 -220 {lab=DB}
N 420 -480 0 -480 {lab=DB}
N 1000 -510 1000 -290 {lab=DBB}
N 1220 -370 1220 -290 {lab=DBB}
N 1220 -290 1000 -290 {lab=DBB}
N 1000 -290 900 -290 {lab=DBB}
N 900 -290 560 -290 {lab=DBB}
N 900 -350 900 -250 {lab=DBB}
N 560 -600 560 -220 {lab=DBB}
N 710 -570 710 -600 {lab=DBB}
N 710 -600 560 -600 {lab=DBB}
N 1000 -480 1420 -480 {lab=DBB}
N 520 -190 520 -140 {lab=#net1}
N 900 -190 900 -140 {lab=#net1}
N 520 -140 900 -140 {lab=#net1}
N 710 -140 710 -110 {lab=#net1}
N 710 -80 710 -50 {lab=VSS}
N 710 -50 710 0 {lab=VSS}
N 670 -80 650 -80 {lab=TAIL}
N 650 -80 650 60 {lab=TAIL}
N 650 60 0 60 {lab=TAIL}
N 0 0 1320 0 {lab=VSS}
N 200 -400 320 -400 {lab=VDD}
N 320 -400 320 -640 {lab=VDD}
N 200 -260 320 -260 {lab=VSS}
N 320 -260 320 0 {lab=VSS}
N 520 -220 320 -220 {lab=VSS}
N 200 -430 200 -460 {lab=RBL}
N 200 -460 60 -460 {lab=RBL}
N 200 -230 200 -200 {lab=RBL}
N 200 -200 60 -200 {lab=RBL}
N 60 -460 60 -200 {lab=RBL}
N 0 -330 60 -330 {lab=RBL}
N 160 -400 100 -400 {lab=VSS}
N 100 -400 100 0 {lab=VSS}
N 160 -260 120 -260 {lab=VDD}
N 120 -260 120 -640 {lab=VDD}
N 1220 -400 1100 -400 {lab=VDD}
N 1100 -400 1100 -640 {lab=VDD}
N 1220 -260 1100 -260 {lab=VSS}
N 1100 -260 1100 0 {lab=VSS}
N 900 -220 1100 -220 {lab=VSS}
N 1220 -430 1220 -460 {lab=RBLB}
N 1220 -460 1360 -460 {lab=RBLB}
N 1220 -230 1220 -200 {lab=RBLB}
N 1220 -200 1360 -200 {lab=RBLB}
N 1360 -460 1360 -200 {lab=RBLB}
N 1420 -330 1360 -330 {lab=RBLB}
N 1260 -400 1320 -400 {lab=VSS}
N 1320 -400 1320 0 {lab=VSS}
N 1260 -260 1300 -260 {lab=VDD}
N 1300 -260 1300 -640 {lab=VDD}
C {devices/ipin.sym} 0 -700 0 0 {name=p1 lab=PCH_B}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=TAIL}
C {devices/iopin.sym} 0 -330 0 1 {name=p3 lab=RBL}
C {devices/iopin.sym} 1420 -330 0 0 {name=p4 lab=RBLB}
C {devices/iopin.sym} 0 -480 0 1 {name=p5 lab=DB}
C {devices/iopin.sym} 1420 -480 0 0 {name=p6 lab=DBB}
C {devices/iopin.sym} 0 -640 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 -220 0 1 {name=MN0
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MN1
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -380 0 1 {name=MP0
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -380 0 0 {name=MP1
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 690 -80 0 0 {name=MTAIL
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=MC0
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -260 0 0 {name=MCN0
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 1 {name=MC1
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -260 0 1 {name=MCN1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 690 -540 0 0 {name=MEQ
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -540 0 0 {name=MPR0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -540 0 1 {name=MPR1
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
