Noise grouping case, two of each kind of device
.include cells.spice

.subckt mamdle inp inn outp outn pd vdd vss
xpre inp inn sp sn ib_pre pd pdb vdd vss preamp
xcore sp sn sp sn ib_buf vdd vss core
xout sp sn outp outn ib_out vdd vss output
Cwsp sp vss 1.9f
.ends mamdle

vdd vdd 0 {vdd}
vin srcp srcn dc 0 ac 1
rsp srcp cp 50
ccp cp inp 10n
rload outp outn 100
rpd pd 0 1k
xdut inp inn outp outn pd vdd 0 mamdle

.control
set num_threads=1
noise v(outp,outn) vin dec 50 10meg 5g 1
.endc
.end
