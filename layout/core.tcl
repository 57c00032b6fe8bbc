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

# Strap widths in um, with the DC current at ss, 85 C, 1.89 V and low poly resistance. A strap that
# collects current along its length is sized for its most loaded section. Where layers are stacked
# along a strap, the current divides as their conductances, so m3 and m4 take most of it. The straps
# that fill what their strips leave are not listed: the bottom mirror row's vss strap (2.3 um of m2, m3
# and m4 under the m5 vss plate, 13.64 mA in all at the pin), the tail_dacs' vss strap (3.65 um of m2
# and m3, 4.78 mA) and their switch straps (3.7 um of m2 and m3, 3.60 and 2.47 mA).
set strap(l0)           2.3    ;# m4 from the buffer pair to the l0 pins, 3.28 mA a side
set strap(l0_band)      0.9    ;# m2, m3 and m4 over the buffer pair, 3.08 mA (l0p) into its drop
set strap(pair_tail)    0.7    ;# m2 and m3 under the buffer pair, 1.33 mA at most between risers
set strap(buffer_riser) 2.0    ;# m3 and m4, m3 alone in the pair's row, 2.30 mA at most
set strap(mirror_tail)  1.1    ;# m2, m3 and m4 across each mirror row, 2.21 mA at most
set strap(ib_buf)       1.1    ;# m2 in the diode's row, 0.63 mA
set strap(s)            2.1    ;# m4, sp and sn from the pins to the LF tap, 3.04 mA a side
set strap(s_band)       0.635  ;# m2 and m3 over the taps, 1.24 mA a side past the LF tap
set strap(s_lf)         1.05   ;# m4 over the LF tap's S straps, 2.59 mA a side
set strap(s_window)     1.15   ;# m2 and m3 of sp where the LF tail crosses it, 2.14 mA
set strap(tap_tail)     0.5    ;# m2 and m3 under each tap, m4 near its riser, 1.70 mA at most
set strap(tail_reach)   2.3    ;# m4 on each tap tail strap past either side of its riser
set strap(tail_lf)      2.5    ;# m4 from the LF tap to its switches, 3.60 mA
set strap(tail_hf)      1.8    ;# m4 from the HF tap to its switches, 2.47 mA
set strap(leg)          0.4    ;# m1 from each switch up to its unit, 0.24 mA (LF), 0.165 mA (HF)
set strap(dac_vss)      3.2    ;# m5 from the tail_dacs' vss strap down to the vss plate, 6.46 mA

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

# m2 strap across the strips of one net, doubled by m3 and m4 over its whole length
proc stacked_strap {net y1 y2 {reach {}}} {
    lassign [strap $net $y1 $y2 $reach] x1 x2
    via2 $x1 $y1 $x2 $y2
    via3 $x1 $y1 $x2 $y2
    list $x1 $x2
}

# m4 to m5 over one rectangle, which is the via's own area; m5 reaches 0.12 um past it
proc via4 {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 [expr {min($x1, $x2) - 0.12}] [expr {min($y1, $y2) - 0.12}] [expr {max($x1, $x2) + 0.12}] [expr {max($y1, $y2) + 0.12}]
    rect via4 $x1 $y1 $x2 $y2
}

# m2 strap up to m5 over x1 to x2, the m4 landing 1.18 um high from the strap's foot
proc vss_stack {x1 x2 y1 y2} {
    via2 $x1 $y1 $x2 $y2
    via3 $x1 $y1 $x2 $y2
    via4 $x1 $y1 $x2 [expr {max($y2, $y1 + 1.18)}]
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
# Each row's tail strap is its top strap and its vss strap its bottom one, with the diode's ib strap
# between them in the diode's row. The risers from the pair cross every vss strap above the bottom row,
# so those stay on m2 and climb to the m5 vss plate in stacks between the risers.
set ib_slot [slot left 5]
set centre [expr {$left + 1.0 + $content / 2}]
set strap_half [expr {min($tail_w, $bdiode_w) / 2 - 0.15}]
# risers spread under the pair, clear of l0p's drop at its right end
set risers 4
set riser_end [expr {$left + 1.0 + $pair_span - $strap(l0) - 1.0}]
set riser_xs {}
for {set i 0} {$i < $risers} {incr i} {
    lappend riser_xs [expr {$left + 1.0 + ($i + 0.5) * ($riser_end - $left - 1.0) / $risers}]
}
set ib_drops {}
set plate_top 0.0
foreach mirror_yc $mirror_ycs {a b} $tail_fingers r [lsearch -all $mirror_ycs *] {
    mirror_row $centre $mirror_yc $mirror_half buffer_tail buffer_diode $a $b ib_buf tail [expr {$r == $diode_row}]

    set top [expr {$mirror_yc + $strap_half}]
    set bottom [expr {$mirror_yc - $strap_half}]
    set mirror_tail [list [expr {$top - $strap(mirror_tail)}] $top]
    set vss_top [expr {[lindex $mirror_tail 0] - 0.3}]
    if {$r == $diode_row} {
        # the ib strap is m2 alone, so 0.2 um gaps do on either side of it
        set ib_top [expr {[lindex $mirror_tail 0] - 0.2}]
        set mirror_ib [list [expr {$ib_top - $strap(ib_buf)}] $ib_top]
        set vss_top [expr {[lindex $mirror_ib 0] - 0.2}]
        strap ib_buf {*}$mirror_ib [expr {$ib_slot - $half_spine}]
        lappend ib_drops {*}$mirror_ib
    }
    if {$r == 0} {set bottom_tail $mirror_tail}
    # m4 on the upper rows' tail straps stops where the l0p wire above begins
    lassign [strap tail {*}$mirror_tail] x1 x2
    via2 $x1 [lindex $mirror_tail 0] $x2 [lindex $mirror_tail 1]
    if {$r > 0} {set x2 $riser_end}
    via3 $x1 [lindex $mirror_tail 0] $x2 [lindex $mirror_tail 1]

    if {$r == 0} {
        stacked_strap vss $bottom $vss_top [list $left $right]
        via4 $left $bottom $right $vss_top
        # the rings join vss here alone, so that no supply current runs in their m1
        via1 [expr {$left - 0.16}] $bottom [expr {$left + 0.16}] $vss_top
    } else {
        strap vss $bottom $vss_top [list $left $right]
        set last -100.0
        for {set x [expr {$left + 2.0}]} {$x < $right - 2.0} {set x [expr {$x + 0.5}]} {
            set clear [expr {$x - $last >= 4.0}]
            foreach riser $riser_xs {
                if {abs($x - $riser) < $strap(buffer_riser) / 2 + 1.2} {set clear 0}
            }
            if {!$clear} continue
            vss_stack [expr {$x - 0.8}] [expr {$x + 0.8}] $bottom $vss_top
            set last $x
        }
        set plate_top [expr {max($plate_top, $bottom + 1.18 + 0.12)}]
    }

    set y [bar ib_buf 1 0 [expr {$ib_slot - $half_spine}]]
    lappend ib_drops [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# vss plate over the mirror, which every vss current reaches
rect m5 $left -0.2 $right $plate_top

# BUFFER PAIR
# S has no capacitor of its own to absorb wiring, so the pair sits at the left, next to the S pins, and an
# empty level separates its two gate bars on each side. The line nodes take the long wires instead.
new_row $pair_yc [expr {$pair_w / 2}]
set pair_x1 [expr {$left + 1.0}]
set pair_x2 [expr {$pair_x1 + $pair_span}]
island $pair_x1 $pair_yc $size(buffer_pair) {*}[pair_lists $pair_nf bp bn l0n l0p tail]
# the straps share out the strips' length, what is left going to equal gaps
set top [expr {$pair_yc + $pair_w / 2 - 0.15}]
set bottom [expr {$pair_yc - $pair_w / 2 + 0.15}]
set h $strap(l0_band)
set gap [expr {($top - $bottom - 2 * $h - $strap(pair_tail)) / 2}]
if {$gap < 0.4} {error "the buffer pair's straps don't fit its strips"}
set pair_a [list [expr {$top - $h}] $top]
set pair_b [list [expr {$top - 2 * $h - $gap}] [expr {$top - $h - $gap}]]
set pair_tail [list $bottom [expr {$bottom + $strap(pair_tail)}]]

lassign [strap tail {*}$pair_tail] x1 x2
via2 $x1 [lindex $pair_tail 0] $x2 [lindex $pair_tail 1]

# Past the pair the two drain wires part, one above the fingers and one below, so they couple less.
foreach net {l0n l0p} band [list $pair_a $pair_b] dir {1 -1} {
    lassign $band y1 y2
    lassign [stacked_strap $net $y1 $y2] x1 x2
    set y [expr {$pair_yc + $dir * ($pair_w / 2 + [ext 1])}]
    set half [expr {$strap(l0) / 2}]
    rect m4 [expr {$x2 - $strap(l0)}] [expr {min($y1, $y - $half)}] $x2 [expr {max($y2, $y + $half)}]
    rect m4 [expr {$x2 - $strap(l0)}] [expr {$y - $half}] $edge_right [expr {$y + $half}]
    pin $net m4 [expr {$edge_right - 0.3}] $y
}
foreach net {bp bn} slot {0 1} level {0 2} {
    set x [slot left $slot]
    gate_spine $net $x $level [expr {$x - $half_spine}] $pair_yc
}

# tail risers, pair to mirror, on m3 and m4 up to the pair's ring and on m3 alone beside l0p's strap
set half [expr {$strap(buffer_riser) / 2}]
foreach x $riser_xs {
    via3 [expr {$x - $half}] [lindex $bottom_tail 0] [expr {$x + $half}] $ring_y1
    rect m3 [expr {$x - $half}] $ring_y1 [expr {$x + $half}] [lindex $pair_tail 1]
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
set top [expr {$tap_yc + $tap_w / 2 - 0.15}]
set bottom [expr {$tap_yc - $tap_w / 2 + 0.15}]
set tap_a [list [expr {$top - $strap(s_band)}] $top]
set tap_b [list $bottom [expr {$bottom + $strap(s_band)}]]
set tap_tail [list [expr {$tap_yc - $strap(tap_tail) / 2}] [expr {$tap_yc + $strap(tap_tail) / 2}]]
if {[lindex $tap_tail 1] > [lindex $tap_a 0] - 0.4} {error "the taps' straps don't fit their strips"}
foreach dac {lf hf} {
    set tap_range($dac) [strap tail_$dac {*}$tap_tail]
    via2 [lindex $tap_range($dac) 0] [lindex $tap_tail 0] [lindex $tap_range($dac) 1] [lindex $tap_tail 1]
}
foreach net {sp sn} band [list $tap_a $tap_b] {
    set s_range($net) [strap $net {*}$band]
    via2 [lindex $s_range($net) 0] [lindex $band 0] [lindex $s_range($net) 1] [lindex $band 1]
}

# The LF tail leaves its strap past sp's second strip in the LF tap, where sp has given up that strip's
# current. sp drops its m4 there and widens on m2 and m3 to carry the rest under the riser.
set lf_end [lindex $tap_range(lf) 1]
# right edge of the last strip of net in the LF tap, past which the HF tap's 1.24 mA alone remains
proc lf_last {net} {
    set found {}
    foreach x [strip_xs $net] {if {$x < $::lf_end} {set found [expr {$x + 0.16}]}}
    return $found
}
set window_left [expr {[lindex [strip_xs sp] 1] + 0.16}]
set riser_lf [expr {$window_left + 0.3 + $strap(tail_lf) / 2}]
set window_right [expr {$riser_lf + $strap(tail_lf) / 2 + 0.3}]
if {$window_right > $lf_end} {error "the LF tail's riser leaves its tap"}

# The S pins keep the first drawing's band centres, where the preamp's S bands meet them, and each band
# widens away from the other. Over the LF tap m4 doubles the m2 and m3 straps, set 0.2 um back from their
# inner edges to keep clear of the tail's m4.
lassign [straps $tap_yc [expr {$tap_w / 2 - 0.15}] 3] first_a - first_b
set y1 [lindex $first_a 0]
set y2 [expr {[lindex $tap_a 0] + 0.2}]
rect m4 $edge_left $y1 [expr {[lindex $s_range(sp) 0] + 0.32}] [expr {$y1 + $strap(s)}]
foreach {x1 x2} [list [lindex $s_range(sp) 0] $window_left $window_right [lf_last sp]] {
    via3 $x1 $y2 $x2 [lindex $tap_a 1]
    rect m4 $x1 $y2 $x2 [expr {$y2 + $strap(s_lf)}]
}
set y2 [expr {[lindex $tap_tail 1] + 0.4}]
via2 [expr {$window_left - 0.3}] $y2 [expr {$window_right + 0.3}] [expr {$y2 + $strap(s_window)}]
pin sp m4 [expr {$edge_left + 0.3}] [expr {([lindex $first_a 0] + [lindex $first_a 1]) / 2}]

set y1 [lindex $first_b 1]
set y2 [expr {[lindex $tap_b 1] - 0.2}]
rect m4 $edge_left [expr {$y1 - $strap(s)}] [expr {[lindex $s_range(sn) 0] + 0.32}] $y1
via3 [lindex $s_range(sn) 0] [lindex $tap_b 0] [lf_last sn] $y2
rect m4 [lindex $s_range(sn) 0] [expr {$y2 - $strap(s_lf)}] [lf_last sn] $y2
pin sn m4 [expr {$edge_left + 0.3}] [expr {([lindex $first_b 0] + [lindex $first_b 1]) / 2}]

foreach net {l8p l6p l8n l6n} slot {0 1 2 3} level {0 2 4 6} {
    set x [slot right $slot]
    gate_spine $net $x $level [expr {$x + $half_spine}] $tap_yc
}

# TAIL DACS
proc leg_y {k} {
    expr {$::unit_yc - max($::unit_w, $::ddiode_w) / 2 - 0.6 - $k * 0.6}
}

# Units mirror about the diode, leg 0 facing the dummy unit. Each unit's switch sits below its leg strip,
# and the unit's current runs straight down an m1 column to it. The leg bar joins the units of one leg.
new_row $unit_yc [expr {max($unit_w, $ddiode_w) / 2}]
set unit_step [pitch [get dac_unit l]]
set unit_bottom [expr {$unit_yc - $unit_w / 2 + 0.2}]
set switch_top [expr {$switch_yc + $switch_w / 2 - 0.2}]
set leg_left [expr {0.115 - $strap(leg)}]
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
            rect m1 [expr {$first + $leg_left}] $switch_top [expr {$first + 0.115}] [leg_y $slot]
        }
        set x [expr {$x + $half_span + $island_gap}]
    }

    # leg bars under the units
    foreach k {0 1 2 3} {
        set y [leg_y $k]
        foreach leg $leg_xs($k) {
            rect m1 [expr {$leg + $leg_left}] $y [expr {$leg + 0.115}] $unit_bottom
            via1 [expr {$leg - 0.16}] [expr {$y - 0.16}] [expr {$leg + 0.16}] [expr {$y + 0.16}]
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$leg_xs($k)] - 0.16}] [expr {$y - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$leg_xs($k)] + 0.16}] [expr {$y + 0.19}]
    }
}

lassign [straps $unit_yc [expr {min($unit_w, $ddiode_w) / 2 - 0.15}] 2] unit_ib unit_vss
lassign [strap vss {*}$unit_vss [list $left $right]] x1 x2
via2 $x1 [lindex $unit_vss 0] $x2 [lindex $unit_vss 1]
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

# The tail_dacs' vss drops to the plate on m5 just right of the taps, where it crosses the buffer pair's
# drain straps rather than the wider l0 wires.
set column [expr {[lindex $tap_range(hf) 1] + 2.0 + $strap(dac_vss) / 2}]
set half [expr {$strap(dac_vss) / 2}]
lassign $unit_vss y1 y2
via3 [expr {$column - $half}] $y1 [expr {$column + $half}] $y2
via4 [expr {$column - $half}] $y1 [expr {$column + $half}] $y2
rect m5 [expr {$column - $half}] [expr {$plate_top - 1.0}] [expr {$column + $half}] $y2

# TAILS, TAP TO SWITCHES
# m4 doubles each tap's tail strap near its riser, where the strap carries most, and stops short of the
# S straps' m4 further out
proc tail_m4 {dac x half} {
    lassign $::tap_range($dac) x1 x2
    lassign $::tap_tail y1 y2
    via3 [expr {max($x1, $x - $half - $::strap(tail_reach))}] $y1 [expr {min($x2, $x + $half + $::strap(tail_reach))}] $y2
}

# The LF tail climbs to a jog under the switch row and lands on the left end of its switch strap. The HF
# tail climbs clear of that landing and runs over the LF switches on m4 to its own switch strap.
set landing [expr {[lindex $switch_range(lf) 0] + $strap(tail_lf)}]
set jog [list [expr {$switch_yc - $switch_w / 2 - 0.3 - $strap(tail_lf)}] [expr {$switch_yc - $switch_w / 2 - 0.3}]]
if {[lindex $jog 0] < $ring_y3 + 0.4} {error "the LF tail's jog doesn't fit under the switch row"}
set half [expr {$strap(tail_lf) / 2}]
tail_m4 lf $riser_lf $half
rect m4 [expr {$riser_lf - $half}] [lindex $tap_tail 0] [expr {$riser_lf + $half}] [lindex $jog 1]
rect m4 [expr {$riser_lf - $half}] [lindex $jog 0] $landing [lindex $jog 1]
rect m4 [lindex $switch_range(lf) 0] [lindex $jog 0] $landing [lindex $switch_band 1]
via3 [lindex $switch_range(lf) 0] [lindex $switch_band 0] $landing [lindex $switch_band 1]

set riser_hf [expr {$landing + 0.5 + $strap(tail_hf) / 2}]
if {$riser_hf + $strap(tail_hf) / 2 > [lindex $tap_range(hf) 1]} {error "the HF tail's riser leaves its tap"}
set half [expr {$strap(tail_hf) / 2}]
set y1 [expr {$switch_yc - $half}]
set y2 [expr {$switch_yc + $half}]
set hf_landing [expr {[lindex $switch_range(hf) 0] + 2 * $strap(tail_hf)}]
tail_m4 hf $riser_hf $half
rect m4 [expr {$riser_hf - $half}] [lindex $tap_tail 0] [expr {$riser_hf + $half}] $y2
rect m4 [expr {$riser_hf - $half}] $y1 $hf_landing $y2
via3 [lindex $switch_range(hf) 0] $y1 $hf_landing $y2

# GUARD RINGS
set ring_pairs {}
foreach y1 [lrange $mirror_rings 0 end-1] y2 [lrange $mirror_rings 1 end] {lappend ring_pairs $y1 $y2}
foreach {y1 y2} [list {*}$ring_pairs $ring_y1 $ring_y2 $ring_y2 $ring_y3 $ring_y3 $ring_y4] {
    ring $left $y1 $right $y2
}
pin vss m5 [expr {$left + 1.0}] $ring_y0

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
