.subckt bias ib_pre ib_buf ib_lf ib_hf ib_out pd pdb vdd vss

* BETA MULTIPLIER

* W/L = 16 at 88 uA puts the core in moderate inversion. Its current then rises less than 1/(mu R^2)
* at slow and hot corners, which is what the wide signal pairs need to hold their g R: the loop margin
* spreads under 1 dB over the locked corners and crossing rows, against 3.7 dB with a short-channel core.
* L = 2 for matching, since every loop current follows this core.
Xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* K = 4
Xwide pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* 1.06 kohm sets 88 uA a branch at tt, and the 2.85 um width keeps edge variation small
Xres degen vss vss sky130_fd_pr__res_high_po w=2.85 l=8.05

* Wide, so that the diode drop leaves Xwide its drain headroom at ss_cold. L = 1 holds the output
* currents' mismatch near 2.3% (6% at L = 0.5 cost 1 dB of loop margin). L = 2 gave 2.0% but left the
* core no headroom at ss_cold.
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
Xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* OUTPUTS
* 1.21 times the mirror device, 106 uA each at tt, and four times that for the preamp and the buffer,
* whose mirror gates must recover fast after a large step. The taps' sources are set apart because their
* full-code loop gain is a design value: 1.3 times the first cut's, with LF at 1.48 times HF, which
* centres the combined peak near 2.5 GHz.
Xpre ib_pre pbias vdd vdd sky130_fd_pr__pfet_01v8 w=774.8 l=1 nf=64 ad=112.4 as=115.9 pd=793.6 ps=818.4
Xbuf ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=774.8 l=1 nf=64 ad=112.4 as=115.9 pd=793.6 ps=818.4
Xlf ib_lf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=283.3 l=1 nf=24 ad=41.1 as=44.5 pd=290.4 ps=314.6
Xhf ib_hf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=191.4 l=1 nf=16 ad=27.75 as=31.2 pd=196 ps=220.5
Xout ib_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=193.7 l=1 nf=16 ad=28.09 as=31.6 pd=198.4 ps=223.2

* START-UP

* Long and narrow to hold the idle pull-up current at 1 to 2 uA. Its gate is pd, so the branch draws
* nothing in power-down.
Xpullup start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Holds start below 15 mV against the pull-up once nbias is up
Xsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drives current from pbias into nbias while start is high. Its source is on nbias, so it is firmly off
* (Vgs about -0.9 V) once the core runs.
Xinject pbias start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* pd high holds nbias and every mirror gate downstream at vss and pbias at vdd. No switch carries a
* bias current with pd low, so each is sized only to hold its node against leakage.
Xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start low, so that Xinject stays off while nbias and pbias are held
Xstartoff start pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnoff nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpoff pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one clamp a mirror gate
Xcpre ib_pre pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcbuf ib_buf pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclf ib_lf pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xchf ib_hf pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcout ib_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
