# SIZES
# w is the width of one finger in um, nf counts the fingers of one pair side or of the whole tail, which
# is folded into rows. The back-termination has units a side. A resize is an edit of this block.
set size(pair)      {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.15 nf 20}
set size(diode)     {model sky130_fd_pr__nfet_01v8 w 4.0 l 0.5 nf 2}
set size(tail)      {model sky130_fd_pr__nfet_01v8 w 10.0 l 0.5 nf 80 rows 2}
set size(load)      {model sky130_fd_pr__res_high_po w 5.73 l 2.24 units 4}
set size(pole_cap)  {w 21.9 l 21.9}
set size(ib_cap)    {w 22.2 l 22.2}

set output build/layout/output.gds
source [file join [file dirname [info script]] procs.tcl]

# FLOORPLAN
load output
snap internal
drc off

set pair_nf [get pair nf]
set tail_nf [get tail nf]
set tail_rows [get tail rows]
set units [get load units]

set pair_span [span $size(pair) [expr {2 * $pair_nf + 2}]]
set tail_fingers [mirror_fingers $tail_nf $tail_rows]
set diode_row [expr {$tail_rows / 2}]
set mirror_span [mirror_width tail diode $tail_fingers]
set load_w [get load w]
set load_step [expr {$load_w + 0.6}]
set load_span [expr {2 * $units * $load_step - 0.6}]
set content [tcl::mathfunc::max [expr {$pair_span + 1.0}] $mirror_span [expr {$load_span + 0.4}]]

set left 0.0
set right [expr {$content + 2.0}]
proc centred {span} {expr {$::left + 1.0 + ($::content - $span) / 2}}
proc slot {side k} {
    expr {$side eq "left" ? $::left - $::slot_first - $k * $::slot_step : $::right + $::slot_first + $k * $::slot_step}
}
set edge_left [expr {[slot left 2] - 0.9}]
set spine_width 0.8
set half_spine [expr {$spine_width / 2}]

set tail_w [get tail w]
set diode_w [get diode w]
set pair_w [get pair w]

set mirror_half [expr {max($tail_w, $diode_w) / 2}]
lassign [mirror_rows $tail_rows $mirror_half] mirror_ycs mirror_rings
set ring_y0 0.0
set ring_y1 [lindex $mirror_rings end]
set pair_yc [expr {$ring_y1 + $ring_gap + [ext 3] + $pair_w / 2}]
set ring_y2 [expr {$pair_yc + $pair_w / 2 + [ext 3] + $ring_gap}]
# output bars under the resistors, outn nearer the pair
set outn_bar [list [expr {$ring_y2 + 0.8}] [expr {$ring_y2 + 2.4}]]
set outp_bar [list [expr {$ring_y2 + 4.4}] [expr {$ring_y2 + 6.0}]]
set load_yc [expr {$ring_y2 + 6.8 + 3.2}]
set ring_y3 [expr {$load_yc + 3.2 + 1.2}]

# TAIL MIRROR
set ib_slot [slot right 0]
set centre [expr {$left + 1.0 + $content / 2}]
set ib_drops {}
set vss_bands {}
set tail_bands {}
foreach mirror_yc $mirror_ycs {a b} $tail_fingers r [lsearch -all $mirror_ycs *] {
    mirror_row $centre $mirror_yc $mirror_half tail diode $a $b ib tail [expr {$r == $diode_row}]

    lassign [straps $mirror_yc [expr {min($tail_w, $diode_w) / 2 - 0.15}] 3] mirror_tail mirror_ib mirror_vss
    if {$r == 0} {set bottom_tail $mirror_tail}
    lappend tail_bands $mirror_tail
    lassign [strap tail {*}$mirror_tail [expr {$left + 1.0}]] x1 x2
    via2 $x1 [lindex $mirror_tail 0] $x2 [lindex $mirror_tail 1]
    if {$r == $diode_row} {
        strap ib {*}$mirror_ib [expr {$ib_slot + $half_spine}]
        lappend ib_drops {*}$mirror_ib
    }
    vss_strap {*}$mirror_vss $left $right
    lappend vss_bands $mirror_vss
    set y [bar ib 1 0 [expr {$ib_slot + $half_spine}]]
    lappend ib_drops [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# PAIR
# The pair sits at the left edge, next to the ip and in pins, whose spines are a slot apart.
new_row $pair_yc [expr {$pair_w / 2}]
set pair_x1 [expr {$left + 1.0}]
set pair_x2 [expr {$pair_x1 + $pair_span}]
island $pair_x1 $pair_yc $size(pair) {*}[pair_lists $pair_nf ip in outn outp tail]
# The tail strap runs between the two drain straps, so outp and outn don't face each other.
lassign [straps $pair_yc [expr {$pair_w / 2 - 0.15}] 3] pair_outn pair_tail pair_outp
foreach net {outn tail outp} band [list $pair_outn $pair_tail $pair_outp] {
    lassign [strap $net {*}$band] x1 x2
    via2 $x1 [lindex $band 0] $x2 [lindex $band 1]
}
foreach net {ip in} slot {0 2} level {0 2} {
    set x [slot left $slot]
    gate_spine $net $x $level [expr {$x - $half_spine}] $pair_yc
}

# Risers, four a net: outn up to its bar on m3, outp up to its bar on m4 over the outn strap and bar,
# and the tail down to the mirror on m4 over the outp strap.
set risers 4
set step [expr {($pair_x2 - $pair_x1) / $risers}]
set riser_w [expr {min(1.2, $step / 3 - 0.6)}]
for {set i 0} {$i < $risers} {incr i} {
    set x [expr {$pair_x1 + ($i + 1.0 / 6) * $step}]
    via3 [expr {$x - $riser_w / 2}] [lindex $pair_outp 0] [expr {$x + $riser_w / 2}] [lindex $pair_outp 1]
    rect m4 [expr {$x - $riser_w / 2}] [lindex $pair_outp 0] [expr {$x + $riser_w / 2}] [lindex $outp_bar 1]
    via3 [expr {$x - $riser_w / 2}] [lindex $outp_bar 0] [expr {$x + $riser_w / 2}] [lindex $outp_bar 1]

    set x [expr {$pair_x1 + ($i + 0.5) * $step}]
    rect m3 [expr {$x - $riser_w / 2}] [lindex $pair_outn 0] [expr {$x + $riser_w / 2}] [lindex $outn_bar 1]

    set x [expr {$pair_x1 + ($i + 5.0 / 6) * $step}]
    via3 [expr {$x - $riser_w / 2}] [lindex $pair_tail 0] [expr {$x + $riser_w / 2}] [lindex $pair_tail 1]
    rect m4 [expr {$x - $riser_w / 2}] [lindex $bottom_tail 0] [expr {$x + $riser_w / 2}] [lindex $pair_tail 1]
    foreach band $tail_bands {
        via3 [expr {$x - $riser_w / 2}] [lindex $band 0] [expr {$x + $riser_w / 2}] [lindex $band 1]
    }
}

# BACK-TERMINATION
# Units alternate A B A B along the row, A on outp and B on outn, with vdd on their top ends.
set load_x [centred $load_span]
set outp_xs {}
set outn_xs {}
for {set i 0} {$i < 2 * $units} {incr i} {
    set x [expr {$load_x + $load_w / 2 + $i * $load_step}]
    lassign [resistor load $x $load_yc] bottom_pad top_pad
    lassign $bottom_pad a1 b1 a2 b2
    set net [expr {$i % 2 ? "outn" : "outp"}]
    set band [set ${net}_bar]
    rect m1 [expr {$x - 0.8}] [lindex $band 0] [expr {$x + 0.8}] $b2
    via1 [expr {$x - 0.8}] [lindex $band 0] [expr {$x + 0.8}] [lindex $band 1]
    lappend ${net}_xs [expr {$x - 0.8}] [expr {$x + 0.8}]
    lassign $top_pad a1 b1 a2 b2
    via1 [expr {$a1 + 0.1}] [expr {$b1 + 0.2}] [expr {$a2 - 0.1}] [expr {$b2 - 0.2}]
    set vdd_band [list [expr {$b1 + 0.2}] [expr {$b2 - 0.2}]]
}

# output bars, m2 under m3, out past the ring on the right
set exit_x [expr {$right + 2.0}]
foreach net {outn outp} {
    lassign [set ${net}_bar] y1 y2
    set x1 [tcl::mathfunc::min {*}[set ${net}_xs] $pair_x1]
    rect m2 $x1 $y1 [expr {$exit_x + 0.6}] $y2
    via2 $x1 $y1 [expr {$exit_x + 0.6}] $y2
    via3 [expr {$exit_x - 0.6}] $y1 [expr {$exit_x + 0.6}] $y2
}

# vdd bar over the top pads, widened on m3 up to the ring and out to the left edge
lassign $vdd_band y1 y2
rect m2 [expr {$load_x}] $y1 [expr {$load_x + $load_span}] $y2
via2 [expr {$load_x}] $y1 [expr {$load_x + $load_span}] $y2
rect m3 $edge_left $y1 [expr {$load_x + $load_span}] [expr {$ring_y3 - 0.6}]
pin vdd m3 [expr {$edge_left + 0.3}] [expr {($y1 + $ring_y3 - 0.6) / 2}]

# GUARD RINGS
set ring_pairs {}
foreach y1 [lrange $mirror_rings 0 end-1] y2 [lrange $mirror_rings 1 end] {lappend ring_pairs $y1 $y2}
foreach {y1 y2} [list {*}$ring_pairs $ring_y1 $ring_y2 $ring_y2 $ring_y3] {
    ring $left $y1 $right $y2
}
pin vss m1 [expr {$left + 1.0}] $ring_y0

# CAPACITORS
# ib's capacitor sits beside the mirror, with outn's to its right and outp's above that. The pole
# capacitors are turned so that their bottom plate contacts lie on the top and bottom edges, away from
# the pins. outn's wire reaches its capacitor through the gap between the two.
set cap_y $ring_y0
set ib_left [expr {$ib_slot + $half_spine + 2.2}]
lassign [mim ib_cap $ib_left $cap_y] ib_plate c1 d1 c2 d2
set ib_top [expr {$d2 + 0.2}]
set ib_y [expr {($d1 + $d2) / 2}]
rect m4 [expr {$ib_slot - $half_spine}] [expr {$ib_y - 0.5}] [expr {$c1 + 1.5}] [expr {$ib_y + 0.5}]
via3 [expr {$ib_slot - $half_spine}] [expr {$ib_y - 0.5}] [expr {$ib_slot + $half_spine}] [expr {$ib_y + 0.5}]
spine $ib_slot $spine_width [expr {$ring_y0 - 0.1}] [expr {[tcl::mathfunc::max {*}$ib_drops] + 0.3}] $ib_drops
pin ib m3 $ib_slot [expr {$ring_y0 + 0.3}]

set pole_x [expr {$ib_plate + 2.5}]
lassign [mim_turned pole_cap bottom $pole_x $cap_y] outn_plate outn_cap
set gap_y [expr {max($ib_top, [lindex $outn_plate 3]) + 1.0}]
lassign [mim_turned pole_cap top $pole_x [expr {$gap_y + 2.2}]] outp_plate outp_cap
set edge_right [expr {max([lindex $outn_plate 2], [lindex $outp_plate 2]) + 1.0}]

# outp straight across to its top plate
lassign $outp_bar y1 y2
rect m4 [expr {$exit_x - 0.6}] $y1 [expr {[lindex $outp_cap 0] + 1.5}] $y2

# outn down past the ring, then through the gap onto its top plate
lassign $outn_bar y1 y2
set x [expr {$exit_x + 2.2}]
lassign $outn_cap c1 d1 c2 d2
rect m4 [expr {$exit_x - 0.6}] $y1 [expr {$x + 0.6}] $y2
rect m4 [expr {$x - 0.6}] $gap_y [expr {$x + 0.6}] $y2
rect m4 [expr {$x - 0.6}] $gap_y [expr {$c2 - 1.5}] [expr {$gap_y + 1.2}]
rect m4 [expr {$c1 + 1.5}] [expr {$d2 - 1.5}] [expr {$c2 - 1.5}] [expr {$gap_y + 1.2}]

# pins on the right edge
foreach net {outp outn} {
    lassign [set ${net}_cap] c1 d1 c2 d2
    set y [expr {($d1 + $d2) / 2}]
    rect m4 [expr {$c2 - 1.5}] [expr {$y - 0.5}] $edge_right [expr {$y + 0.5}]
    pin $net m4 [expr {$edge_right - 0.3}] $y
}

# bottom plates to vss: the mirror's vss straps reach ib's plate, whose m3 joins the other two. The
# vias stay off the plate, since none may sit under the capacitor.
foreach band $vss_bands {
    lassign $band y1 y2
    via2 [expr {$ib_left - 1.2}] $y1 [expr {$ib_left - 0.2}] $y2
    rect m2 $right $y1 [expr {$ib_left - 0.2}] $y2
    rect m3 [expr {$ib_left - 1.2}] $y1 $ib_left $y2
}
rect m3 [expr {$ib_plate - 1.0}] [expr {$cap_y + 2.0}] [expr {$pole_x + 1.0}] [expr {$cap_y + 6.0}]
set x [expr {[lindex $outn_cap 2] - 4.0}]
rect m3 $x [expr {[lindex $outn_plate 3] - 1.0}] [expr {$x + 2.0}] [expr {[lindex $outp_plate 1] + 1.0}]

# OUTPUT
write_gds $output
