v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE, ON WHILE G IS LOW} 300 -500 0 0 0.3 0.3 {}
T {FEEDBACK, ON WHILE G IS HIGH} 600 -500 0 0 0.3 0.3 {}
T {OUTPUTS} 1000 -500 0 0 0.3 0.3 {}
T {GB falls fast, so the
input stage shuts soon
after G rises} 200 -20 0 0 0.2 0.2 {}
T {drives a predecoder or
16 write drivers' worth} 1070 -195 0 0 0.2 0.2 {}
N 0 -440 1390 -440 {lab=VDD}
N 0 160 1390 160 {lab=VSS}
N 180 -250 180 -440 {lab=VDD}
N 180 -220 190 -220 {lab=VDD}
N 190 -220 190 -260 {lab=VDD}
N 190 -260 180 -260 {lab=VDD}
N 180 -30 180 160 {lab=VSS}
N 180 -60 190 -60 {lab=VSS}
N 190 -60 190 160 {lab=VSS}
N 140 -220 140 -60 {lab=G}
N 0 -150 140 -150 {lab=G}
N 140 -150 810 -150 {lab=G}
N 180 -190 180 -90 {lab=GB}
N 180 -110 800 -110 {lab=GB}
N 460 -350 460 -440 {lab=VDD}
N 460 -290 460 -250 {lab=PI}
N 460 -190 460 -90 {lab=X}
N 460 -30 460 10 {lab=NI}
N 460 70 460 160 {lab=VSS}
N 460 -320 470 -320 {lab=VDD}
N 460 -220 470 -220 {lab=VDD}
N 470 -220 470 -440 {lab=VDD}
N 460 -60 470 -60 {lab=VSS}
N 460 40 470 40 {lab=VSS}
N 470 -60 470 160 {lab=VSS}
N 0 -320 420 -320 {lab=D}
N 360 -320 360 40 {lab=D}
N 360 40 420 40 {lab=D}
N 400 -150 400 -220 {lab=G}
N 400 -220 420 -220 {lab=G}
N 380 -110 380 -60 {lab=GB}
N 380 -60 420 -60 {lab=GB}
N 460 -180 740 -180 {lab=X}
N 740 -180 1000 -180 {lab=X}
N 740 -350 740 -440 {lab=VDD}
N 740 -290 740 -250 {lab=PF}
N 740 -190 740 -90 {lab=X}
N 740 -30 740 10 {lab=NF}
N 740 70 740 160 {lab=VSS}
N 740 -320 730 -320 {lab=VDD}
N 740 -220 730 -220 {lab=VDD}
N 730 -220 730 -440 {lab=VDD}
N 740 -60 730 -60 {lab=VSS}
N 740 40 730 40 {lab=VSS}
N 730 -60 730 160 {lab=VSS}
N 800 -110 800 -220 {lab=GB}
N 800 -220 780 -220 {lab=GB}
N 810 -150 810 -60 {lab=G}
N 810 -60 780 -60 {lab=G}
N 860 -320 860 40 {lab=Q}
N 780 -320 860 -320 {lab=Q}
N 780 40 860 40 {lab=Q}
N 1040 -250 1040 -440 {lab=VDD}
N 1040 -220 1050 -220 {lab=VDD}
N 1050 -220 1050 -440 {lab=VDD}
N 1040 -30 1040 160 {lab=VSS}
N 1040 -60 1050 -60 {lab=VSS}
N 1050 -60 1050 160 {lab=VSS}
N 1000 -220 1000 -60 {lab=X}
N 1040 -190 1040 -90 {lab=Q}
N 1040 -140 860 -140 {lab=Q}
N 1040 -140 1340 -140 {lab=Q}
N 1340 -140 1520 -140 {lab=Q}
N 1380 -250 1380 -440 {lab=VDD}
N 1380 -220 1390 -220 {lab=VDD}
N 1390 -220 1390 -440 {lab=VDD}
N 1380 -30 1380 160 {lab=VSS}
N 1380 -60 1390 -60 {lab=VSS}
N 1390 -60 1390 160 {lab=VSS}
N 1340 -220 1340 -60 {lab=Q}
N 1380 -190 1380 -90 {lab=QB}
N 1380 -100 1520 -100 {lab=QB}
C {devices/ipin.sym} 0 -320 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -150 0 0 {name=p2 lab=G}
C {devices/opin.sym} 1520 -140 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 1520 -100 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 0 -440 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 160 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -220 0 0 {name=MPG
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=MNG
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -320 0 0 {name=MPD0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -220 0 0 {name=MPD1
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -60 0 0 {name=MND1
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
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=MND0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -320 0 1 {name=MPF0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -220 0 1 {name=MPF1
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 1 {name=MNF1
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
C {sky130_fd_pr/nfet_01v8.sym} 760 40 0 1 {name=MNF0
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -220 0 0 {name=MPQ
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 0 {name=MNQ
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -220 0 0 {name=MPQB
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -60 0 0 {name=MNQB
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
