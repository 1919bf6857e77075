v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_switch} -600 -760 0 0 0.5 0.5 {}
C {ipin.sym} -580 -660 0 0 {name=p1 lab=D}
C {ipin.sym} -580 -630 0 0 {name=p2 lab=BIASEN}
C {iopin.sym} -580 -600 0 0 {name=p3 lab=VSSL}
C {iopin.sym} -580 -570 0 0 {name=p4 lab=VSSR}
C {iopin.sym} -580 -540 0 0 {name=p5 lab=VBP}
C {iopin.sym} -580 -510 0 0 {name=p6 lab=VBN}
C {iopin.sym} -580 -480 0 0 {name=p7 lab=VDD}
C {iopin.sym} -580 -450 0 0 {name=p8 lab=VSS}
T {rail select} -600 -380 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -500 -300 0 0 {name=xdinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -300 0 0 {name=l1 lab=D}
C {lab_pin.sym} -460 -300 0 1 {name=l2 lab=DB}
C {sky130_stdcells/inv_1.sym} -500 -220 0 0 {name=xeninv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -220 0 0 {name=l3 lab=BIASEN}
C {lab_pin.sym} -460 -220 0 1 {name=l4 lab=GROUND}
C {sky130_stdcells/and2_1.sym} -500 -120 0 0 {name=xone VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -140 0 0 {name=l5 lab=BIASEN}
C {lab_pin.sym} -560 -100 0 0 {name=l6 lab=D}
C {lab_pin.sym} -440 -120 0 1 {name=l7 lab=ONE}
C {sky130_stdcells/and2_1.sym} -500 0 0 0 {name=xzero VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -20 0 0 {name=l8 lab=BIASEN}
C {lab_pin.sym} -560 20 0 0 {name=l9 lab=DB}
C {lab_pin.sym} -440 0 0 1 {name=l10 lab=ZERO}
T {VSSL switches} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MLG W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=VSSL}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=GROUND}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=VSS}
T {holds the rail for hold and read; 2 um keeps a write's rail bump near 30 mV} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MLP W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l15 lab=VSSL}
C {lab_pin.sym} -20 -150 0 0 {name=l16 lab=ONE}
C {lab_pin.sym} 20 -120 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 20 -150 0 1 {name=l18 lab=VSS}
T {writing 1: VSSL raised to VBP} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MLN W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=VSSL}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=ZERO}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=VSS}
T {writing 0: VSSL to VBN, sinks the receiver's regeneration charge} 60 -20 0 0 0.2 0.2 {}
T {VSSR switches, mirror of VSSL} 600 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MRG W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l23 lab=VSSR}
C {lab_pin.sym} 580 -300 0 0 {name=l24 lab=GROUND}
C {lab_pin.sym} 620 -270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l26 lab=VSS}
T {as MLG} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MRN W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l27 lab=VSSR}
C {lab_pin.sym} 580 -150 0 0 {name=l28 lab=ONE}
C {lab_pin.sym} 620 -120 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 620 -150 0 1 {name=l30 lab=VSS}
T {writing 1: VSSR to VBN} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MRP W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=VSSR}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=ZERO}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=VSS}
T {writing 0: VSSR raised to VBP} 660 -20 0 0 0.2 0.2 {}
