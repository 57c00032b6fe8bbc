MAMDLE bias reference start-up from a supply ramp and from the zero-current state

* The supply ramps from zero with forced = 0. With forced = 1 it sits at vdd and the core starts off.
.param forced=0
.param vstart={forced*vdd}

* SUPPLY
vsupply vdd 0 pwl(0 {vstart} 1u {vdd})

* POWER-DOWN
* pd held low through 1k; pdb is the block's own output
rpd pd 0 1k

* REFERENCE
xbias ib_pre ib_buf ib_lf ib_hf ib_out pd pdb vdd 0 bias

* LOADS
* nfet diodes like the mirror inputs downstream
vpre ib_pre load_pre 0
vbuf ib_buf load_buf 0
vlf ib_lf load_lf 0
vhf ib_hf load_hf 0
vout ib_out load_out 0
xload_pre load_pre load_pre 0 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xload_lf load_lf load_lf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_hf load_hf load_hf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_out load_out load_out 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* OFF STATE
* Only the uic run takes these as its start. The ramp run holds them during its operating point,
* where they are all zero because the supply starts at zero.
.ic v(vdd)={vstart} v(xbias.pbias)={vstart} v(xbias.nbias)=0 v(xbias.degen)=0 v(xbias.start)=0

.control
set num_threads=1
set filetype=binary

* SUPPLY RAMP
tran 5n 10u 0 20n
let iref = i(vout)
let ib_settled_ua = iref[length(iref) - 1] * 1e6
echo "ib_settled_ua = $&ib_settled_ua"
write startup_ramp.raw iref

* FROM ZERO CURRENT
alterparam forced=1
reset
tran 5n 10u 0 20n uic
let iref = i(vout)
write startup_zero.raw iref
.endc

.end
