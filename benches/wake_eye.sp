MAMDLE wake-up from power-down followed by data
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}
.include channel.spice
.include prbs7_wake_5g.inc

* SOURCE
* 800 mVpp differential EMF behind 100 ohm, quiet until 2 us after pd falls
rsp srcp chp 50
rsn srcn chn 50
xchannel chp chn rxp rxn channel
ccp rxp inp 10n
ccn rxn inn 10n

* LOAD
rload outp outn 100

.include tap_codes.inc

* POWER-DOWN
* pd starts high, so the operating point is the powered-down circuit with the coupling capacitors charged
* by the keeper, and falls through 1k with a 1 ns edge at 100 ns
vpd pdset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd pdset 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)
tran 4p 2.1508u 0 4p
let vout = v(outp)-v(outn)
write eye.raw vout
.endc
.end
