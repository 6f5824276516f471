v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML LO limiter driving the switching quad gates through MIM coupling} -1300 -560 0 0 0.3 0.3 {}
T {One stage: the swing is set by the quad gate capacitance, so every tail finger goes to the driver} -1300 -520 0 0 0.2 0.2 {}
C {iopin.sym} -1300 -440 0 0 {name=p1 lab=LOP}
C {iopin.sym} -1300 -410 0 0 {name=p2 lab=LON}
C {iopin.sym} -1300 -380 0 0 {name=p3 lab=LOP_I}
C {iopin.sym} -1300 -350 0 0 {name=p4 lab=LON_I}
C {iopin.sym} -1300 -320 0 0 {name=p12 lab=OP}
C {iopin.sym} -1300 -290 0 0 {name=p13 lab=ON}
C {iopin.sym} -1300 -260 0 0 {name=p5 lab=VBL}
C {iopin.sym} -1300 -230 0 0 {name=p6 lab=VLOCM}
C {iopin.sym} -1300 -200 0 0 {name=p7 lab=EN}
C {iopin.sym} -1300 -170 0 0 {name=p10 lab=EN_B}
C {iopin.sym} -1300 -140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1300 -110 0 0 {name=p9 lab=VSS}
T {OP and ON are ports so that the level above can load them with the wiring it estimates} -1300 -80 0 0 0.2 0.2 {}
T {Input coupling: 2.1 pF, so 95 % of the LO reaches the pair gates; the input swing sets how fully the tail is steered} -1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 -40 0 0 {name=C1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -940 -70 0 1 {name=l1 lab=GP}
C {lab_pin.sym} -940 -10 0 1 {name=l2 lab=LOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -40 0 0 {name=C2 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -820 -70 0 1 {name=l3 lab=GN}
C {lab_pin.sym} -820 -10 0 1 {name=l4 lab=LON}
T {Gate bias: 10 kohm from the tap on the device's own drain side, corner near 5 MHz} -1000 60 0 0 0.2 0.2 {}
T {Each gate takes the tap of its own drain, so the DC loop is negative} -1000 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -940 180 0 0 {name=R1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -940 150 0 1 {name=l5 lab=GP}
C {lab_pin.sym} -940 210 0 1 {name=l6 lab=TAPN}
C {lab_pin.sym} -960 180 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -820 180 0 0 {name=R2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -820 150 0 1 {name=l8 lab=GN}
C {lab_pin.sym} -820 210 0 1 {name=l9 lab=TAPP}
C {lab_pin.sym} -840 180 0 0 {name=l10 lab=VSS}
T {Loads: 0.67 kohm each (0.56 to 0.79 kohm over the corners and crossings)} -200 -420 0 0 0.2 0.2 {}
T {Longer loads lower the output common mode at ss_hot, where the pair reaches triode at the output trough} -200 -390 0 0 0.2 0.2 {}
T {Taps: 20 kohm dividers across the loads, 0.78 of the load drop below VDD} 400 -470 0 0 0.2 0.2 {}
T {The inputs follow the outputs' common mode and VDD rather than the quad's bias, so the pair keeps its room at every corner} 400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -360 0 0 {name=R7 W=0.69 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -390 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 460 -330 0 1 {name=l52 lab=TAPN}
C {lab_pin.sym} 440 -360 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 -260 0 0 {name=R8 W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -290 0 1 {name=l54 lab=TAPN}
C {lab_pin.sym} 460 -230 0 1 {name=l55 lab=ON}
C {lab_pin.sym} 440 -260 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -360 0 0 {name=R9 W=0.69 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -390 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 620 -330 0 1 {name=l58 lab=TAPP}
C {lab_pin.sym} 600 -360 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -260 0 0 {name=R10 W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -290 0 1 {name=l60 lab=TAPP}
C {lab_pin.sym} 620 -230 0 1 {name=l61 lab=OP}
C {lab_pin.sym} 600 -260 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 -280 0 0 {name=R3 W=1.41 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -310 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 -250 0 1 {name=l12 lab=ON}
C {lab_pin.sym} 40 -280 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 -280 0 0 {name=R4 W=1.41 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -310 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 260 -250 0 1 {name=l15 lab=OP}
C {lab_pin.sym} 240 -280 0 0 {name=l16 lab=VSS}
T {Pair: W=60 in 12 fingers, L=0.18 because at L=0.15 its ro shunts the loads as much as they conduct} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=M1 L=0.18 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=l17 lab=ON}
C {lab_pin.sym} 20 -80 0 0 {name=l18 lab=GP}
C {lab_pin.sym} 60 -50 0 1 {name=l19 lab=CS}
C {lab_pin.sym} 60 -80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -80 0 0 {name=M2 L=0.18 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -110 0 1 {name=l21 lab=OP}
C {lab_pin.sym} 220 -80 0 0 {name=l22 lab=GN}
C {lab_pin.sym} 260 -50 0 1 {name=l23 lab=CS}
C {lab_pin.sym} 260 -80 0 1 {name=l24 lab=VSS}
T {Enable switch: W=80 drops 30 to 50 mV at full current, which leaves the tail more room} -200 0 0 0 0.2 0.2 {}
T {In series with the tail, so VBL stays settled while EN is low and the swing returns within a period} -200 30 0 0 0.2 0.2 {}
T {While EN is low the tail runs through M5 and M6, half into each load, so the output} 400 -170 0 0 0.2 0.2 {}
T {common mode and the quad gates do not move when the LO is enabled} 400 -140 0 0 0.2 0.2 {}
T {Dump pair: W=4, small, because its drains load the LO outputs} 400 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -50 0 1 {name=l43 lab=ON}
C {lab_pin.sym} 420 -20 0 0 {name=l44 lab=EN_B}
C {lab_pin.sym} 460 10 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 460 -20 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l47 lab=OP}
C {lab_pin.sym} 580 -20 0 0 {name=l48 lab=EN_B}
C {lab_pin.sym} 620 10 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 620 -20 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 110 0 0 {name=M3 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 80 0 1 {name=l25 lab=CS}
C {lab_pin.sym} 120 110 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 160 140 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 160 110 0 1 {name=l28 lab=VSS}
T {Tail: 56 fingers of the VBL unit (W=10 L=0.5, 50 uA each), wide for a low Vdsat; 2.5 mA at tt} -200 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 280 0 0 {name=M4 L=0.5 W=560 nf=56 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 250 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 120 280 0 0 {name=l30 lab=VBL}
C {lab_pin.sym} 160 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 160 280 0 1 {name=l32 lab=VSS}
T {Output coupling: 1.35 pF, about 8 times the quad gates and wiring (89 % of the drain swing reaches the gates)} 800 -190 0 0 0.2 0.2 {}
T {Bottom plate (c1) on the drain side} 800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -40 0 0 {name=C3 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 1 {name=l33 lab=LOP_I}
C {lab_pin.sym} 860 -10 0 1 {name=l34 lab=OP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -40 0 0 {name=C4 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 980 -70 0 1 {name=l35 lab=LON_I}
C {lab_pin.sym} 980 -10 0 1 {name=l36 lab=ON}
T {Quad gate bias to VLOCM: 10 kohm, fifteen times the load, so it costs little swing} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 180 0 0 {name=R5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 150 0 1 {name=l37 lab=LOP_I}
C {lab_pin.sym} 860 210 0 1 {name=l38 lab=VLOCM}
C {lab_pin.sym} 840 180 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 180 0 0 {name=R6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 150 0 1 {name=l40 lab=LON_I}
C {lab_pin.sym} 980 210 0 1 {name=l41 lab=VLOCM}
C {lab_pin.sym} 960 180 0 0 {name=l42 lab=VSS}
