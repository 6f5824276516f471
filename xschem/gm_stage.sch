v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF transconductor: differential pair, one R_deg between the sources, a tail sink on each source} -260 -260 0 0 0.3 0.3 {}
T {W=240 in 24 fingers: 8 uA/um at 2 mA, moderate inversion; wide for a low Vdsat at the current peak} -260 -200 0 0 0.2 0.2 {}
T {L=0.18: twice the output resistance of L=0.15 at the same gm, which the IF port sees while its switch is in triode} -260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.18 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RFP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 1 {name=M2 L=0.18 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=RFN}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
T {R_deg: L=0.52 because the drawn body (L less 0.16 um) must be at least 0.35 um; about 115 ohm with contacts, so R_deg + 2/gm_eff is near 240 ohm; carries no DC} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 150 1 0 {name=R1 W=5 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 170 150 0 0 {name=l9 lab=SP}
C {lab_pin.sym} 230 150 0 1 {name=l10 lab=SN}
C {lab_pin.sym} 200 130 0 0 {name=l11 lab=VSS}
T {Tails: 40 fingers of the VBT unit (W=10 L=0.15 at 50 uA), 2.0 mA each; short L for a low Vdsat} -260 300 0 0 0.2 0.2 {}
T {Each quad side carries the whole tail: no bleeding} -260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 L=0.15 W=400 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l12 lab=SP}
C {lab_pin.sym} -20 240 0 0 {name=l13 lab=VBT}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 1 {name=M4 L=0.15 W=400 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l16 lab=SN}
C {lab_pin.sym} 420 240 0 1 {name=l17 lab=VBT}
C {lab_pin.sym} 380 270 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 380 240 0 0 {name=l19 lab=VSS}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=RFN}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=DP}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=DN}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=VBT}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
