.subckt buffer sp sn lp ln ib vdd vss

* PAIR
* Low threshold, 128 um at 16 uA/um: 30 mS a side at tt, far below the gm peak, so the reference
* current still moves g_b at ss_hot_low. Drains crossed so lp follows sp.
XMp ln sp tail vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
XMn lp sn tail vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* TAIL MIRROR
* 6.25 uA/um in both keeps the tail's Vdsat near 0.15 V at ss_hot_low. The diode takes 400 uA
* because a large step lifts the tail node by 70 mV, and the tail's Cgd throws that onto this gate:
* at 100 uA the gate took 3 ns to recover and the step response a 1% tail past 6 ns.
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* 10.75x for 4.3 mA
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=688 l=0.5 nf=172 ad=99.76 as=100.92 pd=737.88 ps=746.46
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1 m=1

* SUPPLY DECOUPLING
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1 m=1
.ends buffer
