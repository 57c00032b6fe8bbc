.subckt mamdle inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd vss
xsplit inp inn outp outn sp sn sp sn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd vss mamdle_split
.ends mamdle

* The loop bench breaks both loops at the buffer gates (bp, bn), which mamdle ties to S.
.subckt mamdle_split inp inn outp outn sp sn bp bn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd vss
xpre inp inn sp sn ib_pre pd pdb vdd vss preamp
xcore sp sn bp bn l0p l0n l6p l6n l8p l8n ib_buf ib_lf ib_hf lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 vdd vss core
xline l0p l0n l6p l6n l8p l8n vdd line
xout l8p l8n outp outn ib_out vdd vss output
xbias ib_pre ib_buf ib_lf ib_hf ib_out pd pdb vdd vss bias

* ESTIMATED WIRE LOADS
* The preamp, core, output and bias are drawn and extracted, so these are the signal wires between blocks,
* at 0.1 fF/um (1 um of metal3 over substrate in the kit's extraction rules), placed as in the floorplan.
* The bias currents, pd and pdb are static and carry no estimate.
* The preamp abuts the core, and S runs 19 um from the core's S pins to bp and bn in its left channel.
* The line's near end is taken 30 um from l0p and l0n, node 6 100 um from l6p and l6n, and the far end
* 100 um from l8p and l8n with 60 um more to the output stage, all on the core's right edge.
Cwsp sp vss 1.9f
Cwsn sn vss 1.9f
Cwl0p l0p vss 3f
Cwl0n l0n vss 3f
Cwl6p l6p vss 10f
Cwl6n l6n vss 10f
Cwl8p l8p vss 16f
Cwl8n l8n vss 16f
Cwop outp vss 30f
Cwon outn vss 30f

* SUPPLY DECOUPLING
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=4 m=4
.ends mamdle_split
