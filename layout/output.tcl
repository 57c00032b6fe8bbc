# SIZES
# w is the width of one finger in um, nf counts the fingers of one pair side or of the whole tail, which
# is folded into rows. The back-termination has units a side. A resize is an edit of this block.
set size(pair)      {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.15 nf 20}
set size(diode)     {model sky130_fd_pr__nfet_01v8 w 4.0 l 0.5 nf 2}
set size(tail)      {model sky130_fd_pr__nfet_01v8 w 10.0 l 0.5 nf 80 rows 2}
set size(load)      {model sky130_fd_pr__res_high_po w 5.73 l 2.24 units 4}
set size(pole_cap)  {w 21.9 l 21.9}
set size(ib_cap)    {w 22.2 l 22.2}

# Strap widths in um, each with its DC current at ss, 85 C, 1.89 V and low resistance. A strap that
# collects current along its length is sized for its most loaded section. The pair's three straps take
# the 1.3 um of m2 and m3 that its 5 um strips leave them, which holds their 2.4 mA at most (outn).
set strap(vdd)          6.1    ;# m3 and m4 over the back-termination row, in from the left edge, 16.4 mA
set strap(unit)         3.4    ;# m1 from a unit's lower pad down to its output bar, 2.05 mA
set strap(output_bar)   3.3    ;# m2 and m3 under the units, 6.15 mA at most (outn), 4.1 mA (outp)
set strap(out_riser)    2.0    ;# pair to bar, outp on m4 and outn on m3, four a side, 2.62 mA at most
set strap(tail_drop)    18.4   ;# m4 from the pair's tail strap down to both mirror rows, 16.4 mA
set strap(mirror_tail)  4.1    ;# m2, m3 and m4 over the upper half of each mirror row, 4.5 mA at most
set strap(mirror_vss)   4.8    ;# m2 and m3 over the lower half of each mirror row, out to the left, 8.35 mA
set strap(vss_bar)      6.8    ;# m3 and m4 down the left side to the vss pin, 8.35 mA
set strap(strip)        0.5    ;# m1 over each mirror strip, 0.41 mA a strip, 0.24 mA beyond its band

set output build/layout/output.gds
source [file join [file dirname [info script]] procs.tcl]

# BANDS
# m1 over every strip of the current row, strap(strip) wide and as high as the strip
proc widen_strips {} {
    global row
    set half [expr {$::strap(strip) / 2}]
    foreach item $row(strips) {
        lassign $item name x w
        rect m1 [expr {$x - $half}] [expr {$row(yc) - $w / 2}] [expr {$x + $half}] [expr {$row(yc) + $w / 2}]
    }
}

# m2 band from x1 to x2 and y1 to y2 across the current row, dropped onto every strip of net where the
# two overlap, with m3 and m4 along its whole length as layers asks
proc band {net y1 y2 x1 x2 {layers {}}} {
    global row
    set half [expr {$::strap(strip) / 2}]
    foreach item $row(strips) {
        lassign $item name x w
        if {$name ne $net} continue
        set low [expr {max($y1, $row(yc) - $w / 2)}]
        set high [expr {min($y2, $row(yc) + $w / 2)}]
        if {$high > $low} {via1 [expr {$x - $half}] $low [expr {$x + $half}] $high}
    }
    rect m2 $x1 $y1 $x2 $y2
    if {"m3" in $layers} {via2 $x1 $y1 $x2 $y2}
    if {"m4" in $layers} {via3 $x1 $y1 $x2 $y2}
}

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
set bar_h $strap(output_bar)
set outn_bar [list [expr {$ring_y2 + 0.8}] [expr {$ring_y2 + 0.8 + $bar_h}]]
set outp_bar [list [expr {[lindex $outn_bar 1] + 2.0}] [expr {[lindex $outn_bar 1] + 2.0 + $bar_h}]]
set load_yc [expr {[lindex $outp_bar 1] + 0.8 + 3.2}]
set ring_y3 [expr {$load_yc + 3.2 + 1.2}]

# TAIL MIRROR
# Each row's tail band covers the upper half of its strips and its vss band the lower half, so that no
# strip carries more than about half its current on its own m1. The diode row keeps a gap between the
# two for the diode's ib band. Tail comes down onto the bands on m4 from the pair, and vss leaves the
# upper row at the left, down a bar in the left channel to the lower row's band, which runs along the
# bottom ring to the vss pin.
set ib_slot [slot right 0]
set centre [expr {$left + 1.0 + $content / 2}]
set ib_drops {}
set vss_x1 [expr {$edge_left + 0.3}]
set vss_x2 [expr {$vss_x1 + $strap(vss_bar)}]
set tail_x1 [expr {$vss_x2 + 0.6}]
set plate_y1 [expr {$ring_y0 - 0.5}]
set tail_bands {}
set vss_bands {}
foreach mirror_yc $mirror_ycs {a b} $tail_fingers r [lsearch -all $mirror_ycs *] {
    mirror_row $centre $mirror_yc $mirror_half tail diode $a $b ib tail [expr {$r == $diode_row}]
    widen_strips
    set band_x2 [expr {[lindex [strip_xs vss] end] + $strap(strip) / 2}]

    set top [expr {$mirror_yc + $mirror_half}]
    set band [list [expr {$top - $strap(mirror_tail)}] $top]
    band tail {*}$band $tail_x1 $band_x2 {m3 m4}
    lappend tail_bands $band

    set bottom [expr {$mirror_yc - $mirror_half - 0.5}]
    set band [list [expr {$r == 0 ? $plate_y1 : $bottom}] [expr {$bottom + $strap(mirror_vss)}]]
    band vss {*}$band $vss_x1 $band_x2 [expr {$r == 0 ? {m3 m4} : {m3}}]
    lappend vss_bands $band

    if {$r == $diode_row} {
        set y1 [expr {$mirror_yc - 0.3}]
        set y2 [expr {$mirror_yc + 0.5}]
        band ib $y1 $y2 [expr {[lindex [strip_xs ib] 0] - $strap(strip) / 2}] [expr {$ib_slot + $half_spine}]
        lappend ib_drops $y1 $y2
    }
    set y [bar ib 1 0 [expr {$ib_slot + $half_spine}]]
    lappend ib_drops [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# vss bar down the left channel, and the guard rings tied to vss at the pin alone, so that they carry
# no supply current
via3 $vss_x1 $plate_y1 $vss_x2 [lindex [lindex $vss_bands end] 1]
via1 [expr {$left + 0.6}] [expr {$ring_y0 - 0.16}] [expr {$left + 1.4}] [expr {$ring_y0 + 0.16}]

# PAIR
# The pair sits at the left edge, next to the ip and in pins, whose spines are a slot apart.
new_row $pair_yc [expr {$pair_w / 2}]
set pair_x1 [expr {$left + 1.0}]
set pair_x2 [expr {$pair_x1 + $pair_span}]
island $pair_x1 $pair_yc $size(pair) {*}[pair_lists $pair_nf ip in outn outp tail]
# The tail strap runs along the bottom of the strips, so that the tail can drop to the mirror on a
# single m4 plate while the outp risers climb from the middle strap.
lassign [straps $pair_yc [expr {$pair_w / 2 - 0.15}] 3] pair_outn pair_outp pair_tail
foreach net {outn outp tail} band [list $pair_outn $pair_outp $pair_tail] {
    lassign [strap $net {*}$band] x1 x2
    via2 $x1 [lindex $band 0] $x2 [lindex $band 1]
}
foreach net {ip in} slot {0 2} level {0 2} {
    set x [slot left $slot]
    gate_spine $net $x $level [expr {$x - $half_spine}] $pair_yc
}

# Risers, four a net: outn up to its bar on m3, outp up to its bar on m4 over the outn strap and bar.
set risers 4
set step [expr {($pair_x2 - $pair_x1) / $risers}]
set riser_w $strap(out_riser)
for {set i 0} {$i < $risers} {incr i} {
    set x [expr {$pair_x1 + ($i + 0.25) * $step}]
    via3 [expr {$x - $riser_w / 2}] [lindex $pair_outp 0] [expr {$x + $riser_w / 2}] [lindex $pair_outp 1]
    rect m4 [expr {$x - $riser_w / 2}] [lindex $pair_outp 0] [expr {$x + $riser_w / 2}] [lindex $outp_bar 1]
    via3 [expr {$x - $riser_w / 2}] [lindex $outp_bar 0] [expr {$x + $riser_w / 2}] [lindex $outp_bar 1]

    set x [expr {$pair_x1 + ($i + 0.75) * $step}]
    rect m3 [expr {$x - $riser_w / 2}] [lindex $pair_outn 0] [expr {$x + $riser_w / 2}] [lindex $outn_bar 1]
}

# tail plate on m4 from the whole tail strap down onto both rows' tail bands
set tail_x2 [expr {$tail_x1 + $strap(tail_drop)}]
via3 $tail_x1 [lindex $pair_tail 0] $tail_x2 [lindex $pair_tail 1]
rect m4 $tail_x1 [lindex [lindex $tail_bands 0] 0] $tail_x2 [lindex $pair_tail 1]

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
    set half [expr {$strap(unit) / 2}]
    rect m1 [expr {$x - $half}] [lindex $band 0] [expr {$x + $half}] $b2
    via1 [expr {$x - $half}] [lindex $band 0] [expr {$x + $half}] [lindex $band 1]
    lappend ${net}_xs [expr {$x - $half}] [expr {$x + $half}]
    lassign $top_pad a1 b1 a2 b2
    via1 [expr {$a1 + 0.1}] [expr {$b1 + 0.2}] [expr {$a2 - 0.1}] [expr {$b2 - 0.2}]
    set vdd_band [list [expr {$b1 + 0.2}] [expr {$b2 - 0.2}]]
}

# Output bars, m2 under m3 along the units, out past the ring on the right. Past its last unit a bar
# carries no DC, so it narrows there to 1.6 um of m3. outp's m2 is left open over each outn stub, so that
# the stubs face m3 alone, which takes about 4 fF off the coupling between the two outputs.
set exit_x [expr {$right + 2.0}]
foreach net {outn outp} {
    lassign [set ${net}_bar] y1 y2
    set x1 [tcl::mathfunc::min {*}[set ${net}_xs] $pair_x1]
    set x2 [tcl::mathfunc::max {*}[set ${net}_xs]]
    set ${net}_exit [list $y1 [expr {$y1 + 1.6}]]
    rect m3 $x1 $y1 $x2 $y2
    rect m3 $x2 $y1 [expr {$exit_x + 0.6}] [expr {$y1 + 1.6}]
    via3 [expr {$exit_x - 0.6}] $y1 [expr {$exit_x + 0.6}] [expr {$y1 + 1.6}]

    set from $x1
    foreach {w1 w2} [expr {$net eq "outp" ? $outn_xs : {}}] {
        if {$w1 - 0.3 > $x2} break
        via2 $from $y1 [expr {$w1 - 0.3}] $y2
        set from [expr {$w2 + 0.3}]
    }
    via2 $from $y1 $x2 $y2
}

# vdd over the top pads on m2, under a band of m3 and m4 that runs out to the pin on the left edge
lassign $vdd_band y1 y2
rect m2 [expr {$load_x}] $y1 [expr {$load_x + $load_span}] $y2
via2 [expr {$load_x}] $y1 [expr {$load_x + $load_span}] $y2
set vdd_y1 [expr {$load_yc - 1.1}]
via3 $edge_left $vdd_y1 [expr {$load_x + $load_span}] [expr {$vdd_y1 + $strap(vdd)}]
pin vdd m4 [expr {$edge_left + 0.3}] [expr {$vdd_y1 + 0.25}]

# GUARD RINGS
set ring_pairs {}
foreach y1 [lrange $mirror_rings 0 end-1] y2 [lrange $mirror_rings 1 end] {lappend ring_pairs $y1 $y2}
foreach {y1 y2} [list {*}$ring_pairs $ring_y1 $ring_y2 $ring_y2 $ring_y3] {
    ring $left $y1 $right $y2
}
pin vss m4 [expr {$left + 1.0}] $ring_y0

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
lassign $outp_exit y1 y2
rect m4 [expr {$exit_x - 0.6}] $y1 [expr {[lindex $outp_cap 0] + 1.5}] $y2

# outn down past the ring, then through the gap onto its top plate
lassign $outn_exit y1 y2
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

# bottom plates to vss: the lower row's vss band reaches ib's plate on m2, and the plate's m3 joins the
# other two. The plates hang from that one tie, so no supply current flows through them. The vias stay
# off the plate, since none may sit under the capacitor.
set y2 [lindex [lindex $vss_bands 0] 1]
set y1 [expr {$y2 - 1.0}]
via2 [expr {$ib_left - 1.2}] $y1 [expr {$ib_left - 0.2}] $y2
rect m2 $band_x2 $y1 [expr {$ib_left - 0.2}] $y2
rect m3 [expr {$ib_left - 1.2}] $y1 $ib_left $y2
rect m3 [expr {$ib_plate - 1.0}] [expr {$cap_y + 2.0}] [expr {$pole_x + 1.0}] [expr {$cap_y + 6.0}]
set x [expr {[lindex $outn_cap 2] - 4.0}]
rect m3 $x [expr {[lindex $outn_plate 3] - 1.0}] [expr {$x + 2.0}] [expr {[lindex $outp_plate 1] + 1.0}]

# OUTPUT
write_gds $output
