.subckt bias ib_pre ib_buf ib_lf ib_hf ib_out vdd vss

* BETA MULTIPLIER

* L = 0.15 as in the signal pairs, so that its gm tracks theirs. 1 um fingers at 50 uA/um keep it in strong inversion.
Xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* Four times the diode (K = 4) for gm = 1/R in the square law. The short channel gives gm R = 0.70 instead,
* which holds within 2% over the corners.
Xwide pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* 1.06 kohm sets 100 uA a branch at tt, and the 2.85 um width keeps edge variation small
Xres degen vss vss sky130_fd_pr__res_high_po w=2.85 l=8.05

* Wide, so that the diode drop leaves Xwide 0.42 V of drain headroom at ss_cold (Vdsat 0.08 V)
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* OUTPUTS

* Copies of the mirror device, 100 uA each. Vdsat is 0.21 V at worst, so they hold up to 1.0 V at 1.71 V.
* The two tap sources are kept apart because their ratio is a design value: ib_lf is 1.48 times the
* others, which centres the combined peak near 2.47 GHz.
Xpre ib_pre pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xbuf ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xlf ib_lf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=59.2 l=0.5 nf=4 ad=8.584 as=12.88 pd=60.36 ps=90.54
Xhf ib_hf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xout ib_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* START-UP

* Long and narrow to hold the idle pull-up current at 1 to 2 uA
Xpullup start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Holds start below 15 mV against the pull-up once nbias is up
Xsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drives current from pbias into nbias while start is high. Its source is on nbias, so it is firmly off
* (Vgs about -0.9 V) once the core runs.
Xinject pbias start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
