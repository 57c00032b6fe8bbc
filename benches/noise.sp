MAMDLE input-referred noise, both taps at full code
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* the EMF floats between two 50 ohm source resistors; 1G holds its DC level
vin srcp srcn dc 0 ac 1
rref srcn 0 1g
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
noise v(outp,outn) vin dec 50 10meg 5g
setplot noise2
let in_rms_uv = inoise_total*1e6
let out_rms_uv = onoise_total*1e6
print in_rms_uv out_rms_uv
.endc
.end
