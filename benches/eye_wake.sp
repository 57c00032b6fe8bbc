MAMDLE eye just after wake-up, the pins' common mode 10 mV low
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}
.include channel.spice
.include prbs7_5g.inc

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

* WAKE-UP ERROR
* After a wake-up the coupling capacitors still hold the keeper's common mode, which relaxes towards the
* divider's with about 150 us. The pins start 10 mV under their normal common mode, the most that the
* wake-up row allows, and in the direction that takes PRE1's tail headroom. The tail currents are within
* a few hundredths of a percent of their final values 2 us after waking, so no error is imposed on them.
.param vcmic=0
.ic v(inp)={vcmic} v(inn)={vcmic}

.control
set num_threads=1
set filetype=binary

* NORMAL COMMON MODE
op
let normal = (v(inp)+v(inn))/2
let vic = normal - 0.01
set normal = "$&normal"
alterparam vcmic = $&vic
reset

save v(outp) v(outn) v(vdd) i(vdd) v(inp) v(inn)
tran 4p 50.8n 0 4p
let cm_imposed_mv = ((v(inp)[0] + v(inn)[0])/2 - $normal) * 1e3
echo "cm_imposed_mv = $&cm_imposed_mv"
let vout = v(outp)-v(outn)
write eye.raw vout
meas tran supply_current avg i(vdd) from=10n to=50.8n
meas tran supply_voltage avg v(vdd) from=10n to=50.8n
let power_mw = -supply_current*supply_voltage*1e3
print power_mw
.endc
.end
