v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell8t} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -380 -460 0 0 {name=p1 lab=WWL}
C {ipin.sym} -380 -430 0 0 {name=p2 lab=RWL}
C {iopin.sym} -380 -400 0 0 {name=p3 lab=LWBL}
C {iopin.sym} -380 -370 0 0 {name=p4 lab=LWBLB}
C {iopin.sym} -380 -340 0 0 {name=p5 lab=LRBL}
C {iopin.sym} -380 -310 0 0 {name=p6 lab=VSSL}
C {iopin.sym} -380 -280 0 0 {name=p7 lab=VSSR}
C {iopin.sym} -380 -250 0 0 {name=p8 lab=VSSRD}
C {iopin.sym} -380 -220 0 0 {name=p9 lab=VDD}
C {iopin.sym} -380 -190 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPUL W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {minimum pull-up, weakest against the pass gate for writing} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPUR W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=QB}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDD}
T {as MPUL, the cell is symmetric} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MPDL W=0.55 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=VSSL}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {wider than the pull-up to keep hold SNM with VSSL raised by 100 mV} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MPDR W=0.55 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=QB}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSSR}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {as MPDL} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MPGL W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=LWBL}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=VSS}
T {minimum, full-swing local lines make the write easy} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MPGR W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l21 lab=LWBLB}
C {lab_pin.sym} 380 -250 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 420 -220 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 420 -250 0 1 {name=l24 lab=VSS}
T {as MPGL} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MRDW W=0.64 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=LRBL}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 420 -70 0 1 {name=l27 lab=RN}
C {lab_pin.sym} 420 -100 0 1 {name=l28 lab=VSS}
T {read stack pulls 15 fF of LRBL under the buffer threshold in 0.8 ns at ss} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MRDQ W=0.64 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l29 lab=RN}
C {lab_pin.sym} 380 50 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 420 80 0 1 {name=l31 lab=VSSRD}
C {lab_pin.sym} 420 50 0 1 {name=l32 lab=VSS}
T {as MRDW, gate on Q so a stored 1 discharges LRBL} 460 30 0 0 0.2 0.2 {}
