v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swing_reference} -600 -860 0 0 0.5 0.5 {}
C {ipin.sym} -580 -760 0 0 {name=p1 lab=CE}
C {ipin.sym} -580 -730 0 0 {name=p2 lab=CODE2}
C {ipin.sym} -580 -700 0 0 {name=p3 lab=CODE1}
C {ipin.sym} -580 -670 0 0 {name=p4 lab=CODE0}
C {ipin.sym} -580 -640 0 0 {name=p5 lab=VBP}
C {opin.sym} -580 -610 0 0 {name=p6 lab=VG}
C {iopin.sym} -580 -580 0 0 {name=p7 lab=VDD}
C {iopin.sym} -580 -550 0 0 {name=p8 lab=VSS}
T {VBP filter} -600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -500 -380 0 0 {name=RF W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 -410 0 1 {name=l1 lab=VBP}
C {lab_pin.sym} -500 -350 0 1 {name=l2 lab=VBPF}
C {lab_pin.sym} -520 -380 0 0 {name=l3 lab=VSS}
T {170 kohm, with CF a 1 MHz pole that keeps write noise on VBP out of the loop} -420 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -260 0 0 {name=CF W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -500 -290 0 1 {name=l4 lab=VBPF}
C {lab_pin.sym} -500 -230 0 1 {name=l5 lab=VSS}
T {1 pF} -420 -280 0 0 0.2 0.2 {}
T {bias and enable} -600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -60 0 0 {name=MPB W=4 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -520 -60 0 0 {name=l7 lab=PB}
C {lab_pin.sym} -480 -30 0 1 {name=l8 lab=PB}
C {lab_pin.sym} -480 -60 0 1 {name=l9 lab=VDD}
T {reference unit of the PMOS mirrors, LVT for headroom at 1.45 V} -420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -480 60 0 0 {name=RB W=0.35 L=2100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -480 30 0 1 {name=l10 lab=PB}
C {lab_pin.sym} -480 90 0 1 {name=l11 lab=RBN}
C {lab_pin.sym} -500 60 0 0 {name=l12 lab=VSS}
T {2.1 Mohm, 0.6 uA at 1.8 V, so the loop takes about 6 uA} -400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 180 0 0 {name=MNEN W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 150 0 1 {name=l13 lab=RBN}
C {lab_pin.sym} -520 180 0 0 {name=l14 lab=CE}
C {lab_pin.sym} -480 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -480 180 0 1 {name=l16 lab=VSS}
T {cuts the bias current in standby} -420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 300 0 0 {name=MPOFF W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -520 300 0 0 {name=l18 lab=CE}
C {lab_pin.sym} -480 330 0 1 {name=l19 lab=PB}
C {lab_pin.sym} -480 300 0 1 {name=l20 lab=VDD}
T {holds the PMOS mirrors off in standby} -420 280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -480 420 0 0 {name=xceb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -520 420 0 0 {name=l21 lab=CE}
C {lab_pin.sym} -440 420 0 1 {name=l22 lab=CEB}
T {amplifier} 0 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -780 0 0 {name=MPT W=4 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -810 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -780 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 20 -750 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 -780 0 1 {name=l26 lab=VDD}
T {tail, four reference units} 80 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MP1 W=16 L=1 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} -20 -660 0 0 {name=l28 lab=VBPF}
C {lab_pin.sym} 20 -630 0 1 {name=l29 lab=NA}
C {lab_pin.sym} 20 -660 0 1 {name=l30 lab=VDD}
T {PMOS input for the 100 mV common mode, wide for weak inversion, short so that T2 carries little gate charge and its pole stays above the boosted crossover} 80 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MP2 W=16 L=1 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} -20 -540 0 0 {name=l32 lab=T2}
C {lab_pin.sym} 20 -510 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 20 -540 0 1 {name=l34 lab=VDD}
T {as MP1} 80 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=MNA W=8 L=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l35 lab=NA}
C {lab_pin.sym} -20 -420 0 0 {name=l36 lab=NA}
C {lab_pin.sym} 20 -390 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 -420 0 1 {name=l38 lab=VSS}
T {wide LVT load keeps the input pair saturated at fs, 1.45 V} 80 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MNB W=8 L=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l39 lab=NB}
C {lab_pin.sym} -20 -300 0 0 {name=l40 lab=NB}
C {lab_pin.sym} 20 -270 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l42 lab=VSS}
T {as MNA} 80 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MNC W=8 L=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l43 lab=NC}
C {lab_pin.sym} -20 -180 0 0 {name=l44 lab=NB}
C {lab_pin.sym} 20 -150 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l46 lab=VSS}
T {copies the MP2 current to the PMOS mirror} 80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPC W=4 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l48 lab=PC}
C {lab_pin.sym} 20 -30 0 1 {name=l49 lab=PC}
C {lab_pin.sym} 20 -60 0 1 {name=l50 lab=VDD}
T {LVT for VG headroom at 1.45 V. L of 4 um keeps the gain, and the small gate keeps the PC pole above the boosted crossover} 80 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MPOFC W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l52 lab=CE}
C {lab_pin.sym} 20 90 0 1 {name=l53 lab=PC}
C {lab_pin.sym} 20 60 0 1 {name=l54 lab=VDD}
T {holds MPO off in standby} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 180 0 0 {name=MPO W=4 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l56 lab=PC}
C {lab_pin.sym} 20 210 0 1 {name=l57 lab=VG}
C {lab_pin.sym} 20 180 0 1 {name=l58 lab=VDD}
T {output source, as MPC} 80 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNO W=8 L=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l59 lab=NO}
C {lab_pin.sym} -20 300 0 0 {name=l60 lab=NA}
C {lab_pin.sym} 20 330 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l62 lab=VSS}
T {output sink, as MNA} 80 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l63 lab=VG}
C {lab_pin.sym} -20 420 0 0 {name=l64 lab=CEB}
C {lab_pin.sym} 20 450 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l66 lab=VSS}
T {pulls VG low in standby} 80 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 540 0 0 {name=CVG W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l67 lab=VG}
C {lab_pin.sym} 20 570 0 1 {name=l68 lab=VSS}
T {2 pF, holds VG while 16 followers switch} 100 520 0 0 0.2 0.2 {}
T {cascodes} 700 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -780 0 0 {name=MPCB W=4 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -810 0 1 {name=l69 lab=VDK}
C {lab_pin.sym} 680 -780 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 720 -750 0 1 {name=l71 lab=CN}
C {lab_pin.sym} 720 -780 0 1 {name=l72 lab=VDD}
T {cascode bias, one reference unit} 780 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -660 0 0 {name=MNCB1 W=4 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -690 0 1 {name=l73 lab=CN}
C {lab_pin.sym} 680 -660 0 0 {name=l74 lab=CN}
C {lab_pin.sym} 720 -630 0 1 {name=l75 lab=CM}
C {lab_pin.sym} 720 -660 0 1 {name=l76 lab=VSS}
T {half of MNOC at half its current} 780 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -540 0 0 {name=MNCB2 W=4 L=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l77 lab=CM}
C {lab_pin.sym} 680 -540 0 0 {name=l78 lab=CM}
C {lab_pin.sym} 720 -510 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 720 -540 0 1 {name=l80 lab=VSS}
T {half of MNA at half its current} 780 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -180 0 0 {name=MNCC W=8 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l81 lab=PC}
C {lab_pin.sym} 680 -180 0 0 {name=l82 lab=CN}
C {lab_pin.sym} 720 -150 0 1 {name=l83 lab=NC}
C {lab_pin.sym} 720 -180 0 1 {name=l84 lab=VSS}
T {holds NC at the NB level, so MNC copies exactly} 780 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MNOC W=8 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l85 lab=VG}
C {lab_pin.sym} 680 300 0 0 {name=l86 lab=CN}
C {lab_pin.sym} 720 330 0 1 {name=l87 lab=NO}
C {lab_pin.sym} 720 300 0 1 {name=l88 lab=VSS}
T {holds NO at the NA level, for gain at high VG} 780 280 0 0 0.2 0.2 {}
T {replica follower and string} 1400 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -780 0 0 {name=MR W=1.12 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -810 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1380 -780 0 0 {name=l90 lab=VG}
C {lab_pin.sym} 1420 -750 0 1 {name=l91 lab=VRS}
C {lab_pin.sym} 1420 -780 0 1 {name=l92 lab=VSS}
T {replica of the column follower, density set for the line level 3 ns into a write} 1480 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -660 0 0 {name=MRS W=0.42 L=0.6 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -690 0 1 {name=l93 lab=VRS}
C {lab_pin.sym} 1380 -660 0 0 {name=l94 lab=CE}
C {lab_pin.sym} 1420 -630 0 1 {name=l95 lab=VRW}
C {lab_pin.sym} 1420 -660 0 1 {name=l96 lab=VSS}
T {replica of the data switch, lifts VG at 1.45 V where the line is slower} 1480 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -540 0 0 {name=RRS W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -570 0 1 {name=l97 lab=VRW}
C {lab_pin.sym} 1420 -510 0 1 {name=l98 lab=VR}
C {lab_pin.sym} 1400 -540 0 0 {name=l99 lab=VSS}
T {10 kohm, replica of the line resistance} 1500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -420 0 0 {name=RX W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -450 0 1 {name=l100 lab=VR}
C {lab_pin.sym} 1420 -390 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1400 -420 0 0 {name=l102 lab=VSS}
T {350 kohm, more replica current at high codes, where the line still charges at 3 ns} 1500 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -300 0 0 {name=RS9 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -330 0 1 {name=l103 lab=T9}
C {lab_pin.sym} 1420 -270 0 1 {name=l104 lab=T8}
C {lab_pin.sym} 1400 -300 0 0 {name=l105 lab=VSS}
T {71 kohm unit, 0.7 uA at 50 mV per unit} 1500 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -180 0 0 {name=RS8 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -210 0 1 {name=l106 lab=T8}
C {lab_pin.sym} 1420 -150 0 1 {name=l107 lab=T7}
C {lab_pin.sym} 1400 -180 0 0 {name=l108 lab=VSS}
T {as RS9} 1500 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -60 0 0 {name=RS7 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -90 0 1 {name=l109 lab=T7}
C {lab_pin.sym} 1420 -30 0 1 {name=l110 lab=T6}
C {lab_pin.sym} 1400 -60 0 0 {name=l111 lab=VSS}
T {as RS9} 1500 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 60 0 0 {name=RS6 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 30 0 1 {name=l112 lab=T6}
C {lab_pin.sym} 1420 90 0 1 {name=l113 lab=T5}
C {lab_pin.sym} 1400 60 0 0 {name=l114 lab=VSS}
T {as RS9} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 180 0 0 {name=RS5 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 150 0 1 {name=l115 lab=T5}
C {lab_pin.sym} 1420 210 0 1 {name=l116 lab=T4}
C {lab_pin.sym} 1400 180 0 0 {name=l117 lab=VSS}
T {as RS9} 1500 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 300 0 0 {name=RS4 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 270 0 1 {name=l118 lab=T4}
C {lab_pin.sym} 1420 330 0 1 {name=l119 lab=T3}
C {lab_pin.sym} 1400 300 0 0 {name=l120 lab=VSS}
T {as RS9} 1500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 420 0 0 {name=RS3 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 390 0 1 {name=l121 lab=T3}
C {lab_pin.sym} 1420 450 0 1 {name=l122 lab=T2}
C {lab_pin.sym} 1400 420 0 0 {name=l123 lab=VSS}
T {as RS9} 1500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 540 0 0 {name=RS2 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 510 0 1 {name=l124 lab=T2}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=T1}
C {lab_pin.sym} 1400 540 0 0 {name=l126 lab=VSS}
T {as RS9} 1500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 660 0 0 {name=RS1 W=0.69 L=149 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 630 0 1 {name=l127 lab=T1}
C {lab_pin.sym} 1420 690 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1400 660 0 0 {name=l129 lab=VSS}
T {as RS9} 1500 640 0 0 0.2 0.2 {}
T {code decode and transmission gates} 2200 -860 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 2240 -780 0 0 {name=xc2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -780 0 0 {name=l130 lab=CODE2}
C {lab_pin.sym} 2280 -780 0 1 {name=l131 lab=C2B}
C {sky130_stdcells/inv_1.sym} 2240 -720 0 0 {name=xc1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -720 0 0 {name=l132 lab=CODE1}
C {lab_pin.sym} 2280 -720 0 1 {name=l133 lab=C1B}
C {sky130_stdcells/inv_1.sym} 2240 -660 0 0 {name=xc0b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -660 0 0 {name=l134 lab=CODE0}
C {lab_pin.sym} 2280 -660 0 1 {name=l135 lab=C0B}
C {sky130_stdcells/nand4_1.sym} 2260 -540 0 0 {name=xdec0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -600 0 0 {name=l136 lab=CE}
C {lab_pin.sym} 2200 -560 0 0 {name=l137 lab=C2B}
C {lab_pin.sym} 2200 -520 0 0 {name=l138 lab=C1B}
C {lab_pin.sym} 2200 -480 0 0 {name=l139 lab=C0B}
C {lab_pin.sym} 2320 -540 0 1 {name=l140 lab=SELB0}
C {sky130_stdcells/inv_1.sym} 2440 -540 0 0 {name=xsel0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 -540 0 0 {name=l141 lab=SELB0}
C {lab_pin.sym} 2480 -540 0 1 {name=l142 lab=SEL0}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -580 0 0 {name=MTN0 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -610 0 1 {name=l143 lab=VR}
C {lab_pin.sym} 2680 -580 0 0 {name=l144 lab=SEL0}
C {lab_pin.sym} 2720 -550 0 1 {name=l145 lab=T2}
C {lab_pin.sym} 2720 -580 0 1 {name=l146 lab=VSS}
T {the NMOS carries the string current, so the PMOS stays small} 2780 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -480 0 0 {name=MTP0 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l147 lab=T2}
C {lab_pin.sym} 2680 -480 0 0 {name=l148 lab=SELB0}
C {lab_pin.sym} 2720 -450 0 1 {name=l149 lab=VR}
C {lab_pin.sym} 2720 -480 0 1 {name=l150 lab=VDD}
T {closes the gate for the full tap range} 2780 -500 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 -340 0 0 {name=xdec1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -400 0 0 {name=l151 lab=CE}
C {lab_pin.sym} 2200 -360 0 0 {name=l152 lab=C2B}
C {lab_pin.sym} 2200 -320 0 0 {name=l153 lab=C1B}
C {lab_pin.sym} 2200 -280 0 0 {name=l154 lab=CODE0}
C {lab_pin.sym} 2320 -340 0 1 {name=l155 lab=SELB1}
C {sky130_stdcells/inv_1.sym} 2440 -340 0 0 {name=xsel1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 -340 0 0 {name=l156 lab=SELB1}
C {lab_pin.sym} 2480 -340 0 1 {name=l157 lab=SEL1}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -380 0 0 {name=MTN1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l158 lab=VR}
C {lab_pin.sym} 2680 -380 0 0 {name=l159 lab=SEL1}
C {lab_pin.sym} 2720 -350 0 1 {name=l160 lab=T3}
C {lab_pin.sym} 2720 -380 0 1 {name=l161 lab=VSS}
T {as MTN0} 2780 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -280 0 0 {name=MTP1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -310 0 1 {name=l162 lab=T3}
C {lab_pin.sym} 2680 -280 0 0 {name=l163 lab=SELB1}
C {lab_pin.sym} 2720 -250 0 1 {name=l164 lab=VR}
C {lab_pin.sym} 2720 -280 0 1 {name=l165 lab=VDD}
T {as MTP0} 2780 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 -140 0 0 {name=xdec2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -200 0 0 {name=l166 lab=CE}
C {lab_pin.sym} 2200 -160 0 0 {name=l167 lab=C2B}
C {lab_pin.sym} 2200 -120 0 0 {name=l168 lab=CODE1}
C {lab_pin.sym} 2200 -80 0 0 {name=l169 lab=C0B}
C {lab_pin.sym} 2320 -140 0 1 {name=l170 lab=SELB2}
C {sky130_stdcells/inv_1.sym} 2440 -140 0 0 {name=xsel2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 -140 0 0 {name=l171 lab=SELB2}
C {lab_pin.sym} 2480 -140 0 1 {name=l172 lab=SEL2}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -180 0 0 {name=MTN2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -210 0 1 {name=l173 lab=VR}
C {lab_pin.sym} 2680 -180 0 0 {name=l174 lab=SEL2}
C {lab_pin.sym} 2720 -150 0 1 {name=l175 lab=T4}
C {lab_pin.sym} 2720 -180 0 1 {name=l176 lab=VSS}
T {as MTN0} 2780 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -80 0 0 {name=MTP2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 1 {name=l177 lab=T4}
C {lab_pin.sym} 2680 -80 0 0 {name=l178 lab=SELB2}
C {lab_pin.sym} 2720 -50 0 1 {name=l179 lab=VR}
C {lab_pin.sym} 2720 -80 0 1 {name=l180 lab=VDD}
T {as MTP0} 2780 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 60 0 0 {name=xdec3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 0 0 0 {name=l181 lab=CE}
C {lab_pin.sym} 2200 40 0 0 {name=l182 lab=C2B}
C {lab_pin.sym} 2200 80 0 0 {name=l183 lab=CODE1}
C {lab_pin.sym} 2200 120 0 0 {name=l184 lab=CODE0}
C {lab_pin.sym} 2320 60 0 1 {name=l185 lab=SELB3}
C {sky130_stdcells/inv_1.sym} 2440 60 0 0 {name=xsel3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 60 0 0 {name=l186 lab=SELB3}
C {lab_pin.sym} 2480 60 0 1 {name=l187 lab=SEL3}
C {sky130_fd_pr/nfet_01v8.sym} 2700 20 0 0 {name=MTN3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -10 0 1 {name=l188 lab=VR}
C {lab_pin.sym} 2680 20 0 0 {name=l189 lab=SEL3}
C {lab_pin.sym} 2720 50 0 1 {name=l190 lab=T5}
C {lab_pin.sym} 2720 20 0 1 {name=l191 lab=VSS}
T {as MTN0} 2780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 120 0 0 {name=MTP3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 90 0 1 {name=l192 lab=T5}
C {lab_pin.sym} 2680 120 0 0 {name=l193 lab=SELB3}
C {lab_pin.sym} 2720 150 0 1 {name=l194 lab=VR}
C {lab_pin.sym} 2720 120 0 1 {name=l195 lab=VDD}
T {as MTP0} 2780 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 260 0 0 {name=xdec4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 200 0 0 {name=l196 lab=CE}
C {lab_pin.sym} 2200 240 0 0 {name=l197 lab=CODE2}
C {lab_pin.sym} 2200 280 0 0 {name=l198 lab=C1B}
C {lab_pin.sym} 2200 320 0 0 {name=l199 lab=C0B}
C {lab_pin.sym} 2320 260 0 1 {name=l200 lab=SELB4}
C {sky130_stdcells/inv_1.sym} 2440 260 0 0 {name=xsel4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 260 0 0 {name=l201 lab=SELB4}
C {lab_pin.sym} 2480 260 0 1 {name=l202 lab=SEL4}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=MTN4 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l203 lab=VR}
C {lab_pin.sym} 2680 220 0 0 {name=l204 lab=SEL4}
C {lab_pin.sym} 2720 250 0 1 {name=l205 lab=T6}
C {lab_pin.sym} 2720 220 0 1 {name=l206 lab=VSS}
T {as MTN0} 2780 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 320 0 0 {name=MTP4 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l207 lab=T6}
C {lab_pin.sym} 2680 320 0 0 {name=l208 lab=SELB4}
C {lab_pin.sym} 2720 350 0 1 {name=l209 lab=VR}
C {lab_pin.sym} 2720 320 0 1 {name=l210 lab=VDD}
T {as MTP0} 2780 300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 460 0 0 {name=xdec5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 400 0 0 {name=l211 lab=CE}
C {lab_pin.sym} 2200 440 0 0 {name=l212 lab=CODE2}
C {lab_pin.sym} 2200 480 0 0 {name=l213 lab=C1B}
C {lab_pin.sym} 2200 520 0 0 {name=l214 lab=CODE0}
C {lab_pin.sym} 2320 460 0 1 {name=l215 lab=SELB5}
C {sky130_stdcells/inv_1.sym} 2440 460 0 0 {name=xsel5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 460 0 0 {name=l216 lab=SELB5}
C {lab_pin.sym} 2480 460 0 1 {name=l217 lab=SEL5}
C {sky130_fd_pr/nfet_01v8.sym} 2700 420 0 0 {name=MTN5 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 390 0 1 {name=l218 lab=VR}
C {lab_pin.sym} 2680 420 0 0 {name=l219 lab=SEL5}
C {lab_pin.sym} 2720 450 0 1 {name=l220 lab=T7}
C {lab_pin.sym} 2720 420 0 1 {name=l221 lab=VSS}
T {as MTN0} 2780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 520 0 0 {name=MTP5 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 490 0 1 {name=l222 lab=T7}
C {lab_pin.sym} 2680 520 0 0 {name=l223 lab=SELB5}
C {lab_pin.sym} 2720 550 0 1 {name=l224 lab=VR}
C {lab_pin.sym} 2720 520 0 1 {name=l225 lab=VDD}
T {as MTP0} 2780 500 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 660 0 0 {name=xdec6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 600 0 0 {name=l226 lab=CE}
C {lab_pin.sym} 2200 640 0 0 {name=l227 lab=CODE2}
C {lab_pin.sym} 2200 680 0 0 {name=l228 lab=CODE1}
C {lab_pin.sym} 2200 720 0 0 {name=l229 lab=C0B}
C {lab_pin.sym} 2320 660 0 1 {name=l230 lab=SELB6}
C {sky130_stdcells/inv_1.sym} 2440 660 0 0 {name=xsel6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 660 0 0 {name=l231 lab=SELB6}
C {lab_pin.sym} 2480 660 0 1 {name=l232 lab=SEL6}
C {sky130_fd_pr/nfet_01v8.sym} 2700 620 0 0 {name=MTN6 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 590 0 1 {name=l233 lab=VR}
C {lab_pin.sym} 2680 620 0 0 {name=l234 lab=SEL6}
C {lab_pin.sym} 2720 650 0 1 {name=l235 lab=T8}
C {lab_pin.sym} 2720 620 0 1 {name=l236 lab=VSS}
T {as MTN0} 2780 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 720 0 0 {name=MTP6 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 690 0 1 {name=l237 lab=T8}
C {lab_pin.sym} 2680 720 0 0 {name=l238 lab=SELB6}
C {lab_pin.sym} 2720 750 0 1 {name=l239 lab=VR}
C {lab_pin.sym} 2720 720 0 1 {name=l240 lab=VDD}
T {as MTP0} 2780 700 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2260 860 0 0 {name=xdec7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 800 0 0 {name=l241 lab=CE}
C {lab_pin.sym} 2200 840 0 0 {name=l242 lab=CODE2}
C {lab_pin.sym} 2200 880 0 0 {name=l243 lab=CODE1}
C {lab_pin.sym} 2200 920 0 0 {name=l244 lab=CODE0}
C {lab_pin.sym} 2320 860 0 1 {name=l245 lab=SELB7}
C {sky130_stdcells/inv_1.sym} 2440 860 0 0 {name=xsel7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2400 860 0 0 {name=l246 lab=SELB7}
C {lab_pin.sym} 2480 860 0 1 {name=l247 lab=SEL7}
C {sky130_fd_pr/nfet_01v8.sym} 2700 820 0 0 {name=MTN7 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 790 0 1 {name=l248 lab=VR}
C {lab_pin.sym} 2680 820 0 0 {name=l249 lab=SEL7}
C {lab_pin.sym} 2720 850 0 1 {name=l250 lab=T9}
C {lab_pin.sym} 2720 820 0 1 {name=l251 lab=VSS}
T {as MTN0} 2780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 920 0 0 {name=MTP7 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 890 0 1 {name=l252 lab=T9}
C {lab_pin.sym} 2680 920 0 0 {name=l253 lab=SELB7}
C {lab_pin.sym} 2720 950 0 1 {name=l254 lab=VR}
C {lab_pin.sym} 2720 920 0 1 {name=l255 lab=VDD}
T {as MTP0} 2780 900 0 0 0.2 0.2 {}
T {wake boost} 3380 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -780 0 0 {name=MPWK W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -810 0 1 {name=l_MPWK_t lab=VDD}
C {lab_pin.sym} 3380 -780 0 0 {name=l_MPWK_g lab=CE}
C {lab_pin.sym} 3420 -750 0 1 {name=l_MPWK_b lab=WK}
C {lab_pin.sym} 3420 -780 0 1 {name=l_MPWK_k lab=VDD}
T {charges the timer in standby} 3480 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -660 0 0 {name=CWK W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3420 -690 0 1 {name=l_CWK_t lab=WK}
C {lab_pin.sym} 3420 -630 0 1 {name=l_CWK_b lab=VDD}
T {0.8 pF to VDD, so that WK rises with the supply and the boost also runs at power-up. With RWK about 1.1 us, short enough that its own discharge current has ended by 5.5 us} 3500 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3420 -540 0 0 {name=RWK W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3420 -570 0 1 {name=l_RWK_t lab=WK}
C {lab_pin.sym} 3420 -510 0 1 {name=l_RWK_b lab=WKR}
C {lab_pin.sym} 3400 -540 0 0 {name=l_RWK_k lab=VSS}
T {1.4 Mohm} 3500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -420 0 0 {name=MNWK W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -450 0 1 {name=l_MNWK_t lab=WKR}
C {lab_pin.sym} 3380 -420 0 0 {name=l_MNWK_g lab=CE}
C {lab_pin.sym} 3420 -390 0 1 {name=l_MNWK_b lab=VSS}
C {lab_pin.sym} 3420 -420 0 1 {name=l_MNWK_k lab=VSS}
T {starts the timer when CE rises, and cuts its current in standby} 3480 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3420 -300 0 0 {name=RBST W=0.35 L=570 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3420 -330 0 1 {name=l_RBST_t lab=PB}
C {lab_pin.sym} 3420 -270 0 1 {name=l_RBST_b lab=RBSTN}
C {lab_pin.sym} 3400 -300 0 0 {name=l_RBST_k lab=VSS}
T {525 kohm beside RB, five times the bias while WK is high. A larger boost runs MPO into triode at 1.45 V and moves VG when it ends} 3500 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -180 0 0 {name=MNBST W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -210 0 1 {name=l_MNBST_t lab=RBSTN}
C {lab_pin.sym} 3380 -180 0 0 {name=l_MNBST_g lab=WK}
C {lab_pin.sym} 3420 -150 0 1 {name=l_MNBST_b lab=RBN}
C {lab_pin.sym} 3420 -180 0 1 {name=l_MNBST_k lab=VSS}
T {W/L of 0.5, so that the boost fades with WK instead of switching off} 3480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -60 0 0 {name=MNRF W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -90 0 1 {name=l_MNRF_t lab=VBP}
C {lab_pin.sym} 3380 -60 0 0 {name=l_MNRF_g lab=WK}
C {lab_pin.sym} 3420 -30 0 1 {name=l_MNRF_b lab=VBPF}
C {lab_pin.sym} 3420 -60 0 1 {name=l_MNRF_k lab=VSS}
T {shorts RF while the bias moves. LVT, so it stays on until the boost has faded} 3480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 60 0 0 {name=CNA W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l_CNA_t lab=NA}
C {lab_pin.sym} 3420 90 0 1 {name=l_CNA_b lab=VSS}
T {0.45 pF on NA, so that the NA path lags like the NB and PC path and a fading boost pushes little net current into VG. With 0.2 pF the wake at tt took 1.5 us} 3500 40 0 0 0.2 0.2 {}
T {slew kick} 4200 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -780 0 0 {name=MPKD W=4 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -810 0 1 {name=l_MPKD_t lab=VDK}
C {lab_pin.sym} 4180 -780 0 0 {name=l_MPKD_g lab=PB}
C {lab_pin.sym} 4220 -750 0 1 {name=l_MPKD_b lab=KD}
C {lab_pin.sym} 4220 -780 0 1 {name=l_MPKD_k lab=VDD}
T {one reference unit} 4280 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -660 0 0 {name=MNKD W=8 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -690 0 1 {name=l_MNKD_t lab=KD}
C {lab_pin.sym} 4180 -660 0 0 {name=l_MNKD_g lab=NA}
C {lab_pin.sym} 4220 -630 0 1 {name=l_MNKD_b lab=VSS}
C {lab_pin.sym} 4220 -660 0 1 {name=l_MNKD_k lab=VSS}
T {four times the MNA current, so KD stays low until the NA side has lost most of its current. Short, to keep NA light} 4280 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -540 0 0 {name=MNKF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -570 0 1 {name=l_MNKF_t lab=KD}
C {lab_pin.sym} 4180 -540 0 0 {name=l_MNKF_g lab=CEB}
C {lab_pin.sym} 4220 -510 0 1 {name=l_MNKF_b lab=VSS}
C {lab_pin.sym} 4220 -540 0 1 {name=l_MNKF_k lab=VSS}
T {holds KD low in standby} 4280 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -420 0 0 {name=MNK W=0.6 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -450 0 1 {name=l_MNK_t lab=VDD}
C {lab_pin.sym} 4180 -420 0 0 {name=l_MNK_g lab=KD}
C {lab_pin.sym} 4220 -390 0 1 {name=l_MNK_b lab=VG}
C {lab_pin.sym} 4220 -420 0 1 {name=l_MNK_k lab=VSS}
T {pulls VG up while the loop slews. Its gate is at VSS once the loop is near its target, so it is off in normal operation} 4280 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MPSW W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 1 {name=l_MPSW_t lab=VDD}
C {lab_pin.sym} 4180 -300 0 0 {name=l_MPSW_g lab=CEB}
C {lab_pin.sym} 4220 -270 0 1 {name=l_MPSW_b lab=VDK}
C {lab_pin.sym} 4220 -300 0 1 {name=l_MPSW_k lab=VDD}
T {supply of MPKD and MPCB, off in standby so that their leakage goes through two off devices} 4280 -320 0 0 0.2 0.2 {}
