MAMDLE bias: output currents into their mirror diodes, and the LF to HF ratio

* SUPPLY
vsupply vdd 0 pwl(0 0 1u {vdd})

* POWER-DOWN
rpd pd 0 1k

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

.control
set num_threads=1

* The bias sets its own operating point, so its currents are read at the end of a start-up from the ramp.
save i(vpre) i(vbuf) i(vlf) i(vhf) i(vout) i(vsupply)
tran 5n 5u 0 20n
let last = length(time) - 1
let ib_pre_ua = i(vpre)[last] * 1e6
let ib_buf_ua = i(vbuf)[last] * 1e6
let ib_lf_ua = i(vlf)[last] * 1e6
let ib_hf_ua = i(vhf)[last] * 1e6
let ib_out_ua = i(vout)[last] * 1e6
let supply_ua = -i(vsupply)[last] * 1e6
let lf_over_hf = ib_lf_ua / ib_hf_ua
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_lf_ua = $&ib_lf_ua"
echo "ib_hf_ua = $&ib_hf_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "supply_ua = $&supply_ua"
echo "lf_over_hf = $&lf_over_hf"
.endc
.end
