MAMDLE tap codes stepped while PRBS7 at 5 Gb/s runs through the bench channel
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* CASE
* The worst case of the recorded sweep (make codestep): both taps from 15 to 0 and back, the upper bits
* 300 ps ahead of the lower ones. Its recovery is the longest because the eye with both taps off is small.
* codes A and B of each tap
.param lf_a=15 lf_b=0 hf_a=15 hf_b=0
* the lower three bits move to B at this bit boundary and back 191 bits later
.param step_bit=254
* code3 moves skew before (order 1) or after (order -1) the lower bits
.param skew=300p order=1

* TIMING
.param ui=200p edge=50p
.param t_step={step_bit*ui} t_back={(step_bit+191)*ui}
.param t_upper={t_step-order*skew} t_upper_back={t_back-order*skew}
.func bitof(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}

* SUPPLY
vdd vdd 0 {vdd}
.include channel.spice
.include prbs7_codestep_5g.inc

* SOURCE
* 800 mVpp differential EMF behind 100 ohm, so 400 mVpp into a matched load
rsp srcp chp 50
rsn srcn chn 50
xchannel chp chn rxp rxn channel
ccp rxp inp 10n
ccn rxn inn 10n

* LOAD
rload outp outn 100

* TAP CODES
* one driver a pin through 1k, each edge 50 ps long and centred on its time
vlc0 lf_drive0 0 pwl(0 {vdd*bitof(lf_a,1)} {t_step-edge/2} {vdd*bitof(lf_a,1)} {t_step+edge/2} {vdd*bitof(lf_b,1)}
+ {t_back-edge/2} {vdd*bitof(lf_b,1)} {t_back+edge/2} {vdd*bitof(lf_a,1)})
vlc1 lf_drive1 0 pwl(0 {vdd*bitof(lf_a,2)} {t_step-edge/2} {vdd*bitof(lf_a,2)} {t_step+edge/2} {vdd*bitof(lf_b,2)}
+ {t_back-edge/2} {vdd*bitof(lf_b,2)} {t_back+edge/2} {vdd*bitof(lf_a,2)})
vlc2 lf_drive2 0 pwl(0 {vdd*bitof(lf_a,4)} {t_step-edge/2} {vdd*bitof(lf_a,4)} {t_step+edge/2} {vdd*bitof(lf_b,4)}
+ {t_back-edge/2} {vdd*bitof(lf_b,4)} {t_back+edge/2} {vdd*bitof(lf_a,4)})
vlc3 lf_drive3 0 pwl(0 {vdd*bitof(lf_a,8)} {t_upper-edge/2} {vdd*bitof(lf_a,8)} {t_upper+edge/2} {vdd*bitof(lf_b,8)}
+ {t_upper_back-edge/2} {vdd*bitof(lf_b,8)} {t_upper_back+edge/2} {vdd*bitof(lf_a,8)})
vhc0 hf_drive0 0 pwl(0 {vdd*bitof(hf_a,1)} {t_step-edge/2} {vdd*bitof(hf_a,1)} {t_step+edge/2} {vdd*bitof(hf_b,1)}
+ {t_back-edge/2} {vdd*bitof(hf_b,1)} {t_back+edge/2} {vdd*bitof(hf_a,1)})
vhc1 hf_drive1 0 pwl(0 {vdd*bitof(hf_a,2)} {t_step-edge/2} {vdd*bitof(hf_a,2)} {t_step+edge/2} {vdd*bitof(hf_b,2)}
+ {t_back-edge/2} {vdd*bitof(hf_b,2)} {t_back+edge/2} {vdd*bitof(hf_a,2)})
vhc2 hf_drive2 0 pwl(0 {vdd*bitof(hf_a,4)} {t_step-edge/2} {vdd*bitof(hf_a,4)} {t_step+edge/2} {vdd*bitof(hf_b,4)}
+ {t_back-edge/2} {vdd*bitof(hf_b,4)} {t_back+edge/2} {vdd*bitof(hf_a,4)})
vhc3 hf_drive3 0 pwl(0 {vdd*bitof(hf_a,8)} {t_upper-edge/2} {vdd*bitof(hf_a,8)} {t_upper+edge/2} {vdd*bitof(hf_b,8)}
+ {t_upper_back-edge/2} {vdd*bitof(hf_b,8)} {t_upper_back+edge/2} {vdd*bitof(hf_a,8)})
rlc0 lf_drive0 lf_code0 1k
rlc1 lf_drive1 lf_code1 1k
rlc2 lf_drive2 lf_code2 1k
rlc3 lf_drive3 lf_code3 1k
rhc0 hf_drive0 hf_code0 1k
rhc1 hf_drive1 hf_code1 1k
rhc2 hf_drive2 hf_code2 1k
rhc3 hf_drive3 hf_code3 1k

* POWER-DOWN
* pd held low through 1k, as a CMOS driver holds it
rpd pd 0 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(lf_code0) v(lf_code1) v(lf_code2) v(lf_code3) v(hf_code0) v(hf_code1) v(hf_code2) v(hf_code3)
tran 4p 101.8n 0 4p
let vout = v(outp)-v(outn)
let scm = (v(xdut.sp)+v(xdut.sn))/2
write codestep.raw vout scm v(lf_code0) v(lf_code1) v(lf_code2) v(lf_code3) v(hf_code0) v(hf_code1) v(hf_code2) v(hf_code3)
.endc
.end
