v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/predecoder.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_A0 lab=A0}
C {devices/ipin.sym} -200 30 0 0 {name=p_A1 lab=A1}
C {devices/opin.sym} -200 60 0 0 {name=p_P0 lab=P0}
C {devices/opin.sym} -200 90 0 0 {name=p_P1 lab=P1}
C {devices/opin.sym} -200 120 0 0 {name=p_P2 lab=P2}
C {devices/opin.sym} -200 150 0 0 {name=p_P3 lab=P3}
C {devices/iopin.sym} -200 180 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 210 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPI0
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPI0_D lab=A0B}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPI0_G lab=A0}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPI0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPI0_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNI0
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MNI0_D lab=A0B}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MNI0_G lab=A0}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MNI0_S lab=VSS}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MNI0_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPI1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPI1_D lab=A1B}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPI1_G lab=A1}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPI1_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPI1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNI1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MNI1_D lab=A1B}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MNI1_G lab=A1}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MNI1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MNI1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 220 0 0 {name=MP0A
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MP0A_D lab=P0M}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MP0A_G lab=A0}
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MP0A_S lab=VDD}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MP0A_B lab=VDD}
T {series pair, hvt for ff leakage} -20 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 220 0 0 {name=MP0B
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MP0B_D lab=P0}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MP0B_G lab=A1}
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MP0B_S lab=P0M}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MP0B_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MN0A
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MN0A_D lab=P0}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MN0A_G lab=A0}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MN0A_S lab=VSS}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MN0A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MN0B
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MN0B_D lab=P0}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MN0B_G lab=A1}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MN0B_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MN0B_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 440 0 0 {name=MP1A
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MP1A_D lab=P1M}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MP1A_G lab=A0B}
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MP1A_S lab=VDD}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MP1A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 440 0 0 {name=MP1B
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MP1B_D lab=P1}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MP1B_G lab=A1}
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MP1B_S lab=P1M}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MP1B_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MN1A
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MN1A_D lab=P1}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MN1A_G lab=A0B}
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MN1A_S lab=VSS}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MN1A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MN1B
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MN1B_D lab=P1}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MN1B_G lab=A1}
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MN1B_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MN1B_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 660 0 0 {name=MP2A
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 690.0 0 1 {name=l_MP2A_D lab=P2M}
C {devices/lab_pin.sym} -20.0 660.0 0 0 {name=l_MP2A_G lab=A0}
C {devices/lab_pin.sym} 20.0 630.0 0 1 {name=l_MP2A_S lab=VDD}
C {devices/lab_pin.sym} 20.0 660.0 0 1 {name=l_MP2A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 660 0 0 {name=MP2B
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 690.0 0 1 {name=l_MP2B_D lab=P2}
C {devices/lab_pin.sym} 340.0 660.0 0 0 {name=l_MP2B_G lab=A1B}
C {devices/lab_pin.sym} 380.0 630.0 0 1 {name=l_MP2B_S lab=P2M}
C {devices/lab_pin.sym} 380.0 660.0 0 1 {name=l_MP2B_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MN2A
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 630.0 0 1 {name=l_MN2A_D lab=P2}
C {devices/lab_pin.sym} 700.0 660.0 0 0 {name=l_MN2A_G lab=A0}
C {devices/lab_pin.sym} 740.0 690.0 0 1 {name=l_MN2A_S lab=VSS}
C {devices/lab_pin.sym} 740.0 660.0 0 1 {name=l_MN2A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MN2B
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 630.0 0 1 {name=l_MN2B_D lab=P2}
C {devices/lab_pin.sym} 1060.0 660.0 0 0 {name=l_MN2B_G lab=A1B}
C {devices/lab_pin.sym} 1100.0 690.0 0 1 {name=l_MN2B_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 660.0 0 1 {name=l_MN2B_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 880 0 0 {name=MP3A
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 910.0 0 1 {name=l_MP3A_D lab=P3M}
C {devices/lab_pin.sym} -20.0 880.0 0 0 {name=l_MP3A_G lab=A0B}
C {devices/lab_pin.sym} 20.0 850.0 0 1 {name=l_MP3A_S lab=VDD}
C {devices/lab_pin.sym} 20.0 880.0 0 1 {name=l_MP3A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 880 0 0 {name=MP3B
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 910.0 0 1 {name=l_MP3B_D lab=P3}
C {devices/lab_pin.sym} 340.0 880.0 0 0 {name=l_MP3B_G lab=A1B}
C {devices/lab_pin.sym} 380.0 850.0 0 1 {name=l_MP3B_S lab=P3M}
C {devices/lab_pin.sym} 380.0 880.0 0 1 {name=l_MP3B_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MN3A
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 850.0 0 1 {name=l_MN3A_D lab=P3}
C {devices/lab_pin.sym} 700.0 880.0 0 0 {name=l_MN3A_G lab=A0B}
C {devices/lab_pin.sym} 740.0 910.0 0 1 {name=l_MN3A_S lab=VSS}
C {devices/lab_pin.sym} 740.0 880.0 0 1 {name=l_MN3A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MN3B
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 850.0 0 1 {name=l_MN3B_D lab=P3}
C {devices/lab_pin.sym} 1060.0 880.0 0 0 {name=l_MN3B_G lab=A1B}
C {devices/lab_pin.sym} 1100.0 910.0 0 1 {name=l_MN3B_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 880.0 0 1 {name=l_MN3B_B lab=VSS}
