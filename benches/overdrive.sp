MAMDLE overdriven input: PRBS7 at 5 Gb/s through the bench channel, 1.6 Vpp then the normal 400 mVpp
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}
.include channel.spice
.include prbs7_overdrive_5g.inc

* SOURCE
* 3.2 Vpp differential EMF behind 100 ohm (1.6 Vpp into a matched load) for 381 bits, then 800 mVpp
* (400 mVpp) for 381 bits, on the eye bench's pattern, channel and coupling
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
save v(outp) v(outn)
tran 2p 152.4n 0 2p
let vout = v(outp)-v(outn)
write overdrive.raw vout
.endc
.end
