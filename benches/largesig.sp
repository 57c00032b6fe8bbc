MAMDLE large-signal gain: stepped sines at 200 MHz and at the S21 peak, beside the small-signal S21
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* Differential EMF behind 100 ohm, AC-coupled as on the board. In the transients it is a sine at fsig
* whose peak steps every `periods` whole periods from t = 0, so each step falls on a zero crossing and
* the coupling capacitors see no DC step. A level is the EMF's peak in V, which equals the swing in Vpp
* into a matched load. The last level is given twice because pwl() extrapolates past its last point.
.param fsig=200meg periods=2
bstep level 0 V = floor(time*fsig/periods)
bamp amplitude 0 V = pwl(v(level), 0,0.005, 1,0.01, 2,0.02, 3,0.03, 4,0.04, 5,0.05, 6,0.07, 7,0.1, 8,0.15,
+ 9,0.2, 10,0.25, 11,0.3, 12,0.4, 13,0.5, 14,0.6, 15,0.8, 16,1.0, 17,1.2, 18,1.2)
bemf emf 0 V = v(amplitude)*sin(2*pi*fsig*time)
vfreq freq 0 {fsig}
esp emfp 0 emf 0 0.5
esn emfn 0 emf 0 -0.5
vsp srcp emfp dc 0 ac 0.5
vsn srcn emfn dc 0 ac 0.5 180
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
set levels = 18

* SMALL SIGNAL
* 10 MHz steps, so that 200 MHz and the peak chosen below are points of the sweep
save v(outp) v(outn)
ac lin 381 200meg 4g
let s21 = 2*(v(outp)-v(outn))
write largesig_ac.raw s21

* PEAK OF S21
* Near the peak the loop's envelope settles slowly, so a level there lasts at least 5 ns.
let gain = mag(s21)
let best = 0
let index = 1
while index < length(gain)
  if gain[index] > gain[best]
    let best = index
  end
  let index = index + 1
end
let fpeak = frequency[best]
let peak_periods = ceil(5e-9*fpeak)
set peak = "$&fpeak"
set periods = "$&peak_periods"

* 200 MHZ
* a quarter period past the last level, so that its last period is whole
save v(outp) v(outn) v(emf) v(freq)
tran 50p 181.25n 0 50p
let vout = v(outp)-v(outn)
write largesig_low.raw vout v(emf) v(freq)

* PEAK FREQUENCY
alterparam fsig = $peak
alterparam periods = $periods
reset
let stop = ($levels*$periods + 0.25)/$peak
save v(outp) v(outn) v(emf) v(freq)
tran 6p $&stop 0 6p
let vout = v(outp)-v(outn)
write largesig_peak.raw vout v(emf) v(freq)
.endc
.end
