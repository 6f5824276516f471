X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=3.0 as=2.0 ps=5.0 l=0.15
