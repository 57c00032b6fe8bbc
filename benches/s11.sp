MAMDLE input return loss
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* 100 ohm differential, AC-coupled as on the board
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp cp 50
rsn srcn cn 50
ccp cp inp 10n
ccn cn inn 10n

* LOAD
rload outp outn 100

.include tap_codes.inc

* POWER-DOWN
* pd held low through 1k, as a CMOS driver holds it
rpd pd 0 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.control
set num_threads=1
ac dec 100 10meg 2.5g
* differential impedance at the pins against 100 ohm
let ipin = (v(srcp)-v(cp))/50
let zin = (v(inp)-v(inn))/ipin
let s11 = db((zin-100)/(zin+100))
meas ac s11_sweep_db max s11 from=10meg to=2.5g
* the sweep stops one step short of 2.5 GHz, so the band's edge takes a point of its own
ac lin 1 2.5g 2.5g
let ipin = (v(srcp)-v(cp))/50
let zin = (v(inp)-v(inn))/ipin
let s11_2g5_db = db((zin-100)/(zin+100))
let s11_db = (s11_2g5_db + ac1.s11_sweep_db + abs(s11_2g5_db - ac1.s11_sweep_db))/2
print s11_2g5_db s11_db
.endc
.end
