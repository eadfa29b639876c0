v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/row_driver.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_PA lab=PA}
C {devices/ipin.sym} -200 30 0 0 {name=p_PB lab=PB}
C {devices/ipin.sym} -200 60 0 0 {name=p_RDEN lab=RDEN}
C {devices/ipin.sym} -200 90 0 0 {name=p_WREN lab=WREN}
C {devices/opin.sym} -200 120 0 0 {name=p_RD lab=RD}
C {devices/opin.sym} -200 150 0 0 {name=p_WR lab=WR}
C {devices/iopin.sym} -200 180 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 210 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRPA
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
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MRPA_D lab=RDN}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MRPA_G lab=PA}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MRPA_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MRPA_B lab=VDD}
T {standard Vt: the output is high in standby, so no NAND PMOS leaks} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MRPB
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
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MRPB_D lab=RDN}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MRPB_G lab=PB}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MRPB_S lab=VDD}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MRPB_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MRPE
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
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MRPE_D lab=RDN}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MRPE_G lab=RDEN}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MRPE_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MRPE_B lab=VDD}
T {ends RD soon after SE} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MRNE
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
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MRNE_D lab=RDN}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MRNE_G lab=RDEN}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MRNE_S lab=RN1}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MRNE_B lab=VSS}
T {RDEN nearest the output, the late input} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MRNA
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
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MRNA_D lab=RN1}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MRNA_G lab=PA}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MRNA_S lab=RN2}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MRNA_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MRNB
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
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MRNB_D lab=RN2}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MRNB_G lab=PB}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MRNB_S lab=VSS}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MRNB_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 220 0 0 {name=MRP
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
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MRP_D lab=RD}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MRP_G lab=RDN}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MRP_S lab=VDD}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MRP_B lab=VDD}
T {hvt: off in standby; 16 feet and wire in 0.4 ns} 700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MRN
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
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MRN_D lab=RD}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MRN_G lab=RDN}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MRN_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MRN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MWPA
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
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MWPA_D lab=WRN}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MWPA_G lab=PA}
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MWPA_S lab=VDD}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MWPA_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MWPB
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
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MWPB_D lab=WRN}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MWPB_G lab=PB}
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MWPB_S lab=VDD}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MWPB_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MWPE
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
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MWPE_D lab=WRN}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MWPE_G lab=WREN}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MWPE_S lab=VDD}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MWPE_B lab=VDD}
T {ends WR ahead of PCH_B} 700 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MWNE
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
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MWNE_D lab=WRN}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MWNE_G lab=WREN}
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MWNE_S lab=WN1}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MWNE_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MWNA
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
C {devices/lab_pin.sym} 20.0 630.0 0 1 {name=l_MWNA_D lab=WN1}
C {devices/lab_pin.sym} -20.0 660.0 0 0 {name=l_MWNA_G lab=PA}
C {devices/lab_pin.sym} 20.0 690.0 0 1 {name=l_MWNA_S lab=WN2}
C {devices/lab_pin.sym} 20.0 660.0 0 1 {name=l_MWNA_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MWNB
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
C {devices/lab_pin.sym} 380.0 630.0 0 1 {name=l_MWNB_D lab=WN2}
C {devices/lab_pin.sym} 340.0 660.0 0 0 {name=l_MWNB_G lab=PB}
C {devices/lab_pin.sym} 380.0 690.0 0 1 {name=l_MWNB_S lab=VSS}
C {devices/lab_pin.sym} 380.0 660.0 0 1 {name=l_MWNB_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 660 0 0 {name=MWP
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
C {devices/lab_pin.sym} 740.0 690.0 0 1 {name=l_MWP_D lab=WR}
C {devices/lab_pin.sym} 700.0 660.0 0 0 {name=l_MWP_G lab=WRN}
C {devices/lab_pin.sym} 740.0 630.0 0 1 {name=l_MWP_S lab=VDD}
C {devices/lab_pin.sym} 740.0 660.0 0 1 {name=l_MWP_B lab=VDD}
T {hvt: off in standby; 32 access gates and wire} 700 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MWN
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
C {devices/lab_pin.sym} 1100.0 630.0 0 1 {name=l_MWN_D lab=WR}
C {devices/lab_pin.sym} 1060.0 660.0 0 0 {name=l_MWN_G lab=WRN}
C {devices/lab_pin.sym} 1100.0 690.0 0 1 {name=l_MWN_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 660.0 0 1 {name=l_MWN_B lab=VSS}
T {pulls WR down ahead of PCH_B} 1060 710 0 0 0.2 0.2 {}
