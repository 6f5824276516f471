v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: mirrors from IREF, replica common modes, VDD/2 reference, power-down switches} -560 -560 0 0 0.3 0.3 {}
T {Every branch runs 50 uA but the LO one (200 uA). EN low dumps IREF to VSS and parks each bias at its off rail.} -560 -520 0 0 0.2 0.2 {}
T {Master diode: W=5 L=0.5 at 50 uA, in two fingers like M1 and M4 for their common centroid} -560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=M0 L=0.5 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -420 -150 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -380 -120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -150 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M1 L=0.5 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -180 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=VSS}
T {PB: wide PMOS at 1.6 uA/um, Vdsat near 0.12 V, so the replica feeds keep headroom under VLOCM} -560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M2 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} -180 -370 0 1 {name=l11 lab=PB}
C {lab_pin.sym} -180 -400 0 1 {name=l12 lab=VDD}
T {VBP: diode of two load-unit fingers (W=3 L=0.5 at 25 uA each)} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=0.5 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 20 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M4 L=0.5 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 20 -120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M5 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 220 -370 0 1 {name=l23 lab=VRFCM}
C {lab_pin.sym} 220 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M6 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=VBT}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=0.5 W=128 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 620 -370 0 1 {name=l31 lab=VLOCM}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M8 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=VBL}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M9 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=VDD}
T {VRFCM diode: W=2 against the gm devices' 240/40 = 6, so the gm sources sit its extra Vov above SRF;} 160 -300 0 0 0.2 0.2 {}
T {that share of the source level follows the devices, not the resistor corner} 160 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M10 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l41 lab=VRFCM}
C {lab_pin.sym} 180 -150 0 0 {name=l42 lab=VRFCM}
C {lab_pin.sym} 220 -120 0 1 {name=l43 lab=SRF}
C {lab_pin.sym} 220 -150 0 1 {name=l44 lab=VSS}
T {Source level near 0.19 V with M10: tail Vdsat plus the signal swing} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 30 0 0 {name=R1 W=1 L=6.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l45 lab=SRF}
C {lab_pin.sym} 220 60 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 200 30 0 0 {name=l47 lab=VSS}
T {gm replica cascode, 1/40 of the gm device, holds the tail unit's drain at the tails' source level} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M11 L=0.18 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l48 lab=VBT}
C {lab_pin.sym} 380 -150 0 0 {name=l49 lab=VRFCM}
C {lab_pin.sym} 420 -120 0 1 {name=l50 lab=XT}
C {lab_pin.sym} 420 -150 0 1 {name=l51 lab=VSS}
T {Tail unit W=10 L=0.15 at 50 uA} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M12 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l52 lab=XT}
C {lab_pin.sym} 380 50 0 0 {name=l53 lab=VBT}
C {lab_pin.sym} 420 80 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l55 lab=VSS}
T {VLOCM diode: a quad device at about seven times the switches' density at the LO crossing. Its extra Vov} 560 -300 0 0 0.2 0.2 {}
T {lifts the quad sources, and grows when hot or slow as the gm devices' Vdsat does} 560 -285 0 0 0.2 0.2 {}
T {200 uA, four units, so VLOCM charges the limiter coupling caps well before LO_EN} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M13 L=0.15 W=1.8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l56 lab=VLOCM}
C {lab_pin.sym} 580 -150 0 0 {name=l57 lab=VLOCM}
C {lab_pin.sym} 620 -120 0 1 {name=l58 lab=SLO}
C {lab_pin.sym} 620 -150 0 1 {name=l59 lab=VSS}
T {Quad source level near 0.19 V} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 30 0 0 {name=R2 W=4 L=12 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=SLO}
C {lab_pin.sym} 620 60 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 600 30 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M14 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l63 lab=VBL}
C {lab_pin.sym} 780 -150 0 0 {name=l64 lab=VBL}
C {lab_pin.sym} 820 -120 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M15 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l67 lab=VBN}
C {lab_pin.sym} 980 -150 0 0 {name=l68 lab=VBN}
C {lab_pin.sym} 1020 -120 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l70 lab=VSS}
T {VDD/2: two matched 77 kohm, switched at the bottom} 1160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -400 0 0 {name=R3 L=70 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1200 -370 0 0 {name=l72 lab=VREF}
C {lab_pin.sym} 1180 -400 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -250 0 0 {name=R4 L=70 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l74 lab=VREF}
C {lab_pin.sym} 1200 -220 0 0 {name=l75 lab=RB}
C {lab_pin.sym} 1180 -250 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -100 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l77 lab=RB}
C {lab_pin.sym} 1160 -100 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 1200 -70 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1200 -100 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l81 lab=VREF}
C {lab_pin.sym} 1400 -220 0 0 {name=l82 lab=VSS}
T {Power-down: IREF dumped, PMOS gates pulled up, NMOS gates pulled down} -560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l83 lab=IREF}
C {lab_pin.sym} -420 400 0 0 {name=l84 lab=EN_B}
C {lab_pin.sym} -380 430 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -380 400 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} -220 400 0 0 {name=l88 lab=EN}
C {lab_pin.sym} -180 430 0 1 {name=l89 lab=PB}
C {lab_pin.sym} -180 400 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l93 lab=VBP}
C {lab_pin.sym} 20 400 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l95 lab=VRFCM}
C {lab_pin.sym} 180 400 0 0 {name=l96 lab=EN_B}
C {lab_pin.sym} 220 430 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l99 lab=VBT}
C {lab_pin.sym} 380 400 0 0 {name=l100 lab=EN_B}
C {lab_pin.sym} 420 430 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l103 lab=VLOCM}
C {lab_pin.sym} 580 400 0 0 {name=l104 lab=EN_B}
C {lab_pin.sym} 620 430 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l107 lab=VBL}
C {lab_pin.sym} 780 400 0 0 {name=l108 lab=EN_B}
C {lab_pin.sym} 820 430 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l111 lab=VBN}
C {lab_pin.sym} 980 400 0 0 {name=l112 lab=EN_B}
C {lab_pin.sym} 1020 430 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l114 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=EN_B}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VBT}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VBP}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VBL}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VBN}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VRFCM}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=VLOCM}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=VREF}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=VSS}
