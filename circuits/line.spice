.subckt line lp ln hfp hfn lfp lfn vdd

* TERMINATIONS
* four 200 ohm res_high_po units give 50 ohm at each end. The line has no ground pin, so
* the resistor body goes to vdd, which is the line's AC ground.
XRnearp vdd lp vdd sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
XRfarp vdd lfp vdd sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
XRnearn vdd ln vdd sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
XRfarn vdd lfn vdd sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4

* SECTIONS
* each inductor is a lumped L with series R = 2 pi 2.5 GHz L / 8, so Q = 8 at 2.5 GHz
* L = 1.187 nH with the 0.484 pF of a 15.36 um MIM gives Z0 = 49.5 ohm and dT = 24.0 ps, which centres
* the combined peak with the extracted preamp, core and output. Node 6 and the end nodes count the cell
* and wire capacitance there towards their section, and the end nodes take half a section.
Lp1 lp mp1 1.187n
Rp1 mp1 p1 2.331
Lp2 p1 mp2 1.187n
Rp2 mp2 p2 2.331
Lp3 p2 mp3 1.187n
Rp3 mp3 p3 2.331
Lp4 p3 mp4 1.187n
Rp4 mp4 p4 2.331
Lp5 p4 mp5 1.187n
Rp5 mp5 p5 2.331
Lp6 p5 mp6 1.187n
Rp6 mp6 hfp 2.331
Lp7 hfp mp7 1.187n
Rp7 mp7 p7 2.331
Lp8 p7 mp8 1.187n
Rp8 mp8 lfp 2.331
* node 0: 0.12 pF, the buffer drains add 0.1 pF and the core's wiring 0.03 pF
XCp0 lp vdd sky130_fd_pr__cap_mim_m3_1 w=7.65 l=7.65 mult=1 m=1
* node 1: 0.484 pF
XCp1 p1 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
* node 2: 0.484 pF
XCp2 p2 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
* node 3: 0.484 pF
XCp3 p3 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
* node 4: 0.484 pF
XCp4 p4 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
* node 5: 0.484 pF
XCp5 p5 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
* node 6: 0.42 pF, the HF tap gates add 0.03 pF and the wiring 0.03 pF
XCp6 hfp vdd sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 mult=1 m=1
* node 7: 0.484 pF
XCp7 p7 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
* node 8: 0.02 pF, the output stage and LF tap gates add 0.2 pF and the wiring 0.03 pF
XCp8 lfp vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 mult=1 m=1
Ln1 ln mn1 1.187n
Rn1 mn1 n1 2.331
Ln2 n1 mn2 1.187n
Rn2 mn2 n2 2.331
Ln3 n2 mn3 1.187n
Rn3 mn3 n3 2.331
Ln4 n3 mn4 1.187n
Rn4 mn4 n4 2.331
Ln5 n4 mn5 1.187n
Rn5 mn5 n5 2.331
Ln6 n5 mn6 1.187n
Rn6 mn6 hfn 2.331
Ln7 hfn mn7 1.187n
Rn7 mn7 n7 2.331
Ln8 n7 mn8 1.187n
Rn8 mn8 lfn 2.331
XCn0 ln vdd sky130_fd_pr__cap_mim_m3_1 w=7.65 l=7.65 mult=1 m=1
XCn1 n1 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
XCn2 n2 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
XCn3 n3 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
XCn4 n4 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
XCn5 n5 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
XCn6 hfn vdd sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 mult=1 m=1
XCn7 n7 vdd sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1 m=1
XCn8 lfn vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 mult=1 m=1
.ends line
