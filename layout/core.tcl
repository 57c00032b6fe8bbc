# SIZES
# w is the width of one finger in um. nf counts the fingers of one pair side, of one tail_dac unit, of
# one switch unit (leg k has 2^k units) or of the whole buffer tail, which is folded into rows.
# A resize is an edit of this block.
set size(buffer_pair)  {model sky130_fd_pr__nfet_01v8_lvt w 4.0 l 0.15 nf 32}
set size(buffer_diode) {model sky130_fd_pr__nfet_01v8 w 4.0 l 0.5 nf 16}
set size(buffer_tail)  {model sky130_fd_pr__nfet_01v8 w 4.0 l 0.5 nf 172 rows 2}
set size(tap_pair)     {model sky130_fd_pr__nfet_01v8 w 3.0  l 0.15 nf 8}
set size(dac_diode)    {model sky130_fd_pr__nfet_01v8 w 8.0  l 0.5  nf 2}
set size(dac_unit)     {model sky130_fd_pr__nfet_01v8 w 8.64 l 0.5  nf 2}
set size(dac_switch)   {model sky130_fd_pr__nfet_01v8 w 4.0  l 0.15 nf 1}
set size(ib_cap)       {w 22.2 l 22.2}
set size(supply_cap)   {w 31.5 l 31.5}

set output build/layout/core.gds
source [file join [file dirname [info script]] procs.tcl]

# tail_dac half: units named by leg number, "d" for a dummy unit, which must lead
proc dac_lists {slots nf ib legs} {
    if {$nf % 2} {error "a tail_dac unit needs an even finger count, not $nf"}
    set gates {-}
    set strips {vss vss}
    if {[lsearch [lrange $slots 1 end] d] >= 0} {error "a dummy unit must lead its half, since only end fingers are tied"}
    foreach slot $slots {
        lappend gates {*}[lrepeat $nf [expr {$slot eq "d" ? "-" : $ib}]]
        for {set i 0} {$i < $nf / 2} {incr i} {
            lappend strips [expr {$slot eq "d" ? "vss" : [lindex $legs $slot]}] vss
        }
    }
    lappend gates -
    lappend strips vss
    list $gates $strips
}

# FLOORPLAN
load core
snap internal
drc off

set pair_nf [get buffer_pair nf]
set tap_nf [get tap_pair nf]
set unit_nf [get dac_unit nf]
set tail_nf [get buffer_tail nf]
set tail_rows [get buffer_tail rows]
if {[get dac_switch nf] != 1} {error "each tail_dac switch unit is one finger"}
set left_slots {d 3 2 3 1 3 2 3}
set right_slots {3 2 3 1 3 2 3 0}

set pair_span [span $size(buffer_pair) [expr {2 * $pair_nf + 2}]]
set tap_span [span $size(tap_pair) [expr {2 * $tap_nf + 2}]]
set half_span [span $size(dac_unit) [expr {8 * $unit_nf + 2}]]
set dac_span [expr {2 * $half_span + [span $size(dac_diode) [expr {[get dac_diode nf] + 2}]] + 2 * $island_gap}]
# tail finger pairs spread over two islands a row, the diode between the two in the middle row
set tail_fingers [mirror_fingers $tail_nf $tail_rows]
set diode_row [expr {$tail_rows / 2}]
set mirror_span [mirror_width buffer_tail buffer_diode $tail_fingers]
set dac_between 3.0
set content [tcl::mathfunc::max $pair_span $mirror_span [expr {2 * $dac_span + $dac_between}]]

set left 0.0
set right [expr {$content + 2.0}]
proc centred {span} {expr {$::left + 1.0 + ($::content - $span) / 2}}
proc slot {side k} {
    expr {$side eq "left" ? $::left - $::slot_first - $k * $::slot_step : $::right + $::slot_first + $k * $::slot_step}
}
set edge_left [expr {[slot left 5] - 0.9}]
set edge_right [expr {[slot right 4] + 0.9}]
set spine_width 0.8
set half_spine [expr {$spine_width / 2}]

set tail_w [get buffer_tail w]
set bdiode_w [get buffer_diode w]
set pair_w [get buffer_pair w]
set tap_w [get tap_pair w]
set unit_w [get dac_unit w]
set ddiode_w [get dac_diode w]
set switch_w [get dac_switch w]

set mirror_half [expr {max($tail_w, $bdiode_w) / 2}]
lassign [mirror_rows $tail_rows $mirror_half] mirror_ycs mirror_rings
set ring_y0 0.0
set ring_y1 [lindex $mirror_rings end]
set pair_yc [expr {$ring_y1 + $ring_gap + [ext 3] + $pair_w / 2}]
set ring_y2 [expr {$pair_yc + $pair_w / 2 + [ext 3] + $ring_gap}]
set tap_yc [expr {$ring_y2 + $ring_gap + [ext 7] + $tap_w / 2}]
set ring_y3 [expr {$tap_yc + $tap_w / 2 + [ext 7] + $ring_gap}]
set switch_yc [expr {$ring_y3 + $ring_gap + [ext 4] + $switch_w / 2}]
set unit_yc [expr {$switch_yc + $switch_w / 2 + 3.0 + max($unit_w, $ddiode_w) / 2}]
set ring_y4 [expr {$unit_yc + max($unit_w, $ddiode_w) / 2 + [ext 1] + $ring_gap}]

# BUFFER TAIL MIRROR
set ib_slot [slot left 5]
set centre [expr {$left + 1.0 + $content / 2}]
set ib_drops {}
foreach mirror_yc $mirror_ycs {a b} $tail_fingers r [lsearch -all $mirror_ycs *] {
    mirror_row $centre $mirror_yc $mirror_half buffer_tail buffer_diode $a $b ib_buf tail [expr {$r == $diode_row}]

    lassign [straps $mirror_yc [expr {min($tail_w, $bdiode_w) / 2 - 0.15}] 3] mirror_tail mirror_ib mirror_vss
    if {$r == 0} {set bottom_tail $mirror_tail}
    lassign [strap tail {*}$mirror_tail] x1 x2
    via2 $x1 [lindex $mirror_tail 0] $x2 [lindex $mirror_tail 1]
    if {$r == $diode_row} {
        strap ib_buf {*}$mirror_ib [expr {$ib_slot - $half_spine}]
        lappend ib_drops {*}$mirror_ib
    }
    vss_strap {*}$mirror_vss $left $right
    set y [bar ib_buf 1 0 [expr {$ib_slot - $half_spine}]]
    lappend ib_drops [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# BUFFER PAIR
# S has no capacitor of its own to absorb wiring, so the pair sits at the left, next to the S pins, and an
# empty level separates its two gate bars on each side. The line nodes take the long wires instead.
new_row $pair_yc [expr {$pair_w / 2}]
set pair_x1 [expr {$left + 1.0}]
set pair_x2 [expr {$pair_x1 + $pair_span}]
island $pair_x1 $pair_yc $size(buffer_pair) {*}[pair_lists $pair_nf bp bn l0n l0p tail]
lassign [straps $pair_yc [expr {$pair_w / 2 - 0.15}] 3] pair_a pair_b pair_tail
# Past the pair the two drain wires part, one above the fingers and one below, so they couple less.
foreach net {l0n l0p tail} band [list $pair_a $pair_b $pair_tail] dir {1 -1 0} {
    lassign [strap $net {*}$band] x1 x2
    via2 $x1 [lindex $band 0] $x2 [lindex $band 1]
    if {$net eq "tail"} continue
    lassign $band y1 y2
    via3 $x1 $y1 $x2 $y2
    set y [expr {$pair_yc + $dir * ($pair_w / 2 + [ext 1])}]
    rect m4 $x1 $y1 $x2 $y2
    rect m4 [expr {$x2 - 1.0}] [expr {min($y1, $y - 0.5)}] $x2 [expr {max($y2, $y + 0.5)}]
    rect m4 [expr {$x2 - 1.0}] [expr {$y - 0.5}] $edge_right [expr {$y + 0.5}]
    pin $net m4 [expr {$edge_right - 0.3}] $y
}
foreach net {bp bn} slot {0 1} level {0 2} {
    set x [slot left $slot]
    gate_spine $net $x $level [expr {$x - $half_spine}] $pair_yc
}

# tail risers, pair to mirror
set risers 4
set riser_w [expr {min(2.0, ($pair_x2 - $pair_x1) / $risers - 0.6)}]
for {set i 0} {$i < $risers} {incr i} {
    set x [expr {$pair_x1 + ($i + 0.5) * ($pair_x2 - $pair_x1) / $risers}]
    rect m3 [expr {$x - $riser_w / 2}] [lindex $bottom_tail 0] [expr {$x + $riser_w / 2}] [lindex $pair_tail 1]
}

# TAPS
# Both taps sit at the left too, S above and below their tails, and each tail climbs on m4 to its switches.
new_row $tap_yc [expr {$tap_w / 2}]
set dac_x(lf) [centred [expr {2 * $dac_span + $dac_between}]]
set dac_x(hf) [expr {$dac_x(lf) + $dac_span + $dac_between}]
set x [expr {$left + 1.0}]
foreach dac {lf hf} gate_p {l8p l6p} gate_n {l8n l6n} {
    set x [expr {[island $x $tap_yc $size(tap_pair) {*}[pair_lists $tap_nf $gate_p $gate_n sp sn tail_$dac]] + $island_gap}]
}
lassign [straps $tap_yc [expr {$tap_w / 2 - 0.15}] 3] tap_a tap_tail tap_b
foreach dac {lf hf} {
    set tap_range($dac) [strap tail_$dac {*}$tap_tail]
    via2 [lindex $tap_range($dac) 0] [lindex $tap_tail 0] [lindex $tap_range($dac) 1] [lindex $tap_tail 1]
}
foreach net {sp sn} band [list $tap_a $tap_b] {
    lassign [strap $net {*}$band] x1 x2
    via2 $x1 [lindex $band 0] $x2 [lindex $band 1]
    via3 $x1 [lindex $band 0] [expr {$x1 + 1.0}] [lindex $band 1]
    rect m4 $edge_left [lindex $band 0] [expr {$x1 + 1.0}] [lindex $band 1]
    pin $net m4 [expr {$edge_left + 0.3}] [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
}
foreach net {l8p l6p l8n l6n} slot {0 1 2 3} level {0 2 4 6} {
    set x [slot right $slot]
    gate_spine $net $x $level [expr {$x + $half_spine}] $tap_yc
}

# TAIL DACS
proc leg_y {k} {
    expr {$::unit_yc - max($::unit_w, $::ddiode_w) / 2 - 0.6 - $k * 0.6}
}

# Units mirror about the diode, leg 0 facing the dummy unit. Each unit's switch sits below its leg strip.
new_row $unit_yc [expr {max($unit_w, $ddiode_w) / 2}]
set unit_step [pitch [get dac_unit l]]
set unit_bottom [expr {$unit_yc - $unit_w / 2 + 0.2}]
set switch_top [expr {$switch_yc + $switch_w / 2 - 0.2}]
foreach dac {lf hf} {
    set legs [lmap k {0 1 2 3} {set name ${dac}_leg$k}]
    array unset leg_xs
    set x $dac_x($dac)
    foreach slots [list $left_slots - $right_slots] {
        if {$slots eq "-"} {
            lassign [mirror_lists [get dac_diode nf] ib_$dac ib_$dac] gates strips
            set x [expr {[island $x $unit_yc $size(dac_diode) $gates $strips top] + $island_gap}]
            continue
        }
        lassign [dac_lists $slots $unit_nf ib_$dac $legs] gates strips
        island $x $unit_yc $size(dac_unit) $gates $strips top
        foreach slot $slots k [lsearch -all $slots *] {
            if {$slot eq "d"} continue
            set first [expr {$x + (2 + $k * $unit_nf) * $unit_step}]
            for {set i 0} {$i < $unit_nf / 2} {incr i} {
                lappend leg_xs($slot) [expr {$first + 2 * $i * $unit_step}]
            }
            island $first $switch_yc $size(dac_switch) [list ${dac}_code$slot] [list [lindex $legs $slot] tail_$dac] bottom
            rect m1 [expr {$first - 0.115}] $switch_top [expr {$first + 0.115}] [leg_y $slot]
        }
        set x [expr {$x + $half_span + $island_gap}]
    }

    # leg bars under the units
    foreach k {0 1 2 3} {
        set y [leg_y $k]
        foreach leg $leg_xs($k) {
            rect m1 [expr {$leg - 0.115}] $y [expr {$leg + 0.115}] $unit_bottom
            via1 [expr {$leg - 0.16}] [expr {$y - 0.16}] [expr {$leg + 0.16}] [expr {$y + 0.16}]
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$leg_xs($k)] - 0.16}] [expr {$y - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$leg_xs($k)] + 0.16}] [expr {$y + 0.19}]
    }
}

lassign [straps $unit_yc [expr {min($unit_w, $ddiode_w) / 2 - 0.15}] 2] unit_ib unit_vss
vss_strap {*}$unit_vss $left $right
set switch_band [list [expr {$switch_yc - $switch_w / 2 + 0.15}] [expr {$switch_yc + $switch_w / 2 - 0.15}]]
foreach dac {lf hf} side {left right} sign {-1 1} {
    set x [slot $side 0]
    strap ib_$dac {*}$unit_ib [expr {$x + $sign * $half_spine}]
    set row(yc) $unit_yc
    set row(half) [expr {max($unit_w, $ddiode_w) / 2}]
    set top [bar ib_$dac 1 0 [expr {$x + $sign * $half_spine}]]
    spine $x $spine_width [expr {[lindex $unit_ib 0] - 0.1}] [expr {$top + 0.3}] \
        [list {*}$unit_ib [expr {$top - 0.19}] [expr {$top + 0.19}]]
    pin ib_$dac m3 $x $unit_yc

    set row(yc) $switch_yc
    set row(half) [expr {$switch_w / 2}]
    foreach k {0 1 2 3} {
        set x [slot $side [expr {$k + 1}]]
        set y [bar ${dac}_code$k -1 $k [expr {$x + $sign * $half_spine}]]
        spine $x $spine_width [expr {$y - 0.6}] [expr {$y + 0.6}] [list [expr {$y - 0.19}] [expr {$y + 0.19}]]
        pin ${dac}_code$k m3 $x $y
    }

    lassign [strap tail_$dac {*}$switch_band] x1 x2
    via2 $x1 [lindex $switch_band 0] $x2 [lindex $switch_band 1]
    set switch_range($dac) [list $x1 $x2]
}

# tails, tap to switches: up on m4, across below the switch row, up again
foreach dac {lf hf} jog {2.4 1.0} {
    lassign $tap_range($dac) t1 t2
    lassign $switch_range($dac) s1 s2
    set from [expr {($t1 + $t2) / 2}]
    set to [expr {min(max($from, $s1 + 1.5), $s2 - 1.5)}]
    set y [expr {$ring_y3 + $jog}]
    via3 [expr {$from - 0.75}] [lindex $tap_tail 0] [expr {$from + 0.75}] [lindex $tap_tail 1]
    rect m4 [expr {$from - 0.75}] [lindex $tap_tail 0] [expr {$from + 0.75}] [expr {$y + 0.5}]
    rect m4 [expr {$from - 0.75}] [expr {$y - 0.5}] [expr {$to + 0.75}] [expr {$y + 0.5}]
    rect m4 [expr {$to - 0.75}] [expr {$y - 0.5}] [expr {$to + 0.75}] [lindex $switch_band 1]
    via3 [expr {$to - 0.75}] [lindex $switch_band 0] [expr {$to + 0.75}] [lindex $switch_band 1]
}

# GUARD RINGS
set ring_pairs {}
foreach y1 [lrange $mirror_rings 0 end-1] y2 [lrange $mirror_rings 1 end] {lappend ring_pairs $y1 $y2}
foreach {y1 y2} [list {*}$ring_pairs $ring_y1 $ring_y2 $ring_y2 $ring_y3 $ring_y3 $ring_y4] {
    ring $left $y1 $right $y2
}
pin vss m1 [expr {$left + 1.0}] $ring_y0

# CAPACITORS

set mim_y [expr {$ring_y4 + 2.5}]
lassign [mim ib_cap $left $mim_y] ib_plate c1 d1 c2 d2
set ib_y [expr {($d1 + $d2) / 2}]
rect m4 [expr {$ib_slot - $half_spine}] [expr {$ib_y - 0.5}] [expr {$c1 + 1.5}] [expr {$ib_y + 0.5}]
via3 [expr {$ib_slot - $half_spine}] [expr {$ib_y - 0.5}] [expr {$ib_slot + $half_spine}] [expr {$ib_y + 0.5}]
spine $ib_slot $spine_width [expr {[tcl::mathfunc::min {*}$ib_drops] - 0.1}] [expr {$ib_y + 0.5}] $ib_drops
pin ib_buf m3 $ib_slot [lindex $mirror_ycs $diode_row]

lassign [mim supply_cap [expr {$ib_plate + 3.0}] $mim_y] supply_plate c1 d1 c2 d2
pin vdd m4 [expr {($c1 + $c2) / 2}] [expr {($d1 + $d2) / 2}]

# bottom plates to the top guard ring
foreach plate [list $ib_plate $supply_plate] {
    set x1 [expr {$plate - 1.5}]
    set x2 [expr {$plate - 0.2}]
    rect m3 $x1 [expr {$ring_y4 - 0.2}] $x2 [expr {$mim_y + 0.5}]
    via1 $x1 [expr {$ring_y4 - 0.2}] $x2 [expr {$ring_y4 + 0.2}]
    via2 $x1 [expr {$ring_y4 - 0.2}] $x2 [expr {$ring_y4 + 0.2}]
}

# OUTPUT
write_gds $output
