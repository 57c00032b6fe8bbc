.subckt buffer sp sn lp ln ib vdd vss

* PAIR
* 64 um at 70 uA/um: 25 mS a side at 0.35 V overdrive, drains crossed so lp follows sp
XMp ln sp tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMn lp sn tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* TAIL MIRROR
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 90x for 9 mA
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=720 l=0.5 nf=72 ad=104.4 as=107.3 pd=740.9 ps=761.5
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1 m=1

* SUPPLY DECOUPLING
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1 m=1
.ends buffer
