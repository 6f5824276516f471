* two devices of two fingers each, one finger drawn the other way round
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=3.0 as=2.0 ps=5.0 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.0 as=0.25 ps=1.0 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=3.0 as=2.0 ps=5.0 w=5 l=0.5
X3 A B G VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=3.0 as=2.0 ps=5.0 w=5 l=0.15
X4 A G B VSS sky130_fd_pr__res_high_po_0p35 l=3.5
+ mult=1
X5 A G
+ B VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=3.0 as=2.0 ps=5.0 w=2.5 l=0.5
Cw0 A VSS 1.5e-15
.ends cell
