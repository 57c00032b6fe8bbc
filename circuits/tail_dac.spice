.subckt tail_dac tail code0 code1 code2 code3 ib vss

* REFERENCE
* 8 um diode for ib (97 uA on HF, 144 uA on LF at tt), so each 8.64 um unit carries 1.08 ib and full
* code is 1.56 mA on HF and 2.28 mA on LF
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* UNIT MIRRORS
* one instance a unit so that each draws its own mismatch
XMu0 leg0 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu1 leg1 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu2 leg1 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu3 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu4 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu5 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu6 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu7 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu8 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu9 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu10 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu11 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu12 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu13 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44
XMu14 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.5 nf=2 ad=1.253 as=2.506 pd=9.22 ps=18.44

* CODE SWITCHES
* 2 um a unit keeps each switch under 50 mV at the LF leg current
XMs0 tail code0 leg0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1 tail code1 leg1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2 tail code2 leg2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMs3 tail code3 leg3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends tail_dac
