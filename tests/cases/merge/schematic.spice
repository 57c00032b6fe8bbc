.subckt pair ip in op on tail vss
XMp on ip tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1 as=1 pd=1 ps=1
XMn op in tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1 as=1 pd=1 ps=1
.ends pair

.subckt block ip in op on ib vdd vss
xpair ip in op on tail vss pair
* two units in parallel, each its own instance
XMu1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1 as=1 pd=1 ps=1
XMu2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1 as=1 pd=1 ps=1
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1
XR1 vdd op vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=1 m=1
.ends block
