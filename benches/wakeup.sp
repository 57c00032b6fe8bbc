MAMDLE wake-up from power-down, no data
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* quiet 100 ohm differential source, AC-coupled through the 10 nF that hold the pins' common mode
rsp inp_src cp 50
rsn inn_src cn 50
vsp inp_src 0 0
vsn inn_src 0 0
ccp cp inp 10n
ccn cn inn 10n

* LOAD
rload outp outn 100

.include tap_codes.inc

* POWER-DOWN
* pd starts high, so the operating point is the powered-down circuit with the coupling capacitors
* charged by the keeper, and falls through 1k with a 1 ns edge at 100 ns. With asleep = 0 it stays low.
.param asleep=1
vpd pdset 0 pwl(0 {asleep*vdd} 100n {asleep*vdd} 101n 0)
rpd pd pdset 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.control
set num_threads=1
set filetype=binary

* NORMAL COMMON MODE
* The pins' own common mode with pd low, which the coupling capacitors take about 750 us to reach
alterparam asleep=0
reset
op
let cm_normal = (v(inp)+v(inn))/2
write wakeup_normal.raw cm_normal

* WAKE-UP
* Each tail current is read at its mirror output device. The devices carry their schematic names in the
* merged extraction, and the core's drawn devices are named by their path with underscores.
alterparam asleep=1
reset
save v(pd) v(inp) v(inn)
+ @m.xdut.xsplit.xpre.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xpre.xmt2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsplit.xcore.xbuf_xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsplit.xcore.xtaplf_xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xcore.xtaplf_xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsplit.xcore.xtaphf_xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xcore.xtaphf_xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsplit.xout.xmt.msky130_fd_pr__nfet_01v8[id]
tran 2n 5.1u 0 5n
let pre1 = @m.xdut.xsplit.xpre.xmt1.msky130_fd_pr__nfet_01v8[id]
let pre2 = @m.xdut.xsplit.xpre.xmt2.msky130_fd_pr__nfet_01v8[id]
let buffer = @m.xdut.xsplit.xcore.xbuf_xmt.msky130_fd_pr__nfet_01v8[id]
let tap_lf = @m.xdut.xsplit.xcore.xtaplf_xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsplit.xcore.xtaplf_xmn.msky130_fd_pr__nfet_01v8[id]
let tap_hf = @m.xdut.xsplit.xcore.xtaphf_xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsplit.xcore.xtaphf_xmn.msky130_fd_pr__nfet_01v8[id]
let output = @m.xdut.xsplit.xout.xmt.msky130_fd_pr__nfet_01v8[id]
let pd = v(pd)
let cm = (v(inp)+v(inn))/2
write wakeup.raw pd cm pre1 pre2 buffer tap_lf tap_hf output
.endc
.end
