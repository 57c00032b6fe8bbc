MAMDLE output stage: differential gain into a 100 ohm load at 100 MHz
.include ../circuits/output.spice

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* the bias block's PMOS source into the diode
iib vdd ib 106u

* GATES
* the line's far end: 55 mV under vdd, and 25 ohm a side from its 50 ohm termination beside the line
vsp sp 0 dc {vdd - 0.055} ac 0.5
vsn sn 0 dc {vdd - 0.055} ac -0.5
rsp sp ip 25
rsn sn in 25

* LOAD
rload outp outn 100

xdut ip in outp outn ib vdd 0 output

.control
set num_threads=1
ac lin 1 100meg 100meg
let gain = real((v(outp) - v(outn)) / (v(ip) - v(in)))
echo "gain = $&gain"
.endc
.end
