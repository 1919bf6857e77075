v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp} -600 -760 0 0 0.5 0.5 {}
C {iopin.sym} -580 -660 0 0 {name=p1 lab=GRBL}
C {ipin.sym} -580 -630 0 0 {name=p2 lab=VREF}
C {ipin.sym} -580 -600 0 0 {name=p3 lab=SAE}
C {ipin.sym} -580 -570 0 0 {name=p4 lab=PCHGB}
C {opin.sym} -580 -540 0 0 {name=p5 lab=Q}
C {iopin.sym} -580 -510 0 0 {name=p6 lab=VDD}
C {iopin.sym} -580 -480 0 0 {name=p7 lab=VSS}
T {GRBL precharge and VREF decoupling} -600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MPCH W=4 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -520 -300 0 0 {name=l2 lab=PCHGB}
C {lab_pin.sym} -480 -270 0 1 {name=l3 lab=GRBL}
C {lab_pin.sym} -480 -300 0 1 {name=l4 lab=VDD}
T {restores GRBL from 0 V within the 12.5 ns low half cycle at ss, with 250 fF here and 330 fF behind 1.5 kohm} -440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -150 0 0 {name=CREF W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -500 -180 0 1 {name=l5 lab=VREF}
C {lab_pin.sym} -500 -120 0 1 {name=l6 lab=VSS}
T {250 fF, one sixteenth of the 4 pF on VREF} -440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 700 0 0 {name=CGRBL W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -500 670 0 1 {name=l7 lab=GRBL}
C {lab_pin.sym} -500 730 0 1 {name=l8 lab=VSS}
T {as CREF, so kickback dips GRBL as much as VREF. The 1.5 kohm wire hides the far 330 fF at the strobe} -440 690 0 0 0.2 0.2 {}
T {strobe} -600 0 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -500 80 0 0 {name=xstrobe1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 80 0 0 {name=l9 lab=SAE}
C {lab_pin.sym} -460 80 0 1 {name=l10 lab=SAEB}
C {sky130_stdcells/inv_2.sym} -500 160 0 0 {name=xstrobe2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 160 0 0 {name=l11 lab=SAEB}
C {lab_pin.sym} -460 160 0 1 {name=l12 lab=SAED}
T {tail fires two gate delays after SAE, once the reset PMOS are off} -400 140 0 0 0.2 0.2 {}
T {StrongARM latch} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MRG W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -660 0 0 {name=l14 lab=SAE}
C {lab_pin.sym} 20 -630 0 1 {name=l15 lab=OUTG}
C {lab_pin.sym} 20 -660 0 1 {name=l16 lab=VDD}
T {output reset, long because its mismatch acts while the pair integrates. Resets in 12.5 ns at ss} 60 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MPG W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -540 0 0 {name=l18 lab=OUTR}
C {lab_pin.sym} 20 -510 0 1 {name=l19 lab=OUTG}
C {lab_pin.sym} 20 -540 0 1 {name=l20 lab=VDD}
T {regeneration pull-up, adds little offset} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MNG W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l21 lab=OUTG}
C {lab_pin.sym} -20 -420 0 0 {name=l22 lab=OUTR}
C {lab_pin.sym} 20 -390 0 1 {name=l23 lab=DIG}
C {lab_pin.sym} 20 -420 0 1 {name=l24 lab=VSS}
T {regeneration pull-down, 1 um2 because the pair's gain divides its offset by only about 1.3} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MRDG W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 20 -270 0 1 {name=l27 lab=DIG}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=VDD}
T {input node reset, clears the last decision} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MING W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l29 lab=DIG}
C {lab_pin.sym} -20 -180 0 0 {name=l30 lab=GRBL}
C {lab_pin.sym} 20 -150 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 20 -180 0 1 {name=l32 lab=VSS}
T {input pair, 4 um2 for an offset sigma near 3 mV. More gate charge would pump VREF at every strobe} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MTAIL W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} -20 -60 0 0 {name=l34 lab=SAED}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l36 lab=VSS}
T {weak tail keeps the pair saturated longer, for gain over the latch offset. Resolves in 1.8 ns at ss} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -660 0 0 {name=MRR W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -690 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 -660 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 420 -630 0 1 {name=l39 lab=OUTR}
C {lab_pin.sym} 420 -660 0 1 {name=l40 lab=VDD}
T {as MRG} 460 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -540 0 0 {name=MPR W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 -540 0 0 {name=l42 lab=OUTG}
C {lab_pin.sym} 420 -510 0 1 {name=l43 lab=OUTR}
C {lab_pin.sym} 420 -540 0 1 {name=l44 lab=VDD}
T {as MPG} 460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=MNR W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l45 lab=OUTR}
C {lab_pin.sym} 380 -420 0 0 {name=l46 lab=OUTG}
C {lab_pin.sym} 420 -390 0 1 {name=l47 lab=DIR}
C {lab_pin.sym} 420 -420 0 1 {name=l48 lab=VSS}
T {as MNG} 460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MRDR W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l50 lab=SAE}
C {lab_pin.sym} 420 -270 0 1 {name=l51 lab=DIR}
C {lab_pin.sym} 420 -300 0 1 {name=l52 lab=VDD}
T {as MRDG} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MINR W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l53 lab=DIR}
C {lab_pin.sym} 380 -180 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 420 -150 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 420 -180 0 1 {name=l56 lab=VSS}
T {as MING} 460 -200 0 0 0.2 0.2 {}
T {output latch} 800 -760 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 900 -660 0 0 {name=xbufg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 -660 0 0 {name=l57 lab=OUTG}
C {lab_pin.sym} 940 -660 0 1 {name=l58 lab=SETQ}
C {sky130_stdcells/inv_1.sym} 900 -560 0 0 {name=xbufr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 -560 0 0 {name=l59 lab=OUTR}
C {lab_pin.sym} 940 -560 0 1 {name=l60 lab=CLRQ}
T {keep the set-clear latch from kicking the latch nodes} 1000 -580 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 900 -440 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 -460 0 0 {name=l61 lab=CLRQ}
C {lab_pin.sym} 840 -420 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 960 -440 0 1 {name=l63 lab=Q}
C {sky130_stdcells/nor2_1.sym} 900 -320 0 0 {name=xclear VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 -340 0 0 {name=l64 lab=SETQ}
C {lab_pin.sym} 840 -300 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 960 -320 0 1 {name=l66 lab=QB}
T {SETQ and CLRQ rest low while SAE is low, so Q holds} 1000 -340 0 0 0.2 0.2 {}
