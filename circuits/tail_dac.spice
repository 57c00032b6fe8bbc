.subckt tail_dac tail code0 code1 code2 code3 ib vss

* REFERENCE
* 16 um diode for ib (97 uA on HF, 144 uA on LF at tt), so each 17.28 um unit carries 1.08 ib and full
* code is 1.57 mA on HF and 2.33 mA on LF. At 9 uA/um the units keep their Vdsat near 0.2 V at
* ss_hot_low, where the LF reference is 222 uA.
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* UNIT MIRRORS
* one instance a unit so that each draws its own mismatch
XMu0 leg0 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu1 leg1 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu2 leg1 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu3 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu4 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu5 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu6 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu7 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu8 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu9 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu10 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu11 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu12 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu13 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72
XMu14 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=17.28 l=0.5 nf=2 ad=2.506 as=5.011 pd=17.86 ps=35.72

* CODE SWITCHES
* 4 um a unit keeps each switch under 40 mV at the LF leg current
XMs0 tail code0 leg0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1 tail code1 leg1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMs2 tail code2 leg2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMs3 tail code3 leg3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.ends tail_dac
