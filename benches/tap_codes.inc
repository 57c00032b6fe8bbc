* TAP CODES
* every code pin through 1k to its tap's setting node, tied to vdd; a control block can move a
* setting node to ground by swapping the up and down resistors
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
