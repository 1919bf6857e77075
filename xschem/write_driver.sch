v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver} -600 -760 0 0 0.5 0.5 {}
C {ipin.sym} -580 -660 0 0 {name=p1 lab=D}
C {ipin.sym} -580 -630 0 0 {name=p2 lab=DRVEN}
C {ipin.sym} -580 -600 0 0 {name=p3 lab=FULL}
C {ipin.sym} -580 -570 0 0 {name=p4 lab=RZ}
C {ipin.sym} -580 -540 0 0 {name=p5 lab=VG}
C {iopin.sym} -580 -510 0 0 {name=p6 lab=GWBL}
C {iopin.sym} -580 -480 0 0 {name=p7 lab=GWBLB}
C {iopin.sym} -580 -450 0 0 {name=p8 lab=VDD}
C {iopin.sym} -580 -420 0 0 {name=p9 lab=VSS}
T {select logic} -600 -360 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -500 -300 0 0 {name=xdinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -300 0 0 {name=l1 lab=D}
C {lab_pin.sym} -460 -300 0 1 {name=l2 lab=DB}
C {sky130_stdcells/and2_1.sym} -500 -200 0 0 {name=xselh VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -220 0 0 {name=l3 lab=DRVEN}
C {lab_pin.sym} -560 -180 0 0 {name=l4 lab=D}
C {lab_pin.sym} -440 -200 0 1 {name=l5 lab=SELH}
C {sky130_stdcells/and2_1.sym} -500 -100 0 0 {name=xselhb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -120 0 0 {name=l6 lab=DRVEN}
C {lab_pin.sym} -560 -80 0 0 {name=l7 lab=DB}
C {lab_pin.sym} -440 -100 0 1 {name=l8 lab=SELHB}
C {sky130_stdcells/nand3_1.sym} -500 20 0 0 {name=xfullh VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -20 0 0 {name=l9 lab=DRVEN}
C {lab_pin.sym} -560 20 0 0 {name=l10 lab=D}
C {lab_pin.sym} -560 60 0 0 {name=l11 lab=FULL}
C {lab_pin.sym} -440 20 0 1 {name=l12 lab=PUBH}
C {sky130_stdcells/nand3_1.sym} -500 160 0 0 {name=xfullhb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 120 0 0 {name=l13 lab=DRVEN}
C {lab_pin.sym} -560 160 0 0 {name=l14 lab=DB}
C {lab_pin.sym} -560 200 0 0 {name=l15 lab=FULL}
C {lab_pin.sym} -440 160 0 1 {name=l16 lab=PUBHB}
C {sky130_stdcells/or2_1.sym} -500 280 0 0 {name=xpdh VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 260 0 0 {name=l17 lab=SELHB}
C {lab_pin.sym} -560 300 0 0 {name=l18 lab=RZ}
C {lab_pin.sym} -440 280 0 1 {name=l19 lab=PDH}
C {sky130_stdcells/or2_1.sym} -500 380 0 0 {name=xpdhb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 360 0 0 {name=l20 lab=SELH}
C {lab_pin.sym} -560 400 0 0 {name=l21 lab=RZ}
C {lab_pin.sym} -440 380 0 1 {name=l22 lab=PDHB}
T {GWBL side} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=MFH W=4 L=0.15 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l24 lab=VG}
C {lab_pin.sym} 20 -250 0 1 {name=l25 lab=XH}
C {lab_pin.sym} 20 -280 0 1 {name=l26 lab=VSS}
T {follower, same device as the replica in swing_reference; LVT keeps VG under 1.15 V at ss} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MSH W=4 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l27 lab=XH}
C {lab_pin.sym} -20 -160 0 0 {name=l28 lab=SELH}
C {lab_pin.sym} 20 -130 0 1 {name=l29 lab=GWBL}
C {lab_pin.sym} 20 -160 0 1 {name=l30 lab=VSS}
T {data switch as wide as the follower, so it drops little of the 1 V overdrive} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPH W=6 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l32 lab=PUBH}
C {lab_pin.sym} 20 -10 0 1 {name=l33 lab=GWBL}
C {lab_pin.sym} 20 -40 0 1 {name=l34 lab=VDD}
T {full swing: 330 fF and 1.5 kohm to VDD in 2 ns at ss} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNH W=3 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l35 lab=GWBL}
C {lab_pin.sym} -20 80 0 0 {name=l36 lab=PDH}
C {lab_pin.sym} 20 110 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l38 lab=VSS}
T {discharges a full-swing line in the return-to-zero half cycle} 60 60 0 0 0.2 0.2 {}
T {GWBLB side, mirror of GWBL} 600 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -280 0 0 {name=MFHB W=4 L=0.15 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 580 -280 0 0 {name=l40 lab=VG}
C {lab_pin.sym} 620 -250 0 1 {name=l41 lab=XHB}
C {lab_pin.sym} 620 -280 0 1 {name=l42 lab=VSS}
T {as MFH} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MSHB W=4 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l43 lab=XHB}
C {lab_pin.sym} 580 -160 0 0 {name=l44 lab=SELHB}
C {lab_pin.sym} 620 -130 0 1 {name=l45 lab=GWBLB}
C {lab_pin.sym} 620 -160 0 1 {name=l46 lab=VSS}
T {as MSH} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MPHB W=6 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 580 -40 0 0 {name=l48 lab=PUBHB}
C {lab_pin.sym} 620 -10 0 1 {name=l49 lab=GWBLB}
C {lab_pin.sym} 620 -40 0 1 {name=l50 lab=VDD}
T {as MPH} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MNHB W=3 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l51 lab=GWBLB}
C {lab_pin.sym} 580 80 0 0 {name=l52 lab=PDHB}
C {lab_pin.sym} 620 110 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l54 lab=VSS}
T {as MNH} 660 60 0 0 0.2 0.2 {}
