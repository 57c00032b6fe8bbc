# SIZES
# w is the width of one finger in um and nf counts the fingers of one device (of each of Xpdiode and
# Xpmirror for the mirror). The generators draw half a finger on the 5 nm grid, so the outputs' finger
# widths are their schematic widths over nf to 10 nm. The resistor names the kit's generator for its
# width. Every size keeps its decimal point, because the shared procedures halve w and l and Tcl halves
# an integer to an integer. A resize is an edit of this block.
set size(core_diode)  {model sky130_fd_pr__nfet_01v8 w 4.0 l 2.0 nf 8}
set size(core_wide)   {model sky130_fd_pr__nfet_01v8 w 4.0 l 2.0 nf 32}
set size(degen)       {model sky130_fd_pr__res_high_po_2p85 w 2.85 l 8.05}
set size(mirror)      {model sky130_fd_pr__pfet_01v8 w 10.0 l 1.0 nf 16}
set size(pre)         {model sky130_fd_pr__pfet_01v8 w 12.11 l 1.0 nf 64}
set size(buf)         {model sky130_fd_pr__pfet_01v8 w 12.11 l 1.0 nf 64}
set size(lf)          {model sky130_fd_pr__pfet_01v8 w 11.80 l 1.0 nf 24}
set size(hf)          {model sky130_fd_pr__pfet_01v8 w 11.96 l 1.0 nf 16}
set size(out)         {model sky130_fd_pr__pfet_01v8 w 12.11 l 1.0 nf 16}
set size(pullup)      {model sky130_fd_pr__pfet_01v8 w 0.42 l 8.0 nf 1}
set size(start_n)     {model sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 nf 1}
set size(switch_n)    {model sky130_fd_pr__nfet_01v8 w 1.0 l 0.15 nf 1}
set size(switch_p)    {model sky130_fd_pr__pfet_01v8 w 2.0 l 0.15 nf 1}

# Strap widths in um, each with its DC current at ss, 85 C, 1.89 V and low resistance. The m2 row straps
# take the height that their strips leave: 5.7 um in the ib_pre and ib_buf rows (0.63 mA on the drain
# and on vdd), 3.57 um in the LF and HF row (0.23 mA on ib_lf, 0.15 mA on ib_hf, 0.16 mA on ib_out,
# 0.54 mA on vdd), 2.97 um in the mirror row (0.13 mA on pbias and nbias, 0.26 mA on vdd) and 0.63 um
# in each multiplier row (0.07 mA).
set width(vdd_trunk)  2.0     ;# m3, 2.06 mA at the pin, 1.52 mA below the LF and HF row
set width(ib_pre)     1.0     ;# m4 exit, 0.63 mA
set width(ib_buf)     1.0     ;# m4 riser, 0.63 mA
set width(ib_lf)      0.8     ;# m3 riser, 0.23 mA
set width(ib_hf)      0.8     ;# m3 riser, 0.15 mA
set width(ib_out)     0.8     ;# m4 exit, 0.16 mA
set width(degen)      0.8     ;# m3, 0.13 mA
set width(vss_bar)    1.0     ;# m2, 0.26 mA
set spine_width       0.8     ;# m3, 0.13 mA on pbias and nbias, none on the rest

set output build/layout/bias.gds
source [file join [file dirname [info script]] procs.tcl]

# The PMOS generator puts its gate contacts 45 nm further from the channel than the NMOS one, so the
# bars start further out to keep the m1 under their vias clear of the contact heads.
set level_first 0.75

# units of two fingers round one drain strip between source strips, a dummy finger at each end
proc unit_island {units gate drain source} {
    set gates [list - {*}[lrepeat [expr {2 * $units}] $gate] -]
    set strips [list $source $source]
    for {set i 0} {$i < $units} {incr i} {lappend strips $drain $source}
    lappend strips $source
    list $gates $strips
}

# m1 stubs from the strips of net to an m2 bar at level on side dir; returns the bar's centre
proc strip_bar {net dir level {reach {}}} {
    global row
    set y [expr {$row(yc) + $dir * ($row(half) + $::level_first + $level * $::level_step)}]
    set xs $reach
    foreach item $row(strips) {
        lassign $item name x
        if {$name ne $net} continue
        rect m1 [expr {$x - 0.13}] $row(yc) [expr {$x + 0.13}] $y
        via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        lappend xs $x
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.19}]
    return $y
}

# m1 stubs from the strips of net straight to the ring line at y
proc strip_tie {net y} {
    foreach item $::row(strips) {
        lassign $item name x
        if {$name eq $net} {rect m1 [expr {$x - 0.13}] $::row(yc) [expr {$x + 0.13}] $y}
    }
}

# label an inner net on metal, with no port, so that the extraction keeps its name
proc name_net {net layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
}

proc band_mid {band} {expr {([lindex $band 0] + [lindex $band 1]) / 2}}

# a via array from x1 to x2 over the y range band
proc on_band {via x1 x2 band} {
    $via $x1 [lindex $band 0] $x2 [lindex $band 1]
}

# FLOORPLAN
load bias
snap internal
drc off

set left 0.0
set core_step [pitch [get core_wide l]]
set p_step [pitch [get pre l]]

# beta multiplier rows: W W D W W W W D W W in units of two fingers, one row above the other
set core_islands {{wide 2} {diode 1} {wide 4} {diode 1} {wide 2}}
set core_rows 2
set units(wide) 0
set units(diode) 0
set core_fingers 0
foreach item $core_islands {
    lassign $item kind count
    incr units($kind) [expr {$core_rows * $count}]
    incr core_fingers [expr {2 * $count + 2}]
}
if {2 * $units(wide) != [get core_wide nf] || 2 * $units(diode) != [get core_diode nf]} {
    error "the multiplier rows don't hold the sizes' finger counts"
}
set core_span [expr {$core_fingers * $core_step + ([llength $core_islands] - 1) * $island_gap}]
set core_right [expr {$left + 1.0 + $core_span + 1.0}]

# the kit's res_high_po generator spaces its units 0.48 um apart
set res_span [expr {3 * [get degen w] + 2 * 0.48}]
set res_right [expr {$core_right + 1.0 + $res_span + 1.0}]
# half the length of a unit with its contact heads
set res_half [expr {([get degen l] - 0.16) / 2 + 2.16}]

# output rows: HF halves about LF, then the ib_out source
foreach name {pre buf lf hf out mirror} {set fingers($name) [get $name nf]}
set out_islands [list [list hf [expr {$fingers(hf) / 2}]] [list lf $fingers(lf)] \
    [list hf [expr {$fingers(hf) / 2}]] [list out $fingers(out)]]
set out_span [expr {($fingers(lf) + $fingers(hf) + $fingers(out) + 8) * $p_step + 3 * $island_gap}]
set pre_span [expr {($fingers(pre) + 2) * $p_step}]
set mirror_span [expr {(2 * $fingers(mirror) + 2) * $p_step}]

set content [tcl::mathfunc::max [expr {$res_right - $left - 2.0}] $out_span $pre_span]
set right [expr {$left + $content + 2.0}]

proc slot {side k} {
    expr {$side eq "left" ? $::left - $::slot_first - $k * $::slot_step : $::right + $::slot_first + $k * $::slot_step}
}
set half_spine [expr {$spine_width / 2}]
foreach net {pbias nbias start pd pdb} k {0 1 2 3 4} {set spine_x($net) [slot left $k]}
set edge_left [expr {[slot left 4] - 0.9}]
set trunk_x1 [expr {$right + 0.8}]
set trunk_x2 [expr {$trunk_x1 + $width(vdd_trunk)}]
set edge_right $trunk_x2

# Rows from the bottom up. The two multiplier rows stand beside the resistor's column and share its height.
set core_w [get core_wide w]
set core_half [expr {$core_w / 2}]
set core_natural [expr {2 * $ring_gap + [ext 0] + $core_w + [ext 1]}]
set core_row [expr {max($core_natural, (2 * $res_half + 2.0) / $core_rows)}]
set ring_y0 0.0
set core_ycs {}
for {set r 0} {$r < $core_rows} {incr r} {
    lappend core_ycs [expr {$ring_y0 + $r * $core_row + ($core_row - $core_natural) / 2 + $ring_gap + [ext 0] + $core_half}]
}
set ring_y1 [expr {$ring_y0 + $core_rows * $core_row}]

set switch_w [get switch_n w]
set switch_yc [expr {$ring_y1 + $ring_gap + [ext 5] + $switch_w / 2}]
set ring_y2 [expr {$switch_yc + $switch_w / 2 + [ext 3] + $ring_gap}]

set mirror_half [expr {[get mirror w] / 2}]
set well_y0 [expr {$ring_y2 + 1.2}]
set mirror_yc [expr {$well_y0 + $ring_gap + [ext 2] + $mirror_half}]
set well_y1 [expr {$mirror_yc + $mirror_half + [ext 3] + $ring_gap}]

set out_half [expr {max([get lf w], [get hf w], [get out w]) / 2}]
set pre_half [expr {[get pre w] / 2}]
set buf_half [expr {[get buf w] / 2}]
set pre_yc [expr {$well_y1 + $ring_gap + [ext 0] + $pre_half}]
set well_y2 [expr {$pre_yc + $pre_half + [ext 1] + $ring_gap}]
set buf_yc [expr {$well_y2 + $ring_gap + [ext 0] + $buf_half}]
set well_y3 [expr {$buf_yc + $buf_half + [ext 1] + $ring_gap}]
set out_yc [expr {$well_y3 + $ring_gap + [ext 0] + $out_half}]
set well_y4 [expr {$out_yc + $out_half + [ext 1] + $ring_gap}]
set edge_top [expr {$well_y4 + 1.0}]

# Riser places. Each output's clamp sits in the switch row under an m3 riser that climbs to the output's
# drain strap. ib_pre's and ib_buf's stand clear of the start-up and power-down switches, the others over
# their own islands.
set out_x0 [expr {$left + 1.0}]
set island_x {}
set x $out_x0
foreach item $out_islands {
    lassign $item name count
    lappend island_x $x
    set x [expr {$x + ($count + 2) * $p_step + $island_gap}]
}
proc island_centre {k} {
    lassign [lindex $::out_islands $k] name count
    expr {[lindex $::island_x $k] + ($count + 2) * $::p_step / 2}
}
set riser_x(ib_pre) 14.0
set riser_x(ib_buf) 20.0
set riser_x(ib_lf) [island_centre 1]
set riser_x(ib_hf) [island_centre 2]
set riser_x(ib_out) [island_centre 3]

# BETA MULTIPLIER
# Xdiode's and Xwide's units can't share diffusion, since their sources differ, so each group is an
# island of its own with dummy fingers at its ends, and both rows repeat the same symmetric order.
set degen_x [expr {$core_right + 0.5}]
set half_degen [expr {$width(degen) / 2}]
set degen_drops {}
foreach yc $core_ycs {
    new_row $yc $core_half
    set x [expr {$left + 1.0}]
    foreach item $core_islands {
        lassign $item kind count
        if {$kind eq "wide"} {
            lassign [unit_island $count nbias pbias degen] gates strips
        } else {
            lassign [unit_island $count nbias nbias vss] gates strips
        }
        set x [expr {[island $x $yc $size(core_$kind) $gates $strips top] + $island_gap}]
    }
    lassign [straps $yc [expr {$core_half - 0.15}] 4] band_n band_p band_d band_v
    strap nbias {*}$band_n [expr {$spine_x(nbias) - $half_spine}]
    strap pbias {*}$band_p [expr {$spine_x(pbias) - $half_spine}]
    strap degen {*}$band_d [expr {$degen_x + $half_degen}]
    vss_strap {*}$band_v $left $core_right
    set y [bar nbias 1 0 [expr {$spine_x(nbias) - $half_spine}]]
    lappend drops(nbias) {*}$band_n [expr {$y - 0.19}] [expr {$y + 0.19}]
    lappend drops(pbias) {*}$band_p
    lappend degen_drops {*}$band_d
}

# DEGENERATION
# Xres is the middle one of three units, and the outer two are dummies with both ends on vss.
set res_yc [expr {($ring_y0 + $ring_y1) / 2}]
set res_x [expr {($core_right + $right) / 2 - $res_span / 2}]
set res [resistors degen $res_x $res_yc 3]
set res_xs [dict get $res xs]
set pad_half [dict get $res half]
lassign [dict get $res top] top1 top2
lassign [dict get $res bottom] bottom1 bottom2
foreach x $res_xs {
    rect m1 [expr {$x - $pad_half}] [expr {$ring_y0 - 0.115}] [expr {$x + $pad_half}] $bottom2
}
foreach x [list [lindex $res_xs 0] [lindex $res_xs 2]] {
    rect m1 [expr {$x - $pad_half}] $top1 [expr {$x + $pad_half}] [expr {$ring_y1 + 0.115}]
}
set x [lindex $res_xs 1]
set bus [list [expr {$top1 + 0.3}] [expr {$top2 - 0.3}]]
on_band via1 [expr {$x - $pad_half}] [expr {$x + $pad_half}] $bus
rect m2 [expr {$degen_x - $half_degen}] [lindex $bus 0] [expr {$x + $pad_half}] [lindex $bus 1]
spine $degen_x $width(degen) [expr {[tcl::mathfunc::min {*}$degen_drops] - 0.1}] [lindex $bus 1] [list {*}$degen_drops {*}$bus]
name_net degen m3 $degen_x [band_mid $bus]

# SWITCH ROW
# Start-up at the left (Xinject, Xsense, Xstartoff), then Xinvn and Xnoff, then each output's clamp under
# its riser. Every device is one finger with its gate contact on top, and its source and drain drop to
# bars below.
new_row $switch_yc [expr {$switch_w / 2}]
set x [expr {$left + 1.0}]
foreach {size_name gate source drain} {
    start_n start nbias pbias
    start_n nbias vss start
    switch_n pd vss start
    switch_n pd vss pdb
    switch_n pd vss nbias
} {
    set x [expr {[island $x $switch_yc $size($size_name) [list $gate] [list $source $drain] top] + $island_gap}]
}
set clamp_step [expr {[get switch_n l] + 0.29}]
foreach net {ib_pre ib_buf ib_lf ib_hf ib_out} {
    if {$riser_x($net) - $clamp_step < $x} {error "the clamp of $net overlaps the switches at its left"}
    island [expr {$riser_x($net) - $clamp_step}] $switch_yc $size(switch_n) {pd} [list vss $net] top
    set x [expr {$riser_x($net) + $island_gap}]
    via1 [expr {$riser_x($net) - 0.16}] [expr {$switch_yc - 0.3}] [expr {$riser_x($net) + 0.16}] [expr {$switch_yc + 0.3}]
    via2 [expr {$riser_x($net) - 0.19}] [expr {$switch_yc - 0.3}] [expr {$riser_x($net) + 0.19}] [expr {$switch_yc + 0.3}]
    set riser_y($net) [expr {$switch_yc - 0.3}]
}
set y [strip_bar vss -1 0 [list $left $right]]
foreach x [list $left $right] {via1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]}
foreach net {start nbias pbias pdb} level {1 2 3 4} {
    set y [strip_bar $net -1 $level [expr {$spine_x($net) - $half_spine}]]
    lappend drops($net) [expr {$y - 0.19}] [expr {$y + 0.19}]
}
foreach net {nbias start pd} level {0 1 2} {
    set y [bar $net 1 $level [expr {$spine_x($net) - $half_spine}]]
    lappend drops($net) [expr {$y - 0.19}] [expr {$y + 0.19}]
}
set pin_y(pd) $y

# MIRROR ROW
# Xpdiode and Xpmirror in B A A B units round vdd, centred under the outputs, and Xinvp, Xpoff and
# Xpullup at the left with their gates below.
new_row $mirror_yc $mirror_half
set mirror_x [expr {$left + 1.0 + ($content - $mirror_span) / 2}]
island $mirror_x $mirror_yc $size(mirror) {*}[pair_lists $fingers(mirror) pbias pbias pbias nbias vdd] top
lassign [straps $mirror_yc [expr {$mirror_half - 0.15}] 3] band_p band_v band_n
strap pbias {*}$band_p [expr {$spine_x(pbias) - $half_spine}]
strap nbias {*}$band_n [expr {$spine_x(nbias) - $half_spine}]
strap vdd {*}$band_v [expr {$trunk_x2 - 0.16}]
on_band via1 [expr {$right - 0.16}] [expr {$right + 0.16}] $band_v
lappend drops(pbias) {*}$band_p
lappend drops(nbias) {*}$band_n
lappend vdd_drops {*}$band_v
set y [bar pbias 1 0 [expr {$spine_x(pbias) - $half_spine}]]
lappend drops(pbias) [expr {$y - 0.19}] [expr {$y + 0.19}]

new_row $mirror_yc $mirror_half
set x [expr {$left + 1.0}]
foreach {size_name gate drain} {switch_p pd pdb switch_p pdb pbias pullup pd start} {
    set x [expr {[island $x $mirror_yc $size($size_name) [list $gate] [list vdd $drain] bottom] + $island_gap}]
}
if {$x > $mirror_x} {error "the small PMOS run into the mirror"}
strip_tie vdd $well_y1
foreach net {pbias pdb start} level {0 1 2} {
    set y [strip_bar $net 1 $level [expr {$spine_x($net) - $half_spine}]]
    lappend drops($net) [expr {$y - 0.19}] [expr {$y + 0.19}]
}
foreach net {pd pdb} level {0 1} {
    set y [bar $net -1 $level [expr {$spine_x($net) - $half_spine}]]
    lappend drops($net) [expr {$y - 0.19}] [expr {$y + 0.19}]
}
set pin_y(pdb) $y

# OUTPUT ROWS
# Each row's drain strap lies above its vdd strap, and the risers from the clamps land on the drain straps.
proc output_row {name yc half} {
    global size fingers spine_x half_spine drops vdd_drops trunk_x2 right out_x0
    new_row $yc $half
    island $out_x0 $yc $size($name) {*}[unit_island [expr {$fingers($name) / 2}] pbias ib_$name vdd] top
    lassign [straps $yc [expr {$half - 0.15}] 2] band_d band_v
    set range [strap ib_$name {*}$band_d]
    strap vdd {*}$band_v [expr {$trunk_x2 - 0.16}]
    on_band via1 [expr {$right - 0.16}] [expr {$right + 0.16}] $band_v
    lappend vdd_drops {*}$band_v
    set y [bar pbias 1 0 [expr {$spine_x(pbias) - $half_spine}]]
    lappend drops(pbias) [expr {$y - 0.19}] [expr {$y + 0.19}]
    list $band_d $range
}

# ib_pre leaves on m4 to the left edge, ib_buf climbs on m4 to the top edge over the LF and HF row.
lassign [output_row pre $pre_yc $pre_half] band range
set y [band_mid $band]
set h [expr {$width(ib_pre) / 2}]
set x1 [lindex $range 0]
via2 $x1 [expr {$y - $h}] [expr {$x1 + 1.6}] [expr {$y + $h}]
via3 $x1 [expr {$y - $h}] [expr {$x1 + 1.6}] [expr {$y + $h}]
rect m4 $edge_left [expr {$y - $h}] [expr {$x1 + 1.6}] [expr {$y + $h}]
pin ib_pre m4 [expr {$edge_left + 0.3}] $y
on_band via2 [expr {$riser_x(ib_pre) - $half_spine}] [expr {$riser_x(ib_pre) + $half_spine}] $band
set riser_top(ib_pre) [lindex $band 1]

lassign [output_row buf $buf_yc $buf_half] band range
set x $riser_x(ib_buf)
set h [expr {$width(ib_buf) / 2}]
on_band via2 [expr {$x - $h}] [expr {$x + $h}] $band
on_band via3 [expr {$x - $h}] [expr {$x + $h}] $band
rect m4 [expr {$x - $h}] [lindex $band 0] [expr {$x + $h}] $edge_top
pin ib_buf m4 $x [expr {$edge_top - 0.3}]
set riser_top(ib_buf) [lindex $band 1]

# LF and HF row: ib_hf's strap on top over both halves, ib_lf's and ib_out's in the middle, vdd below
new_row $out_yc $out_half
foreach item $out_islands x $island_x {
    lassign $item name count
    island $x $out_yc $size($name) {*}[unit_island [expr {$count / 2}] pbias ib_$name vdd] top
}
lassign [straps $out_yc [expr {$out_half - 0.15 - ($out_half - [get lf w] / 2)}] 3] band_hf band_mid band_v
strap ib_hf {*}$band_hf
strap ib_lf {*}$band_mid
set range [strap ib_out {*}$band_mid]
strap vdd {*}$band_v [expr {$trunk_x2 - 0.16}]
on_band via1 [expr {$right - 0.16}] [expr {$right + 0.16}] $band_v
lappend vdd_drops {*}$band_v
set y [bar pbias 1 0 [expr {$spine_x(pbias) - $half_spine}]]
lappend drops(pbias) [expr {$y - 0.19}] [expr {$y + 0.19}]

foreach net {ib_lf ib_hf} band [list $band_mid $band_hf] {
    set x $riser_x($net)
    set h [expr {$width($net) / 2}]
    on_band via2 [expr {$x - $h}] [expr {$x + $h}] $band
    set riser_top($net) $edge_top
    pin $net m3 $x [expr {$edge_top - 0.3}]
}
set riser_top(ib_out) [lindex $band_mid 1]
on_band via2 [expr {$riser_x(ib_out) - $half_spine}] [expr {$riser_x(ib_out) + $half_spine}] $band_mid

# ib_out leaves on m4 to the right edge
set y [band_mid $band_mid]
set h [expr {$width(ib_out) / 2}]
set x2 [lindex $range 1]
via2 [expr {$x2 - 1.6}] [expr {$y - $h}] $x2 [expr {$y + $h}]
via3 [expr {$x2 - 1.6}] [expr {$y - $h}] $x2 [expr {$y + $h}]
rect m4 [expr {$x2 - 1.6}] [expr {$y - $h}] $edge_right [expr {$y + $h}]
pin ib_out m4 [expr {$edge_right - 0.3}] $y

# risers on m3 from the clamps, which carry no current, up to the drain straps and for LF and HF on to the top
foreach net {ib_pre ib_buf ib_lf ib_hf ib_out} {
    set x $riser_x($net)
    set h [expr {($net in {ib_lf ib_hf} ? $width($net) : $spine_width) / 2}]
    rect m3 [expr {$x - $h}] $riser_y($net) [expr {$x + $h}] $riser_top($net)
}

# SPINES
foreach net {pbias nbias start pd pdb} {
    set x $spine_x($net)
    spine $x $spine_width [expr {[tcl::mathfunc::min {*}$drops($net)] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$drops($net)] + 0.3}] $drops($net)
}
foreach net {pbias nbias start} {
    name_net $net m3 $spine_x($net) [band_mid [lrange $drops($net) 0 1]]
}

# pd and pdb leave on m4 to the left edge, each from one of its bars
foreach net {pd pdb} {
    set x $spine_x($net)
    set y $pin_y($net)
    via3 [expr {$x - $half_spine}] [expr {$y - 0.4}] [expr {$x + $half_spine}] [expr {$y + 0.4}]
    rect m4 $edge_left [expr {$y - 0.4}] [expr {$x + $half_spine}] [expr {$y + 0.4}]
    pin $net m4 [expr {$edge_left + 0.3}] $y
}

# SUPPLIES
# vdd trunk on m3 at the right edge, fed from the top, with every PMOS row's vdd strap dropped onto it
spine [expr {($trunk_x1 + $trunk_x2) / 2}] $width(vdd_trunk) [expr {[tcl::mathfunc::min {*}$vdd_drops] - 0.3}] $edge_top $vdd_drops
pin vdd m3 [expr {($trunk_x1 + $trunk_x2) / 2}] [expr {$edge_top - 0.3}]

# vss bar on m2 over the bottom ring
set h [expr {$width(vss_bar) / 2}]
rect m2 $left [expr {$ring_y0 - $h}] $right [expr {$ring_y0 + $h}]
via1 [expr {$left + 0.5}] [expr {$ring_y0 - 0.16}] [expr {$right - 0.5}] [expr {$ring_y0 + 0.16}]
pin vss m2 [expr {$left + 1.0}] $ring_y0

# GUARD RINGS
for {set r 0} {$r < $core_rows} {incr r} {
    ring $left [expr {$ring_y0 + $r * $core_row}] $core_right [expr {$ring_y0 + ($r + 1) * $core_row}]
}
ring $core_right $ring_y0 $right $ring_y1
ring $left $ring_y1 $right $ring_y2
foreach {y1 y2} [list $well_y0 $well_y1 $well_y1 $well_y2 $well_y2 $well_y3 $well_y3 $well_y4] {
    ring $left $y1 $right $y2 n
}

# OUTPUT
write_gds $output
