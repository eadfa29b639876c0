v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/clock_gen.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -200 30 0 0 {name=p_RE lab=RE}
C {devices/ipin.sym} -200 60 0 0 {name=p_WE lab=WE}
C {devices/opin.sym} -200 90 0 0 {name=p_PCH_B lab=PCH_B}
C {devices/opin.sym} -200 120 0 0 {name=p_LG lab=LG}
C {devices/opin.sym} -200 150 0 0 {name=p_READ lab=READ}
C {devices/opin.sym} -200 180 0 0 {name=p_RDEN lab=RDEN}
C {devices/opin.sym} -200 210 0 0 {name=p_WREN lab=WREN}
C {devices/opin.sym} -200 240 0 0 {name=p_WD lab=WD}
C {devices/ipin.sym} -200 270 0 0 {name=p_SE_IN lab=SE_IN}
C {devices/opin.sym} -200 300 0 0 {name=p_SE lab=SE}
C {devices/iopin.sym} -200 330 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 360 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPCB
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
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPCB_D lab=CLKB}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPCB_G lab=CLK}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPCB_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPCB_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNCB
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
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MNCB_D lab=CLKB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MNCB_G lab=CLK}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MNCB_S lab=VSS}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MNCB_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPWB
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPWB_D lab=WEB}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPWB_G lab=WE}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPWB_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPWB_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNWB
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
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MNWB_D lab=WEB}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MNWB_G lab=WE}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MNWB_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MNWB_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPK1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MPK1_D lab=K1}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MPK1_G lab=CLK}
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MPK1_S lab=VDD}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MPK1_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} -20 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MNK1
L=0.5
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
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MNK1_D lab=K1}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MNK1_G lab=CLK}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MNK1_S lab=VSS}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MNK1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MPK2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MPK2_D lab=K2}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MPK2_G lab=K1}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MPK2_S lab=VDD}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MPK2_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} 700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MNK2
L=0.5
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
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MNK2_D lab=K2}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MNK2_G lab=K1}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MNK2_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MNK2_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPK3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MPK3_D lab=K3}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MPK3_G lab=K2}
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MPK3_S lab=VDD}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MPK3_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} -20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNK3
L=0.5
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
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MNK3_D lab=K3}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MNK3_G lab=K2}
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MNK3_S lab=VSS}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MNK3_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MPK4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MPK4_D lab=K4}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MPK4_G lab=K3}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MPK4_S lab=VDD}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MPK4_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} 700 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNK4
L=0.5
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
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MNK4_D lab=K4}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MNK4_G lab=K3}
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MNK4_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MNK4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPK5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 690.0 0 1 {name=l_MPK5_D lab=K5}
C {devices/lab_pin.sym} -20.0 660.0 0 0 {name=l_MPK5_G lab=K4}
C {devices/lab_pin.sym} 20.0 630.0 0 1 {name=l_MPK5_S lab=VDD}
C {devices/lab_pin.sym} 20.0 660.0 0 1 {name=l_MPK5_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} -20 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MNK5
L=0.5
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
C {devices/lab_pin.sym} 380.0 630.0 0 1 {name=l_MNK5_D lab=K5}
C {devices/lab_pin.sym} 340.0 660.0 0 0 {name=l_MNK5_G lab=K4}
C {devices/lab_pin.sym} 380.0 690.0 0 1 {name=l_MNK5_S lab=VSS}
C {devices/lab_pin.sym} 380.0 660.0 0 1 {name=l_MNK5_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MPK6
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 690.0 0 1 {name=l_MPK6_D lab=K6}
C {devices/lab_pin.sym} 700.0 660.0 0 0 {name=l_MPK6_G lab=K5}
C {devices/lab_pin.sym} 740.0 630.0 0 1 {name=l_MPK6_S lab=VDD}
C {devices/lab_pin.sym} 740.0 660.0 0 1 {name=l_MPK6_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} 700 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MNK6
L=0.5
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
C {devices/lab_pin.sym} 1100.0 630.0 0 1 {name=l_MNK6_D lab=K6}
C {devices/lab_pin.sym} 1060.0 660.0 0 0 {name=l_MNK6_G lab=K5}
C {devices/lab_pin.sym} 1100.0 690.0 0 1 {name=l_MNK6_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 660.0 0 1 {name=l_MNK6_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 880 0 0 {name=MPO0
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
C {devices/lab_pin.sym} 20.0 910.0 0 1 {name=l_MPO0_D lab=PO0}
C {devices/lab_pin.sym} -20.0 880.0 0 0 {name=l_MPO0_G lab=CLK}
C {devices/lab_pin.sym} 20.0 850.0 0 1 {name=l_MPO0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 880.0 0 1 {name=l_MPO0_B lab=VDD}
T {PCH_B must rise with CLK} -20 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 880 0 0 {name=MPO1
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
C {devices/lab_pin.sym} 380.0 910.0 0 1 {name=l_MPO1_D lab=PCHN}
C {devices/lab_pin.sym} 340.0 880.0 0 0 {name=l_MPO1_G lab=K6}
C {devices/lab_pin.sym} 380.0 850.0 0 1 {name=l_MPO1_S lab=PO0}
C {devices/lab_pin.sym} 380.0 880.0 0 1 {name=l_MPO1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MNO0
L=0.15
W=6.0
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 850.0 0 1 {name=l_MNO0_D lab=PCHN}
C {devices/lab_pin.sym} 700.0 880.0 0 0 {name=l_MNO0_G lab=CLK}
C {devices/lab_pin.sym} 740.0 910.0 0 1 {name=l_MNO0_S lab=VSS}
C {devices/lab_pin.sym} 740.0 880.0 0 1 {name=l_MNO0_B lab=VSS}
T {wide: PCHN carries LG's edge at CLK rise} 700 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MNO1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 850.0 0 1 {name=l_MNO1_D lab=PCHN}
C {devices/lab_pin.sym} 1060.0 880.0 0 0 {name=l_MNO1_G lab=K6}
C {devices/lab_pin.sym} 1100.0 910.0 0 1 {name=l_MNO1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 880.0 0 1 {name=l_MNO1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1100 0 0 {name=MPLG
L=0.15
W=20.0
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 1130.0 0 1 {name=l_MPLG_D lab=LG}
C {devices/lab_pin.sym} -20.0 1100.0 0 0 {name=l_MPLG_G lab=PCHN}
C {devices/lab_pin.sym} 20.0 1070.0 0 1 {name=l_MPLG_S lab=VDD}
C {devices/lab_pin.sym} 20.0 1100.0 0 1 {name=l_MPLG_B lab=VDD}
T {hvt: off in standby; 22 latch gates and wire within 0.19 ns of CLK} -20 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=MNLG
L=0.15
W=5.0
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 1070.0 0 1 {name=l_MNLG_D lab=LG}
C {devices/lab_pin.sym} 340.0 1100.0 0 0 {name=l_MNLG_G lab=PCHN}
C {devices/lab_pin.sym} 380.0 1130.0 0 1 {name=l_MNLG_S lab=VSS}
C {devices/lab_pin.sym} 380.0 1100.0 0 1 {name=l_MNLG_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1100 0 0 {name=MPB1
L=0.15
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 1130.0 0 1 {name=l_MPB1_D lab=PCH1}
C {devices/lab_pin.sym} 700.0 1100.0 0 0 {name=l_MPB1_G lab=PCHN}
C {devices/lab_pin.sym} 740.0 1070.0 0 1 {name=l_MPB1_S lab=VDD}
C {devices/lab_pin.sym} 740.0 1100.0 0 1 {name=l_MPB1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=MNB1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 1070.0 0 1 {name=l_MNB1_D lab=PCH1}
C {devices/lab_pin.sym} 1060.0 1100.0 0 0 {name=l_MNB1_G lab=PCHN}
C {devices/lab_pin.sym} 1100.0 1130.0 0 1 {name=l_MNB1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 1100.0 0 1 {name=l_MNB1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1320 0 0 {name=MPB2
L=0.15
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 1350.0 0 1 {name=l_MPB2_D lab=PCH2}
C {devices/lab_pin.sym} -20.0 1320.0 0 0 {name=l_MPB2_G lab=PCH1}
C {devices/lab_pin.sym} 20.0 1290.0 0 1 {name=l_MPB2_S lab=VDD}
C {devices/lab_pin.sym} 20.0 1320.0 0 1 {name=l_MPB2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=MNB2
L=0.15
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 1290.0 0 1 {name=l_MNB2_D lab=PCH2}
C {devices/lab_pin.sym} 340.0 1320.0 0 0 {name=l_MNB2_G lab=PCH1}
C {devices/lab_pin.sym} 380.0 1350.0 0 1 {name=l_MNB2_S lab=VSS}
C {devices/lab_pin.sym} 380.0 1320.0 0 1 {name=l_MNB2_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1320 0 0 {name=MPB3
L=0.15
W=10.0
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 1350.0 0 1 {name=l_MPB3_D lab=PCH_B}
C {devices/lab_pin.sym} 700.0 1320.0 0 0 {name=l_MPB3_G lab=PCH2}
C {devices/lab_pin.sym} 740.0 1290.0 0 1 {name=l_MPB3_S lab=VDD}
C {devices/lab_pin.sym} 740.0 1320.0 0 1 {name=l_MPB3_B lab=VDD}
T {hvt: off in standby, since PCH_B is low} 700 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=MNB3
L=0.15
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 1290.0 0 1 {name=l_MNB3_D lab=PCH_B}
C {devices/lab_pin.sym} 1060.0 1320.0 0 0 {name=l_MNB3_G lab=PCH2}
C {devices/lab_pin.sym} 1100.0 1350.0 0 1 {name=l_MNB3_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 1320.0 0 1 {name=l_MNB3_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1540 0 0 {name=MPR0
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
C {devices/lab_pin.sym} 20.0 1570.0 0 1 {name=l_MPR0_D lab=READN}
C {devices/lab_pin.sym} -20.0 1540.0 0 0 {name=l_MPR0_G lab=CLK}
C {devices/lab_pin.sym} 20.0 1510.0 0 1 {name=l_MPR0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 1540.0 0 1 {name=l_MPR0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 1540 0 0 {name=MPR1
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
C {devices/lab_pin.sym} 380.0 1570.0 0 1 {name=l_MPR1_D lab=READN}
C {devices/lab_pin.sym} 340.0 1540.0 0 0 {name=l_MPR1_G lab=RE}
C {devices/lab_pin.sym} 380.0 1510.0 0 1 {name=l_MPR1_S lab=VDD}
C {devices/lab_pin.sym} 380.0 1540.0 0 1 {name=l_MPR1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1540 0 0 {name=MPR2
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
C {devices/lab_pin.sym} 740.0 1570.0 0 1 {name=l_MPR2_D lab=READN}
C {devices/lab_pin.sym} 700.0 1540.0 0 0 {name=l_MPR2_G lab=WEB}
C {devices/lab_pin.sym} 740.0 1510.0 0 1 {name=l_MPR2_S lab=VDD}
C {devices/lab_pin.sym} 740.0 1540.0 0 1 {name=l_MPR2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=MNR2
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 1510.0 0 1 {name=l_MNR2_D lab=READN}
C {devices/lab_pin.sym} 1060.0 1540.0 0 0 {name=l_MNR2_G lab=CLK}
C {devices/lab_pin.sym} 1100.0 1570.0 0 1 {name=l_MNR2_S lab=NR1}
C {devices/lab_pin.sym} 1100.0 1540.0 0 1 {name=l_MNR2_B lab=VSS}
T {CLK nearest the output, the late input} 1060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNR1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 1730.0 0 1 {name=l_MNR1_D lab=NR1}
C {devices/lab_pin.sym} -20.0 1760.0 0 0 {name=l_MNR1_G lab=RE}
C {devices/lab_pin.sym} 20.0 1790.0 0 1 {name=l_MNR1_S lab=NR2}
C {devices/lab_pin.sym} 20.0 1760.0 0 1 {name=l_MNR1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MNR0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 1730.0 0 1 {name=l_MNR0_D lab=NR2}
C {devices/lab_pin.sym} 340.0 1760.0 0 0 {name=l_MNR0_G lab=WEB}
C {devices/lab_pin.sym} 380.0 1790.0 0 1 {name=l_MNR0_S lab=VSS}
C {devices/lab_pin.sym} 380.0 1760.0 0 1 {name=l_MNR0_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1760 0 0 {name=MPRD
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
C {devices/lab_pin.sym} 740.0 1790.0 0 1 {name=l_MPRD_D lab=READ}
C {devices/lab_pin.sym} 700.0 1760.0 0 0 {name=l_MPRD_G lab=READN}
C {devices/lab_pin.sym} 740.0 1730.0 0 1 {name=l_MPRD_S lab=VDD}
C {devices/lab_pin.sym} 740.0 1760.0 0 1 {name=l_MPRD_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1760 0 0 {name=MNRD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 1730.0 0 1 {name=l_MNRD_D lab=READ}
C {devices/lab_pin.sym} 1060.0 1760.0 0 0 {name=l_MNRD_G lab=READN}
C {devices/lab_pin.sym} 1100.0 1790.0 0 1 {name=l_MNRD_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 1760.0 0 1 {name=l_MNRD_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1980 0 0 {name=MPL0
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
C {devices/lab_pin.sym} 20.0 2010.0 0 1 {name=l_MPL0_D lab=LM}
C {devices/lab_pin.sym} -20.0 1980.0 0 0 {name=l_MPL0_G lab=CLKB}
C {devices/lab_pin.sym} 20.0 1950.0 0 1 {name=l_MPL0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 1980.0 0 1 {name=l_MPL0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 1980 0 0 {name=MPL1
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
C {devices/lab_pin.sym} 380.0 2010.0 0 1 {name=l_MPL1_D lab=LATCHED}
C {devices/lab_pin.sym} 340.0 1980.0 0 0 {name=l_MPL1_G lab=LATCHEDB}
C {devices/lab_pin.sym} 380.0 1950.0 0 1 {name=l_MPL1_S lab=LM}
C {devices/lab_pin.sym} 380.0 1980.0 0 1 {name=l_MPL1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1980 0 0 {name=MNL0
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
C {devices/lab_pin.sym} 740.0 1950.0 0 1 {name=l_MNL0_D lab=LATCHED}
C {devices/lab_pin.sym} 700.0 1980.0 0 0 {name=l_MNL0_G lab=CLKB}
C {devices/lab_pin.sym} 740.0 2010.0 0 1 {name=l_MNL0_S lab=VSS}
C {devices/lab_pin.sym} 740.0 1980.0 0 1 {name=l_MNL0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=MNL1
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
C {devices/lab_pin.sym} 1100.0 1950.0 0 1 {name=l_MNL1_D lab=LATCHED}
C {devices/lab_pin.sym} 1060.0 1980.0 0 0 {name=l_MNL1_G lab=LATCHEDB}
C {devices/lab_pin.sym} 1100.0 2010.0 0 1 {name=l_MNL1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 1980.0 0 1 {name=l_MNL1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2200 0 0 {name=MPL2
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
C {devices/lab_pin.sym} 20.0 2230.0 0 1 {name=l_MPL2_D lab=LN}
C {devices/lab_pin.sym} -20.0 2200.0 0 0 {name=l_MPL2_G lab=SE_IN}
C {devices/lab_pin.sym} 20.0 2170.0 0 1 {name=l_MPL2_S lab=VDD}
C {devices/lab_pin.sym} 20.0 2200.0 0 1 {name=l_MPL2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 2200 0 0 {name=MPL3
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
C {devices/lab_pin.sym} 380.0 2230.0 0 1 {name=l_MPL3_D lab=LATCHEDB}
C {devices/lab_pin.sym} 340.0 2200.0 0 0 {name=l_MPL3_G lab=LATCHED}
C {devices/lab_pin.sym} 380.0 2170.0 0 1 {name=l_MPL3_S lab=LN}
C {devices/lab_pin.sym} 380.0 2200.0 0 1 {name=l_MPL3_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MNL2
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
C {devices/lab_pin.sym} 740.0 2170.0 0 1 {name=l_MNL2_D lab=LATCHEDB}
C {devices/lab_pin.sym} 700.0 2200.0 0 0 {name=l_MNL2_G lab=SE_IN}
C {devices/lab_pin.sym} 740.0 2230.0 0 1 {name=l_MNL2_S lab=VSS}
C {devices/lab_pin.sym} 740.0 2200.0 0 1 {name=l_MNL2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=MNL3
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
C {devices/lab_pin.sym} 1100.0 2170.0 0 1 {name=l_MNL3_D lab=LATCHEDB}
C {devices/lab_pin.sym} 1060.0 2200.0 0 0 {name=l_MNL3_G lab=LATCHED}
C {devices/lab_pin.sym} 1100.0 2230.0 0 1 {name=l_MNL3_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 2200.0 0 1 {name=l_MNL3_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MPE0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 2450.0 0 1 {name=l_MPE0_D lab=RDENN}
C {devices/lab_pin.sym} -20.0 2420.0 0 0 {name=l_MPE0_G lab=READ}
C {devices/lab_pin.sym} 20.0 2390.0 0 1 {name=l_MPE0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 2420.0 0 1 {name=l_MPE0_B lab=VDD}
T {standard Vt: high in standby, so it never leaks} -20 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2420 0 0 {name=MPE1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 2450.0 0 1 {name=l_MPE1_D lab=RDENN}
C {devices/lab_pin.sym} 340.0 2420.0 0 0 {name=l_MPE1_G lab=LATCHEDB}
C {devices/lab_pin.sym} 380.0 2390.0 0 1 {name=l_MPE1_S lab=VDD}
C {devices/lab_pin.sym} 380.0 2420.0 0 1 {name=l_MPE1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 2420 0 0 {name=MNE0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 2390.0 0 1 {name=l_MNE0_D lab=RDENN}
C {devices/lab_pin.sym} 700.0 2420.0 0 0 {name=l_MNE0_G lab=READ}
C {devices/lab_pin.sym} 740.0 2450.0 0 1 {name=l_MNE0_S lab=NE}
C {devices/lab_pin.sym} 740.0 2420.0 0 1 {name=l_MNE0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2420 0 0 {name=MNE1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 2390.0 0 1 {name=l_MNE1_D lab=NE}
C {devices/lab_pin.sym} 1060.0 2420.0 0 0 {name=l_MNE1_G lab=LATCHEDB}
C {devices/lab_pin.sym} 1100.0 2450.0 0 1 {name=l_MNE1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 2420.0 0 1 {name=l_MNE1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2640 0 0 {name=MPEO
L=0.15
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 2670.0 0 1 {name=l_MPEO_D lab=RDEN}
C {devices/lab_pin.sym} -20.0 2640.0 0 0 {name=l_MPEO_G lab=RDENN}
C {devices/lab_pin.sym} 20.0 2610.0 0 1 {name=l_MPEO_S lab=VDD}
C {devices/lab_pin.sym} 20.0 2640.0 0 1 {name=l_MPEO_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2640 0 0 {name=MNEO
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 2610.0 0 1 {name=l_MNEO_D lab=RDEN}
C {devices/lab_pin.sym} 340.0 2640.0 0 0 {name=l_MNEO_G lab=RDENN}
C {devices/lab_pin.sym} 380.0 2670.0 0 1 {name=l_MNEO_S lab=VSS}
C {devices/lab_pin.sym} 380.0 2640.0 0 1 {name=l_MNEO_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 2640 0 0 {name=MPW0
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
C {devices/lab_pin.sym} 740.0 2670.0 0 1 {name=l_MPW0_D lab=WRENN}
C {devices/lab_pin.sym} 700.0 2640.0 0 0 {name=l_MPW0_G lab=CLK}
C {devices/lab_pin.sym} 740.0 2610.0 0 1 {name=l_MPW0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 2640.0 0 1 {name=l_MPW0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 2640 0 0 {name=MPW1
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
C {devices/lab_pin.sym} 1100.0 2670.0 0 1 {name=l_MPW1_D lab=WRENN}
C {devices/lab_pin.sym} 1060.0 2640.0 0 0 {name=l_MPW1_G lab=WE}
C {devices/lab_pin.sym} 1100.0 2610.0 0 1 {name=l_MPW1_S lab=VDD}
C {devices/lab_pin.sym} 1100.0 2640.0 0 1 {name=l_MPW1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MNW0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 2830.0 0 1 {name=l_MNW0_D lab=WRENN}
C {devices/lab_pin.sym} -20.0 2860.0 0 0 {name=l_MNW0_G lab=CLK}
C {devices/lab_pin.sym} 20.0 2890.0 0 1 {name=l_MNW0_S lab=NW}
C {devices/lab_pin.sym} 20.0 2860.0 0 1 {name=l_MNW0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 2860 0 0 {name=MNW1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 2830.0 0 1 {name=l_MNW1_D lab=NW}
C {devices/lab_pin.sym} 340.0 2860.0 0 0 {name=l_MNW1_G lab=WE}
C {devices/lab_pin.sym} 380.0 2890.0 0 1 {name=l_MNW1_S lab=VSS}
C {devices/lab_pin.sym} 380.0 2860.0 0 1 {name=l_MNW1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 2860 0 0 {name=MPWO
L=0.15
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 2890.0 0 1 {name=l_MPWO_D lab=WREN}
C {devices/lab_pin.sym} 700.0 2860.0 0 0 {name=l_MPWO_G lab=WRENN}
C {devices/lab_pin.sym} 740.0 2830.0 0 1 {name=l_MPWO_S lab=VDD}
C {devices/lab_pin.sym} 740.0 2860.0 0 1 {name=l_MPWO_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2860 0 0 {name=MNWO
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 2830.0 0 1 {name=l_MNWO_D lab=WREN}
C {devices/lab_pin.sym} 1060.0 2860.0 0 0 {name=l_MNWO_G lab=WRENN}
C {devices/lab_pin.sym} 1100.0 2890.0 0 1 {name=l_MNWO_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 2860.0 0 1 {name=l_MNWO_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3080 0 0 {name=MPD0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 3110.0 0 1 {name=l_MPD0_D lab=WDN}
C {devices/lab_pin.sym} -20.0 3080.0 0 0 {name=l_MPD0_G lab=CLK}
C {devices/lab_pin.sym} 20.0 3050.0 0 1 {name=l_MPD0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 3080.0 0 1 {name=l_MPD0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 3080 0 0 {name=MPD1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 3110.0 0 1 {name=l_MPD1_D lab=WDN}
C {devices/lab_pin.sym} 340.0 3080.0 0 0 {name=l_MPD1_G lab=WE}
C {devices/lab_pin.sym} 380.0 3050.0 0 1 {name=l_MPD1_S lab=VDD}
C {devices/lab_pin.sym} 380.0 3080.0 0 1 {name=l_MPD1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 3080 0 0 {name=MND0
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 3050.0 0 1 {name=l_MND0_D lab=WDN}
C {devices/lab_pin.sym} 700.0 3080.0 0 0 {name=l_MND0_G lab=CLK}
C {devices/lab_pin.sym} 740.0 3110.0 0 1 {name=l_MND0_S lab=ND}
C {devices/lab_pin.sym} 740.0 3080.0 0 1 {name=l_MND0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3080 0 0 {name=MND1
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 3050.0 0 1 {name=l_MND1_D lab=ND}
C {devices/lab_pin.sym} 1060.0 3080.0 0 0 {name=l_MND1_G lab=WE}
C {devices/lab_pin.sym} 1100.0 3110.0 0 1 {name=l_MND1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 3080.0 0 1 {name=l_MND1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3300 0 0 {name=MPDO
L=0.15
W=5.0
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 3330.0 0 1 {name=l_MPDO_D lab=WD}
C {devices/lab_pin.sym} -20.0 3300.0 0 0 {name=l_MPDO_G lab=WDN}
C {devices/lab_pin.sym} 20.0 3270.0 0 1 {name=l_MPDO_S lab=VDD}
C {devices/lab_pin.sym} 20.0 3300.0 0 1 {name=l_MPDO_B lab=VDD}
T {hvt: off in standby} -20 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3300 0 0 {name=MNDO
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 3270.0 0 1 {name=l_MNDO_D lab=WD}
C {devices/lab_pin.sym} 340.0 3300.0 0 0 {name=l_MNDO_G lab=WDN}
C {devices/lab_pin.sym} 380.0 3330.0 0 1 {name=l_MNDO_S lab=VSS}
C {devices/lab_pin.sym} 380.0 3300.0 0 1 {name=l_MNDO_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 3300 0 0 {name=MPS1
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
C {devices/lab_pin.sym} 740.0 3330.0 0 1 {name=l_MPS1_D lab=SEB}
C {devices/lab_pin.sym} 700.0 3300.0 0 0 {name=l_MPS1_G lab=SE_IN}
C {devices/lab_pin.sym} 740.0 3270.0 0 1 {name=l_MPS1_S lab=VDD}
C {devices/lab_pin.sym} 740.0 3300.0 0 1 {name=l_MPS1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3300 0 0 {name=MNS1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 3270.0 0 1 {name=l_MNS1_D lab=SEB}
C {devices/lab_pin.sym} 1060.0 3300.0 0 0 {name=l_MNS1_G lab=SE_IN}
C {devices/lab_pin.sym} 1100.0 3330.0 0 1 {name=l_MNS1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 3300.0 0 1 {name=l_MNS1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3520 0 0 {name=MPS2
L=0.15
W=5.0
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 3550.0 0 1 {name=l_MPS2_D lab=SE}
C {devices/lab_pin.sym} -20.0 3520.0 0 0 {name=l_MPS2_G lab=SEB}
C {devices/lab_pin.sym} 20.0 3490.0 0 1 {name=l_MPS2_S lab=VDD}
C {devices/lab_pin.sym} 20.0 3520.0 0 1 {name=l_MPS2_B lab=VDD}
T {hvt: off in standby} -20 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3520 0 0 {name=MNS2
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 3490.0 0 1 {name=l_MNS2_D lab=SE}
C {devices/lab_pin.sym} 340.0 3520.0 0 0 {name=l_MNS2_G lab=SEB}
C {devices/lab_pin.sym} 380.0 3550.0 0 1 {name=l_MNS2_S lab=VSS}
C {devices/lab_pin.sym} 380.0 3520.0 0 1 {name=l_MNS2_B lab=VSS}
