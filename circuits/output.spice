.subckt output ip in outp outn ib vdd vss

* PAIR
* 100 um at 50 uA/um: 34 mS a side into 25 ohm, gain near 0.85
XMp outn ip tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMn outp in tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* BACK-TERMINATION
* four units a side, 50 ohm
XRop vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
XRon vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4

* OUTPUT POLE
* 1.1 pF a side puts the pole near 5 GHz with 25 ohm, which holds down the LF loop's
* third-harmonic peak from outside the loop. The 21.9 um MIM gives 0.98 pF, and the drawn block's
* own wiring on each output the rest: 125 fF with outp to outn counted twice, of which about 43 fF is
* Magic counting the m4 over the MIM as overlap to its m3 plate.
XCop outp vss sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 mult=1 m=1
XCon outn vss sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 mult=1 m=1

* TAIL MIRROR
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 100x for 10 mA
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1 m=1
.ends output
