v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/dout_latch.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_EN lab=EN}
C {devices/ipin.sym} -200 30 0 0 {name=p_DB lab=DB}
C {devices/ipin.sym} -200 60 0 0 {name=p_DBB lab=DBB}
C {devices/opin.sym} -200 90 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} -200 120 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 150 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPEN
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
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPEN_D lab=ENB}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPEN_G lab=EN}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPEN_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPEN_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNEN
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
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MNEN_D lab=ENB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MNEN_G lab=EN}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MNEN_S lab=VSS}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MNEN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPSH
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
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPSH_D lab=SH}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPSH_G lab=ENB}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPSH_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPSH_B lab=VDD}
T {header cuts the lvt leakage while EN is low} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MPS
L=0.35
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MPS_D lab=SET}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MPS_G lab=DBB}
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MPS_S lab=SH}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MPS_B lab=VDD}
T {lvt against a long pull-down lifts the threshold above the AND's} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNS
L=1.0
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
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MNS_D lab=SET}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MNS_G lab=DBB}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MNS_S lab=VSS}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MNS_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MNSC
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
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MNSC_D lab=SET}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MNSC_G lab=ENB}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MNSC_S lab=VSS}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MNSC_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 220 0 0 {name=MPRH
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
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MPRH_D lab=RH}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MPRH_G lab=ENB}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MPRH_S lab=VDD}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MPRH_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 220 0 0 {name=MPR
L=0.35
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MPR_D lab=RESET}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MPR_G lab=DB}
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MPR_S lab=RH}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MPR_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNR
L=1.0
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
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MNR_D lab=RESET}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MNR_G lab=DB}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MNR_S lab=VSS}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MNR_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNRC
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
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MNRC_D lab=RESET}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MNRC_G lab=ENB}
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MNRC_S lab=VSS}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MNRC_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 440 0 0 {name=MPL0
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
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MPL0_D lab=PL0}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MPL0_G lab=RESET}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MPL0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MPL0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 440 0 0 {name=MPL1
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
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MPL1_D lab=LQ}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MPL1_G lab=LQB}
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MPL1_S lab=PL0}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MPL1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNL0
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
C {devices/lab_pin.sym} 20.0 630.0 0 1 {name=l_MNL0_D lab=LQ}
C {devices/lab_pin.sym} -20.0 660.0 0 0 {name=l_MNL0_G lab=RESET}
C {devices/lab_pin.sym} 20.0 690.0 0 1 {name=l_MNL0_S lab=VSS}
C {devices/lab_pin.sym} 20.0 660.0 0 1 {name=l_MNL0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MNL1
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
C {devices/lab_pin.sym} 380.0 630.0 0 1 {name=l_MNL1_D lab=LQ}
C {devices/lab_pin.sym} 340.0 660.0 0 0 {name=l_MNL1_G lab=LQB}
C {devices/lab_pin.sym} 380.0 690.0 0 1 {name=l_MNL1_S lab=VSS}
C {devices/lab_pin.sym} 380.0 660.0 0 1 {name=l_MNL1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 660 0 0 {name=MPL2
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
C {devices/lab_pin.sym} 740.0 690.0 0 1 {name=l_MPL2_D lab=PL1}
C {devices/lab_pin.sym} 700.0 660.0 0 0 {name=l_MPL2_G lab=SET}
C {devices/lab_pin.sym} 740.0 630.0 0 1 {name=l_MPL2_S lab=VDD}
C {devices/lab_pin.sym} 740.0 660.0 0 1 {name=l_MPL2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 660 0 0 {name=MPL3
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
C {devices/lab_pin.sym} 1100.0 690.0 0 1 {name=l_MPL3_D lab=LQB}
C {devices/lab_pin.sym} 1060.0 660.0 0 0 {name=l_MPL3_G lab=LQ}
C {devices/lab_pin.sym} 1100.0 630.0 0 1 {name=l_MPL3_S lab=PL1}
C {devices/lab_pin.sym} 1100.0 660.0 0 1 {name=l_MPL3_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNL2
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
C {devices/lab_pin.sym} 20.0 850.0 0 1 {name=l_MNL2_D lab=LQB}
C {devices/lab_pin.sym} -20.0 880.0 0 0 {name=l_MNL2_G lab=SET}
C {devices/lab_pin.sym} 20.0 910.0 0 1 {name=l_MNL2_S lab=VSS}
C {devices/lab_pin.sym} 20.0 880.0 0 1 {name=l_MNL2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MNL3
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
C {devices/lab_pin.sym} 380.0 850.0 0 1 {name=l_MNL3_D lab=LQB}
C {devices/lab_pin.sym} 340.0 880.0 0 0 {name=l_MNL3_G lab=LQ}
C {devices/lab_pin.sym} 380.0 910.0 0 1 {name=l_MNL3_S lab=VSS}
C {devices/lab_pin.sym} 380.0 880.0 0 1 {name=l_MNL3_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 880 0 0 {name=MPQ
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 910.0 0 1 {name=l_MPQ_D lab=Q}
C {devices/lab_pin.sym} 700.0 880.0 0 0 {name=l_MPQ_G lab=LQB}
C {devices/lab_pin.sym} 740.0 850.0 0 1 {name=l_MPQ_S lab=VDD}
C {devices/lab_pin.sym} 740.0 880.0 0 1 {name=l_MPQ_B lab=VDD}
T {drives the flop and 10 fF of wire} 700 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MNQ
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 850.0 0 1 {name=l_MNQ_D lab=Q}
C {devices/lab_pin.sym} 1060.0 880.0 0 0 {name=l_MNQ_G lab=LQB}
C {devices/lab_pin.sym} 1100.0 910.0 0 1 {name=l_MNQ_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 880.0 0 1 {name=l_MNQ_B lab=VSS}
