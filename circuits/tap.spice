.subckt tap lp ln sp sn tail vss

* 24 um: at full code and tt, 6.8 mS a side on the HF tap (1.57 mA) and 8.0 mS on the LF tap (2.33 mA)
* gate and drain on the same side, so the loop through the crossed buffer is negative at DC
XMp sp lp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMn sn ln tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
.ends tap
