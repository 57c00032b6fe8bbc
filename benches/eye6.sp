MAMDLE eye, PRBS7 at 6 Gb/s through the bench channel
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}
.include channel.spice
.include prbs7_6g.inc

* SOURCE
* 800 mVpp differential EMF behind 100 ohm, so 400 mVpp into a matched load
rsp srcp chp 50
rsn srcn chn 50
xchannel chp chn rxp rxn channel
ccp rxp inp 10n
ccn rxn inn 10n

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
save v(outp) v(outn) v(vdd) i(vdd)
tran 4p 42.34n 0 4p
let vout = v(outp)-v(outn)
write eye.raw vout
meas tran supply_current avg i(vdd) from=10n to=42.34n
meas tran supply_voltage avg v(vdd) from=10n to=42.34n
let power_mw = -supply_current*supply_voltage*1e3
print power_mw
.endc
.end
