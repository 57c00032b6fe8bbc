MAMDLE preamp: differential input resistance at 100 MHz

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iib vdd ib 400u

* SOURCE
* 100 ohm differential, AC-coupled as on the board
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp cp 50
rsn srcn cn 50
ccp cp inp 10n
ccn cn inn 10n

* LOAD
* the core's side of S
csp sp 0 100f
csn sn 0 100f

* POWER-DOWN
* pd low and pdb high, as the bias block's inverter drives it
rpd pd 0 1k
rpdb pdb vdd 1k

xdut inp inn sp sn ib pd pdb vdd 0 preamp

.control
set num_threads=1
ac lin 1 100meg 100meg
let ipin = (v(srcp) - v(cp)) / 50
let rin = real((v(inp) - v(inn)) / ipin)
echo "rin = $&rin"
.endc
.end
