v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad: DP to IFP and DN to IFN while LOP_I is high} -260 -260 0 0 0.3 0.3 {}
T {W=60 in 12 fingers, L=0.15: a low Vgs at the LO crossing and a low on-resistance at the IF trough;
an even count, so each device splits into two units for the common centroid} -260 -200 0 0 0.2 0.2 {}
T {Four separate devices, so each draws its own mismatch; common centroid in layout} -260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IFP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOP_I}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=IFN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=LON_I}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=DP}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=IFN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=LOP_I}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=DN}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=IFP}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=LON_I}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=LOP_I}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=LON_I}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=IFP}
C {iopin.sym} -400 0 0 0 {name=p6 lab=IFN}
C {iopin.sym} -400 20 0 0 {name=p7 lab=VSS}
