.subckt preamp inp inn sp sn ib pd pdb vdd vss

* INPUT TERMINATION
* four 200 ohm units a side give 50 ohm, matched to the 100 ohm differential source
XRtp inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
XRtn inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4

* COMMON-MODE DIVIDER
* 10k over 32k sets 0.76 vdd, which keeps PRE1's tail out of triode at ss_hot_low. Drawn as series
* units of 21.5 and 27.5 um. Each unit brings its own contact heads of about 220 ohm, so both legs are
* about 3% high and vcm moves by 0.2%.
XRcmt1 dtop cmt vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRcmt2 cmt vcm vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRcmb1 vcm cmb1 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb2 cmb1 cmb2 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb3 cmb2 cmb3 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb4 cmb3 cmb4 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRcmb5 cmb4 dbot vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1

* DIVIDER SWITCHES
* One a leg, so that neither leg can pull vcm to its rail in power-down. Each drops about 1.3 mV at
* the 51 uA of ss_hot_low, under the 2 mV that would start to eat PRE1's tail headroom. The top switch is
* at L = 0.25: at 0.15 it leaked 0.17 uA at ff, 85 C into the top leg in power-down, and the keeper's
* 76 kohm turned that into an 11 mV common-mode error at wake-up. At 0.25 it leaks 40 pA there.
XSdt dtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XSdb dbot pdb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* KEEPER
* Ten times the divider in the divider's own units (20 over 50), always on: about 4.3 uA holds the
* pins' common mode within a few mV of the divider's in power-down, so the outside coupling capacitors
* keep their charge and need not recharge through the divider's 7.6 kohm on wake-up.
XRkt1 vdd kt1 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt2 kt1 kt2 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt3 kt2 kt3 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt4 kt3 kt4 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt5 kt4 kt5 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt6 kt5 kt6 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt7 kt6 kt7 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt8 kt7 kt8 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt9 kt8 kt9 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt10 kt9 kt10 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt11 kt10 kt11 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt12 kt11 kt12 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt13 kt12 kt13 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt14 kt13 kt14 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt15 kt14 kt15 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt16 kt15 kt16 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt17 kt16 kt17 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt18 kt17 kt18 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt19 kt18 kt19 vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkt20 kt19 vcm vss sky130_fd_pr__res_high_po w=1.41 l=21.5 mult=1 m=1
XRkb1 vcm kb1 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb2 kb1 kb2 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb3 kb2 kb3 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb4 kb3 kb4 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb5 kb4 kb5 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb6 kb5 kb6 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb7 kb6 kb7 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb8 kb7 kb8 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb9 kb8 kb9 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb10 kb9 kb10 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb11 kb10 kb11 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb12 kb11 kb12 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb13 kb12 kb13 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb14 kb13 kb14 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb15 kb14 kb15 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb16 kb15 kb16 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb17 kb16 kb17 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb18 kb17 kb18 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb19 kb18 kb19 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb20 kb19 kb20 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb21 kb20 kb21 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb22 kb21 kb22 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb23 kb22 kb23 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb24 kb23 kb24 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb25 kb24 kb25 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb26 kb25 kb26 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb27 kb26 kb27 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb28 kb27 kb28 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb29 kb28 kb29 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb30 kb29 kb30 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb31 kb30 kb31 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb32 kb31 kb32 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb33 kb32 kb33 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb34 kb33 kb34 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb35 kb34 kb35 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb36 kb35 kb36 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb37 kb36 kb37 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb38 kb37 kb38 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb39 kb38 kb39 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb40 kb39 kb40 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb41 kb40 kb41 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb42 kb41 kb42 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb43 kb42 kb43 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb44 kb43 kb44 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb45 kb44 kb45 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb46 kb45 kb46 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb47 kb46 kb47 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb48 kb47 kb48 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb49 kb48 kb49 vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
XRkb50 kb49 vss vss sky130_fd_pr__res_high_po w=1.41 l=27.5 mult=1 m=1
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
* give the 273.2 fF of an 11.5 um MIM alone. The wiring is 76.0 fF (ap and an to every net but the
* other side, plus twice their coupling, mean of the two), and 9.74 um gives
* 2 x 9.74^2 + 0.76 x 9.74 = 197.1 fF.
XCap ap vss sky130_fd_pr__cap_mim_m3_1 w=9.74 l=9.74 mult=1 m=1
XCan an vss sky130_fd_pr__cap_mim_m3_1 w=9.74 l=9.74 mult=1 m=1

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
