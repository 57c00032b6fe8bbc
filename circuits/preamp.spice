.subckt preamp inp inn sp sn ib vdd vss

* INPUT TERMINATION
* four 200 ohm units a side give 50 ohm, matched to the 100 ohm differential source
XRtp inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
XRtn inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4

* COMMON-MODE DIVIDER
* 10k over 32k sets 0.76 vdd, which keeps PRE1's tail out of triode at ss_hot_low. Drawn as series
* units of 21.5 and 27.5 um. Each unit brings its own contact heads of about 220 ohm, so both legs are
* about 3% high and vcm moves by 0.2%.
XRcmt1 vdd cmt vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRcmt2 cmt vcm vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRcmb1 vcm cmb1 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb2 cmb1 cmb2 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb3 cmb2 cmb3 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb4 cmb3 cmb4 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb5 cmb4 vss vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
* 2 pF holds vcm quiet above 10 MHz
XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1 m=1

* PRE1
* 140 um at 29 uA/um gives 33 mS a side, which holds input-referred noise near 430 uV
XM1p an inp t1 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
XM1n ap inn t1 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
* three units a side, 67 ohm: gain near 2.2
XR1p vdd ap vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=3 m=3
XR1n vdd an vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=3 m=3

* PRE2
* 2 mA a side at 0.35 V overdrive keeps PRE2 linear at the equalised peak swing. Low threshold,
* because its gate sits on PRE1's load and its tail needs the room at ss_hot_low.
XM2p sn ap t2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2n sp an t2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* R_S: two units a side, 100 ohm, shared with the taps
XRsp vdd sp vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=2 m=2
XRsn vdd sn vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=2 m=2

* PRE1 OUTPUT POLE
* 0.27 pF a side puts a pole near 6 GHz outside the loops, so the LF loop's third-harmonic
* peak is held 7 dB down at the cost of 0.5 dB of boost. Each MIM and the drawn wiring on its node
* give the 273.2 fF of an 11.5 um MIM alone. The wiring is 70.4 fF (ap and an to every net but the
* other side, plus twice their coupling, mean of the two), and 9.88 um gives
* 2 x 9.88^2 + 0.76 x 9.88 = 202.7 fF.
XCap ap vss sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88 mult=1 m=1
XCan an vss sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88 mult=1 m=1

* TAIL MIRROR
* 96 um diode takes ib = 400 uA at 4.2 uA/um, low enough for a 0.18 V Vdsat at ss_hot_low. The
* current is high so that the 11 pF of tail gates recovers within a nanosecond after a large step.
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
* 20x for 8 mA
XMt1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=1920 l=0.5 nf=192 ad=278.4 as=279.85 pd=1975.7 ps=1986.0
* 10x for 4 mA
XMt2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.5 nf=96 ad=139.2 as=140.65 pd=988.1 ps=998.4
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1 m=1
.ends preamp
