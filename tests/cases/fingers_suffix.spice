* two dummy fingers tied to VSS, whose source is the whole ground net
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=2.0 as=243.79401 ps=1.63554k w=5 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=1.0 as=1.0 ps=2.0 w=5 l=0.15
