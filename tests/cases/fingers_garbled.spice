X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=3.0 as=two ps=5.0 w=5 l=0.15
