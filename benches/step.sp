MAMDLE step response with both taps and with each tap alone
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* 200 mV differential EMF step with a 30 ps edge at 1 ns, behind 100 ohm, AC-coupled.
* 100 nF between 50 and 50 ohm is a 10 us time constant, so the step droops 0.01% a nanosecond,
* a tenth of the 1% settling band over the 9 ns record. 1 uF left the solver stuck at ff_cold.
vsp srcp 0 pwl(0 -50m 1n -50m 1.03n 50m)
vsn srcn 0 pwl(0 50m 1n 50m 1.03n -50m)
rsp srcp cp 50
rsn srcn cn 50
ccp cp inp 100n
ccn cn inn 100n

* LOAD
rload outp outn 100

* SOLVER
* With 100 nF on the pins a tenth of a microvolt of Newton noise is a current of microamps at a
* 2 ps step, so the default 1 pA current tolerance is never met and the time step collapses from
* t = 0. 100 pA is still a millionth of the smallest branch current that a figure rests on.
.options abstol=1e-10

.include tap_codes.inc

* POWER-DOWN
* pd held low through 1k, as a CMOS driver holds it
rpd pd 0 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.control
set num_threads=1
set filetype=binary
save v(srcp) v(srcn) v(outp) v(outn)

* BOTH TAPS AT FULL CODE
tran 2p 9n 0 2p
let vin = v(srcp)-v(srcn)
let vout = v(outp)-v(outn)
write step_both.raw vin vout

* LF TAP ALONE
alter rhfup = 1e12
alter rhfdown = 1
tran 2p 9n 0 2p
let vin = v(srcp)-v(srcn)
let vout = v(outp)-v(outn)
write step_lf.raw vin vout

* HF TAP ALONE
alter rhfup = 1
alter rhfdown = 1e12
alter rlfup = 1e12
alter rlfdown = 1
tran 2p 9n 0 2p
let vin = v(srcp)-v(srcn)
let vout = v(outp)-v(outn)
write step_hf.raw vin vout
.endc
.end
