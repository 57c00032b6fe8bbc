MAMDLE operating point with both taps at full code, every device's current saved
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* pins terminated by a quiet 100 ohm source, AC-coupled as on the board
rsp 0 cp 50
rsn 0 cn 50
ccp cp inp 10n
ccn cn inn 10n

* LOAD
rload outp outn 100

.include tap_codes.inc

* POWER-DOWN
* pd held low through 1k, as a CMOS driver holds it
rpd pd 0 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.options savecurrents

.control
set num_threads=1
set filetype=binary
* from a transient, because a bare operating point can miss the start-up
tran 20n 4u 0 20n
meas tran supply_current avg i(vdd) from=3.5u to=4u
let supply_ma = -supply_current*1e3
print supply_ma
write supply_op.raw
.endc
.end
