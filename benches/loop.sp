MAMDLE return ratio by differential double injection at the buffer gates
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
* pd held low through 1k, as a CMOS driver holds it
rpd pd 0 1k

* INJECTION
* the buffer gate (forward side) is b = s + vinj; the current source drives the S side
vinjp bp sp dc 0 ac 0
vinjn bn sn dc 0 ac 0
iinjp 0 sp dc 0 ac 0
iinjn 0 sn dc 0 ac 0

xdut inp inn outp outn sp sn bp bn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle_split

.control
set num_threads=1
set filetype=binary

* BOTH TAPS AT FULL CODE
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 100 10meg 20g
let tv = -(v(sp)-v(sn))/(v(bp)-v(bn))
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 100 10meg 20g
let iforward = -(i(vinjp)-i(vinjn))
let ireturn = 1 - iforward
let ti = ireturn/iforward
let tr = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
write loop_both.raw tr

* LF TAP ALONE
alter rhfup = 1e12
alter rhfdown = 1
alter iinjp ac = 0
alter iinjn ac = 0
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 100 10meg 20g
let tv = -(v(sp)-v(sn))/(v(bp)-v(bn))
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 100 10meg 20g
let iforward = -(i(vinjp)-i(vinjn))
let ireturn = 1 - iforward
let ti = ireturn/iforward
let tr = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
write loop_lf.raw tr

* HF TAP ALONE
alter rhfup = 1
alter rhfdown = 1e12
alter rlfup = 1e12
alter rlfdown = 1
alter iinjp ac = 0
alter iinjn ac = 0
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 100 10meg 20g
let tv = -(v(sp)-v(sn))/(v(bp)-v(bn))
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 100 10meg 20g
let iforward = -(i(vinjp)-i(vinjn))
let ireturn = 1 - iforward
let ti = ireturn/iforward
let tr = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
write loop_hf.raw tr
.endc
.end
