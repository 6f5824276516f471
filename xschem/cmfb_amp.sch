v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CM error amplifier: VSNS on the diode side, so VCMFB rises with the IF common mode} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -40 -440 0 0 {name=p1 lab=VSNS}
C {iopin.sym} -40 -410 0 0 {name=p2 lab=VREF}
C {iopin.sym} -40 -380 0 0 {name=p3 lab=VCMFB}
C {iopin.sym} -40 -350 0 0 {name=p4 lab=VBN}
C {iopin.sym} -40 -320 0 0 {name=p5 lab=EN}
C {iopin.sym} -40 -290 0 0 {name=p6 lab=EN_B}
C {iopin.sym} -40 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -40 -230 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MMIR L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {one load unit (W=3 L=0.5) at 6 uA} 290 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MOUT L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l6 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 920 -370 0 1 {name=l7 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 920 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {one load unit} 990 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MINS L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 220 -220 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lvt in weak inversion at 6 uA: the tail node stays at 0.2 V at ss_cold} 290 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -250 0 0 {name=MINR L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l13 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 880 -250 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 -220 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {W=5 L=1 for matching: 7 mV sigma of IF common-mode error} 990 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MTAIL1 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -100 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -70 0 1 {name=l19 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail: four VBN unit fingers in series carry 12.5 uA} 290 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MTAIL2 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l21 sig_type=std_logic lab=T1}
C {lab_pin.sym} 180 20 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 50 0 1 {name=l23 sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {the low tail current puts the loop crossover at 66 to 95 MHz} 290 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MTAIL3 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l25 sig_type=std_logic lab=T2}
C {lab_pin.sym} 180 140 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 170 0 1 {name=l27 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 140 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {series unit} 290 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MTAIL4 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l29 sig_type=std_logic lab=T3}
C {lab_pin.sym} 180 260 0 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {series unit} 290 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MENN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 -100 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -70 0 1 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 -100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {passes VBN to the tail while EN is high} 990 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 20 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 20 0 0 {name=l38 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 920 50 0 1 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 20 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {PMOS half of the VBN pass gate} 990 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 140 0 0 {name=l42 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 920 170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 140 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {tail off while EN is low} 990 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPRE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 290 0 1 {name=l47 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 920 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {holds VCMFB at VDD, the power-down level of VBP, while EN is low} 990 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CREF model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l49 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 430 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {0.2 pF: VREF comes from a 39k divider, which would follow the loop through the pair and lose 7 deg. 8 ns with the divider} 290 380 0 0 0.3 0.3 {}
