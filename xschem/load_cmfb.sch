v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF loads with common-mode sense, Miller compensation and wake clamp} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -40 -440 0 0 {name=p1 lab=IFP}
C {iopin.sym} -40 -410 0 0 {name=p2 lab=IFN}
C {iopin.sym} -40 -380 0 0 {name=p3 lab=VBP}
C {iopin.sym} -40 -350 0 0 {name=p4 lab=VCMFB}
C {iopin.sym} -40 -320 0 0 {name=p5 lab=VSNS}
C {iopin.sym} -40 -290 0 0 {name=p6 lab=CLAMP}
C {iopin.sym} -40 -260 0 0 {name=p7 lab=CLAMP_B}
C {iopin.sym} -40 -230 0 0 {name=p8 lab=VDD}
C {iopin.sym} -40 -200 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MBIASP L=0.5 W=180 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fixed share: 60 unit fingers (W=3 L=0.5, 25 uA a finger in the reference), about 1.4 mA} 290 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MBIASN L=0.5 W=180 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -370 0 1 {name=l7 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 920 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W=3 a finger keeps Vdsat at 0.34 V at ss_hot, 0.16 V under the IF crest} 990 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MSTEERP L=0.5 W=84 nf=28 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 220 -220 0 1 {name=l11 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {steered share: 28 unit fingers, about 0.6 mA} 290 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MSTEERN L=0.5 W=84 nf=28 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -250 0 0 {name=l14 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 920 -220 0 1 {name=l15 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 920 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {28 rather than 20 fingers lift VCMFB to 0.33 V at ss_cold, so the amplifier output stays saturated} 990 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -80 0 0 {name=RSENSEP W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -110 0 1 {name=l17 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 200 -50 0 1 {name=l18 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 180 -80 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {CM sense, 41k: about 6 times the PMOS ro} 290 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 -80 0 0 {name=RSENSEN W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -110 0 1 {name=l20 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 900 -50 0 1 {name=l21 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 880 -80 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {CM sense, 41k} 990 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 60 0 0 {name=CBYPP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 30 0 1 {name=l23 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 200 90 0 1 {name=l24 sig_type=std_logic lab=VSNS}
T {sense bypass, 9 fF: moves the sense-network lag above the crossover} 290 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 60 0 0 {name=CBYPN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l25 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 900 90 0 1 {name=l26 sig_type=std_logic lab=VSNS}
T {sense bypass, 9 fF} 990 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CCOMPP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l27 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 200 230 0 1 {name=l28 sig_type=std_logic lab=VCMFB}
T {Miller compensation of the CM loop, 98 fF a side} 290 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CCOMPN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l29 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 900 230 0 1 {name=l30 sig_type=std_logic lab=VCMFB}
T {Miller compensation, 98 fF} 990 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 340 0 0 {name=RZEROP W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 310 0 1 {name=l31 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 200 370 0 1 {name=l32 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 180 340 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {20k: zero near 150 MHz. At 250 MHz the IF then sees far less than the bare 72 fF} 290 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 340 0 0 {name=RZERON W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 310 0 1 {name=l34 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 900 370 0 1 {name=l35 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 880 340 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {20k nulling resistor} 990 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MCLAMPN L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l37 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 180 500 0 0 {name=l38 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 220 530 0 1 {name=l39 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 220 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wake clamp, IFP to IFN only. lvt: 540 ohm at ss_cold, where nfet_01v8 gives 3.9k} 290 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MCLAMPP L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l41 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 880 500 0 0 {name=l42 sig_type=std_logic lab=CLAMP_B}
C {lab_pin.sym} 920 530 0 1 {name=l43 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 920 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {carries the clamp near the top of the IF swing} 990 480 0 0 0.3 0.3 {}
