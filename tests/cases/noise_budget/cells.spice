* preamp as Magic extracts it, with its resistors renamed
.subckt preamp inp inn sp sn ib pd pdb vdd vss
xm1p an inp t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 nf=1
xmt1 t1 ib vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5 nf=1
xdummy_t1_nfet_01v8_0p15 t1 t1 t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 nf=1
x12 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24
x40 vcm inn vss sky130_fd_pr__res_high_po_5p73 l=2.24
x7 sp vdd vss sky130_fd_pr__res_high_po_5p73 l=2.24
x9 vdd an vss sky130_fd_pr__res_high_po_5p73 l=2.24
x3 vcm net_n50_11_n87_56 vss sky130_fd_pr__res_high_po_1p41 l=21.5
x5 ib vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
cw0 an ap 6.7e-15
.ends preamp

* core as a schematic, with the buffer a cell of its own
.subckt buffer sp sn lp ln ib vdd vss
XMp ln sp tail vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=688 l=0.5 nf=172
.ends buffer

.subckt core sp sn bp bn ib_buf vdd vss
xbuf bp bn l0p l0n ib_buf vdd vss buffer
.ends core

.subckt output ip in outp outn ib vdd vss
xmp outn ip tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=100
+ l=0.15 nf=20
x15 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.24
.ends output
