MAMDLE S21 with both taps and with the LF tap alone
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
set filetype=binary

* BOTH TAPS AT FULL CODE
ac dec 100 10meg 20g
let s21 = 2*(v(outp)-v(outn))
write ac_both.raw s21

* LF TAP ALONE
alter rhfup = 1e12
alter rhfdown = 1
ac dec 100 10meg 20g
let s21 = 2*(v(outp)-v(outn))
write ac_lf.raw s21
.endc
.end
