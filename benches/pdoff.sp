MAMDLE supply current in power-down
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* quiet 100 ohm differential source, AC-coupled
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
* The circuit runs for 20 ns, then pd rises through 1k with a 1 ns edge. Starting from the running
* state shows that the bias and its start-up really let go, which an operating point taken with pd
* high would assume.
vpd pdset 0 pwl(0 0 20n 0 21n {vdd})
rpd pd pdset 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.control
set num_threads=1
set filetype=binary
save i(vdd) v(pd)
tran 1n 2u 0 5n
meas tran supply_on avg i(vdd) from=5n to=20n
meas tran supply_off avg i(vdd) from=1.8u to=2u
let on_ma = -supply_on * 1e3
let off_ua = -supply_off * 1e6
echo "on_current_ma = $&on_ma"
echo "off_current_ua = $&off_ua"
.endc
.end
