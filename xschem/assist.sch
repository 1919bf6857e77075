v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {assist} -600 -760 0 0 0.5 0.5 {}
C {iopin.sym} -580 -660 0 0 {name=p1 lab=GWBL}
C {iopin.sym} -580 -630 0 0 {name=p2 lab=GWBLB}
C {iopin.sym} -580 -600 0 0 {name=p3 lab=GRBL}
C {iopin.sym} -580 -570 0 0 {name=p4 lab=LWBL}
C {iopin.sym} -580 -540 0 0 {name=p5 lab=LWBLB}
C {iopin.sym} -580 -510 0 0 {name=p6 lab=LRBL}
C {ipin.sym} -580 -480 0 0 {name=p7 lab=WLWR}
C {ipin.sym} -580 -450 0 0 {name=p8 lab=WLRD}
C {ipin.sym} -580 -420 0 0 {name=p9 lab=PCHL}
C {ipin.sym} -580 -390 0 0 {name=p10 lab=RDEN}
C {iopin.sym} -580 -360 0 0 {name=p11 lab=VSSL}
C {iopin.sym} -580 -330 0 0 {name=p12 lab=VSSR}
C {iopin.sym} -580 -300 0 0 {name=p13 lab=VSSRD}
C {iopin.sym} -580 -270 0 0 {name=p14 lab=VDD}
C {iopin.sym} -580 -240 0 0 {name=p15 lab=VSS}
T {NS-LWR} 0 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MHDR W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} -20 -760 0 0 {name=l91 lab=WLWR}
C {lab_pin.sym} 20 -730 0 1 {name=l92 lab=VDDL}
C {lab_pin.sym} 20 -760 0 1 {name=l93 lab=VDD}
T {off while WL_WR is high, so the local lines take the global levels with no crowbar; WL_WR falling starts the regeneration} 60 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MUPL W=2 L=0.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=LWBLB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=LWBL}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {pulls LWBL to VDD before WWL at fs, -40 C and holds it against the written cell; L of 0.3 keeps the offset sigma near 10 mV} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MUPR W=2 L=0.3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} -20 -450 0 0 {name=l6 lab=LWBL}
C {lab_pin.sym} 20 -420 0 1 {name=l7 lab=LWBLB}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=VDD}
T {as MUPL} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MDNL W=1 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=LWBL}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=LWBLB}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=VSSL}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VSS}
T {0.3 um area holds the pair's offset sigma near 10 mV; drives LWBL to VSSL} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MDNR W=1 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l13 lab=LWBLB}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=LWBL}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=VSSR}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=VSS}
T {as MDNL; writes the cell through its pass gate, so wider than the cell pull-up} 60 -170 0 0 0.2 0.2 {}
T {write mux} 600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MMXL W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l17 lab=GWBL}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=WLWR}
C {lab_pin.sym} 620 -570 0 1 {name=l19 lab=LWBL}
C {lab_pin.sym} 620 -600 0 1 {name=l20 lab=VSS}
T {moves the low swing in WL_WR while the header is off; low swing needs no PMOS} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MMXR W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l21 lab=GWBLB}
C {lab_pin.sym} 580 -450 0 0 {name=l22 lab=WLWR}
C {lab_pin.sym} 620 -420 0 1 {name=l23 lab=LWBLB}
C {lab_pin.sym} 620 -450 0 1 {name=l24 lab=VSS}
T {as MMXL} 660 -470 0 0 0.2 0.2 {}
T {local read buffer and LRBL precharge} 600 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MBUFL W=3 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=GRBL}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=LRBL}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=RB}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=VSS}
T {LVT at GRBL, so a 1-read takes no charge from GRBL} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=MBUFW W=3 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=RB}
C {lab_pin.sym} 580 -150 0 0 {name=l30 lab=WLRD}
C {lab_pin.sym} 620 -120 0 1 {name=l31 lab=VSSRD}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=VSS}
T {as MBUFL} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPCH W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=RDEN}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=LRBL}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VDD}
T {PMOS precharge to the full VDD, so a 0-read buffer has its whole gate drive at ss; minimum width restores 20 fF in 0.5 ns} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MVPRE W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=PCHL}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=VSSRD}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=VSS}
T {VSSRD to VDD - VT between reads, then floating, so idle read stacks and buffers leak nothing; minimum size} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MFOOT W=4 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l37 lab=VSSRD}
C {lab_pin.sym} 580 150 0 0 {name=l38 lab=RDEN}
C {lab_pin.sym} 620 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l40 lab=VSS}
T {sinks buffer and cell current with under 20 mV on VSSRD} 660 130 0 0 0.2 0.2 {}
