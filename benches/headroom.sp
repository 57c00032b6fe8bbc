MAMDLE headroom of every tail and mirror output device at the DC operating point, both taps at full code
.include ../circuits/core.spice
.include ../circuits/mamdle.spice

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* quiet 100 ohm differential source, AC-coupled, so the internal VCM alone sets the pins' bias
rsp inp_src cp 50
rsn inn_src cn 50
vsp inp_src 0 0
vsn inn_src 0 0
ccp cp inp 10n
ccn cn inn 10n

* LOAD
rload outp outn 100

.include tap_codes.inc

* POWER-DOWN
* pd held low through 1k, as a CMOS driver holds it
rpd pd 0 1k

xdut inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0 mamdle

* COPIES
* Extraction renumbers the real devices, so each one's Vdsat comes from a schematic copy held at the
* voltages of its nets. The copies and their .save lines are generated from circuits/.
.include headroom_copies.inc
.save v(vdd) v(xdut.xsplit.xpre.dtop) v(xdut.xsplit.xpre.dbot)

.control
set num_threads=1
set filetype=binary

* ngspice's last resort for a failed operating point is a transient from zero, whose end it hands back
* as the operating point. With 10 nF on the pins that end is nowhere near DC, so the fallback is off
* and a failed operating point writes no raw file.
optran 1 1 1 0 10u 0
op
if $sim_status = 0
  write headroom.raw

  * DIVIDER SWITCHES
  * each carries the divider's current with pd low and lowers or raises vcm by its drop
  let switch_top_mv = (v(vdd) - v(xdut.xsplit.xpre.dtop)) * 1e3
  let switch_bottom_mv = v(xdut.xsplit.xpre.dbot) * 1e3
  let divider_switch_mv = switch_top_mv
  if switch_bottom_mv > switch_top_mv
    let divider_switch_mv = switch_bottom_mv
  end
  echo "divider_switch_mv = $&divider_switch_mv"
else
  echo "headroom: the operating point did not converge, so no raw file is written"
end
.endc
.end
