MAMDLE core: full-code tap tail current over its tail_dac reference
.include ../circuits/core.spice

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCES
iblf vdd iblfm 100u
ibhf vdd ibhfm 100u
ibbuf vdd ib_buf 400u
vmlf iblfm ib_lf 0
vmhf ibhfm ib_hf 0

* LOADS
* S through the preamp's 100 ohm resistors, the line through its two 50 ohm ends
rsp vdd spm 100
rsn vdd snm 100
vmsp spm sp 0
vmsn snm sn 0
rl0p vdd l0p 25
rl0n vdd l0n 25

* GATES
* buffer gates at the level of S, tap gates at the level of the line
vbp bp 0 {vdd - 0.3}
vbn bn 0 {vdd - 0.3}
vl6p l6p 0 {vdd - 0.1}
vl6n l6n 0 {vdd - 0.1}
vl8p l8p 0 {vdd - 0.1}
vl8n l8n 0 {vdd - 0.1}

.include tap_codes.inc

xdut sp sn bp bn l0p l0n l6p l6n l8p l8n ib_buf ib_lf ib_hf lf_code0 lf_code1 lf_code2 lf_code3
+ hf_code0 hf_code1 hf_code2 hf_code3 vdd 0 core

.control
set num_threads=1

* LF TAP ALONE AT FULL CODE
alter rhfup = 1e12
alter rhfdown = 1
tran 1n 100n
let last = length(time) - 1
let tail = i(vmsp) + i(vmsn)
let ratio = tail[last] / i(vmlf)[last]
echo "full_scale = $&ratio"

* HF TAP ALONE AT FULL CODE
alter rhfup = 1
alter rhfdown = 1e12
alter rlfup = 1e12
alter rlfdown = 1
tran 1n 100n
let last = length(time) - 1
let tail = i(vmsp) + i(vmsn)
let ratio = tail[last] / i(vmhf)[last]
echo "full_scale = $&ratio"
.endc
.end
