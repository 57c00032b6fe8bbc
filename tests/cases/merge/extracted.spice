* block, extracted by Magic
.subckt block ip in op on ib vdd vss
X0 on ip tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2 l=0.15
X1 tail ip on vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.3 as=0.2 ps=1.2 w=2 l=0.15
X2 on ip tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2 l=0.15
X3 tail ip on vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.3 as=0.2 ps=1.2 w=2 l=0.15
X4 op in tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2 l=0.15
X5 op in tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2 l=0.15
X6 op in tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2 l=0.15
X7 op in tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2 l=0.15
X8 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=3 l=0.5
X9 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=3 l=0.5
X10 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=3 l=0.5
X11 vss ib tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=3 l=0.5
X12 ib ib vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=3 l=0.5
X13 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=3 w=2 l=0.15
X14 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=2 l=0.15
X15 vdd op vss sky130_fd_pr__res_high_po w=5.73 l=2.24
Cw0 op on 1.5e-15
Cw1 ip vss 2e-15
.ends block
