v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {READ WORDLINE} 240 -830 0 0 0.3 0.3 {}
T {WRITE WORDLINE} 1240 -830 0 0 0.3 0.3 {}
T {standard Vt: the output
is high in standby, so
no NAND PMOS leaks} 40 -640 0 0 0.2 0.2 {}
T {ends RD soon after SE} 680 -500 0 0 0.2 0.2 {}
T {RDEN nearest the output,
the late input} 445 -340 0 0 0.2 0.2 {}
T {hvt: off in
standby; 16 feet and
wire in 0.4 ns} 985 -505 0 0 0.2 0.2 {}
T {ends WR ahead of PCH_B} 1680 -500 0 0 0.2 0.2 {}
T {hvt: off in standby;
32 access gates
and wire} 1985 -505 0 0 0.2 0.2 {}
T {pulls WR down
ahead of PCH_B} 1985 -95 0 0 0.2 0.2 {}
N 0 -660 1960 -660 {lab=VDD}
N 0 0 1960 0 {lab=VSS}
N 260 -660 260 -570 {lab=VDD}
N 260 -570 260 -540 {lab=VDD}
N 460 -660 460 -570 {lab=VDD}
N 460 -570 460 -540 {lab=VDD}
N 660 -660 660 -570 {lab=VDD}
N 660 -570 660 -540 {lab=VDD}
N 220 -540 220 -140 {lab=PB}
N 220 -140 620 -140 {lab=PB}
N 420 -540 420 -250 {lab=PA}
N 420 -250 620 -250 {lab=PA}
N 620 -540 620 -360 {lab=RDEN}
N 0 -140 220 -140 {lab=PB}
N 0 -250 420 -250 {lab=PA}
N 0 -400 620 -400 {lab=RDEN}
N 660 -510 660 -390 {lab=#net1}
N 460 -510 460 -450 {lab=#net1}
N 460 -450 660 -450 {lab=#net1}
N 260 -510 260 -450 {lab=#net1}
N 260 -450 460 -450 {lab=#net1}
N 660 -330 660 -280 {lab=#net2}
N 660 -220 660 -170 {lab=#net3}
N 660 -140 660 -110 {lab=VSS}
N 660 -110 660 0 {lab=VSS}
N 660 -360 780 -360 {lab=VSS}
N 660 -250 780 -250 {lab=VSS}
N 780 -360 780 0 {lab=VSS}
N 960 -660 960 -570 {lab=VDD}
N 960 -570 960 -540 {lab=VDD}
N 920 -540 880 -540 {lab=#net1}
N 880 -540 880 -140 {lab=#net1}
N 880 -140 920 -140 {lab=#net1}
N 660 -450 880 -450 {lab=#net1}
N 960 -510 960 -170 {lab=RD}
N 960 -140 960 -110 {lab=VSS}
N 960 -110 960 0 {lab=VSS}
N 960 -340 1120 -340 {lab=RD}
N 1120 -340 1120 -780 {lab=RD}
N 1120 -780 2200 -780 {lab=RD}
N 1260 -660 1260 -570 {lab=VDD}
N 1260 -570 1260 -540 {lab=VDD}
N 1460 -660 1460 -570 {lab=VDD}
N 1460 -570 1460 -540 {lab=VDD}
N 1660 -660 1660 -570 {lab=VDD}
N 1660 -570 1660 -540 {lab=VDD}
N 1220 -540 1220 -140 {lab=PB}
N 1220 -140 1620 -140 {lab=PB}
N 1420 -540 1420 -250 {lab=PA}
N 1420 -250 1620 -250 {lab=PA}
N 1620 -540 1620 -360 {lab=WREN}
N 120 -140 120 60 {lab=PB}
N 120 60 1220 60 {lab=PB}
N 1220 60 1220 -140 {lab=PB}
N 80 -250 80 100 {lab=PA}
N 80 100 1420 100 {lab=PA}
N 1420 100 1420 -250 {lab=PA}
N 0 -720 1600 -720 {lab=WREN}
N 1600 -720 1600 -540 {lab=WREN}
N 1600 -540 1620 -540 {lab=WREN}
N 1660 -510 1660 -390 {lab=#net4}
N 1460 -510 1460 -450 {lab=#net4}
N 1460 -450 1660 -450 {lab=#net4}
N 1260 -510 1260 -450 {lab=#net4}
N 1260 -450 1460 -450 {lab=#net4}
N 1660 -330 1660 -280 {lab=#net5}
N 1660 -220 1660 -170 {lab=#net6}
N 1660 -140 1660 -110 {lab=VSS}
N 1660 -110 1660 0 {lab=VSS}
N 1660 -360 1780 -360 {lab=VSS}
N 1660 -250 1780 -250 {lab=VSS}
N 1780 -360 1780 0 {lab=VSS}
N 1960 -660 1960 -570 {lab=VDD}
N 1960 -570 1960 -540 {lab=VDD}
N 1920 -540 1880 -540 {lab=#net4}
N 1880 -540 1880 -140 {lab=#net4}
N 1880 -140 1920 -140 {lab=#net4}
N 1660 -450 1880 -450 {lab=#net4}
N 1960 -510 1960 -170 {lab=WR}
N 1960 -140 1960 -110 {lab=VSS}
N 1960 -110 1960 0 {lab=VSS}
N 1960 -340 2200 -340 {lab=WR}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} 0 -140 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=RDEN}
C {devices/ipin.sym} 0 -720 0 0 {name=p4 lab=WREN}
C {devices/opin.sym} 2200 -780 0 0 {name=p5 lab=RD}
C {devices/opin.sym} 2200 -340 0 0 {name=p6 lab=WR}
C {devices/iopin.sym} 0 -660 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -540 0 0 {name=MRPA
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
C {sky130_fd_pr/pfet_01v8.sym} 240 -540 0 0 {name=MRPB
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
C {sky130_fd_pr/pfet_01v8.sym} 640 -540 0 0 {name=MRPE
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -360 0 0 {name=MRNE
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -250 0 0 {name=MRNA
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 0 {name=MRNB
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -540 0 0 {name=MRP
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -140 0 0 {name=MRN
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 -540 0 0 {name=MWPA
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -540 0 0 {name=MWPB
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 -540 0 0 {name=MWPE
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -360 0 0 {name=MWNE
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -250 0 0 {name=MWNA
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -140 0 0 {name=MWNB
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1940 -540 0 0 {name=MWP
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
C {sky130_fd_pr/nfet_01v8.sym} 1940 -140 0 0 {name=MWN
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
