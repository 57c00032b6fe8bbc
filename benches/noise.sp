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

* TAP CODES
* every code pin through 1k to its tap's setting node, which the control block can move
rlc0 lf_code0 lfset 1k
rlc1 lf_code1 lfset 1k
rlc2 lf_code2 lfset 1k
rlc3 lf_code3 lfset 1k
rhc0 hf_code0 hfset 1k
rhc1 hf_code1 hfset 1k
rhc2 hf_code2 hfset 1k
rhc3 hf_code3 hfset 1k
rlfup lfset vdd 1
rlfdown lfset 0 1e12
rhfup hfset vdd 1
rhfdown hfset 0 1e12

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 vdd 0 mamdle

.control
set num_threads=1
noise v(outp,outn) vin dec 50 10meg 5g
setplot noise2
let in_rms_uv = inoise_total*1e6
let out_rms_uv = onoise_total*1e6
print in_rms_uv out_rms_uv
.endc
.end
