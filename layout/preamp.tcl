# SIZES
# w is the width of one finger in um and nf counts the fingers of one pair side or of one mirror device.
# Resistor units are the kit's res_high_po at w and l. The tails' finger counts follow from the mirror
# rows below. A resize is an edit of this block.
set size(pre1_pair)   {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.15 nf 28}
set size(pre2_pair)   {model sky130_fd_pr__nfet_01v8_lvt w 4.0 l 0.15 nf 8}
set size(diode)       {model sky130_fd_pr__nfet_01v8 w 4.0 l 0.5 nf 24}
set size(tail)        {model sky130_fd_pr__nfet_01v8 w 10.0 l 0.5}
set size(unit_res)    {model sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.24}
set size(divider_top) {model sky130_fd_pr__res_high_po_1p41 w 1.41 l 21.5}
set size(divider_bot) {model sky130_fd_pr__res_high_po_1p41 w 1.41 l 27.5}
set size(switch_top)  {model sky130_fd_pr__pfet_01v8 w 5.0 l 0.25 nf 48}
set size(switch_bot)  {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.15 nf 8}
set size(pole_cap)    {w 9.74 l 9.74}
set size(cm_cap)      {w 31.5 l 31.5}
set size(ib_cap)      {w 22.2 l 22.2}

# Strap widths in um, with the DC current at ss, 85 C, 1.89 V and low resistance. A strap that collects
# current along its length is sized for its most loaded section. Every divider unit and switch carries at
# most 56 uA and every keeper unit 5 uA, so their straps are drawn at the widths that their vias need
# rather than from current.
set strap(switch)      0.8    ;# source and drain straps, m2, 56 uA
set strap(divider)     0.5    ;# vdd, vcm, dtop and dbot on m3 and m4, 61 uA at most (divider and keeper)
set strap(unit)        1.31   ;# unit to unit on m1 and m2, the contact pad's width, 56 uA
set strap(vdd_bar)     5.9    ;# m5 along each resistor row's vdd heads and down the left side, 12.76 mA
set strap(vss_trunk)   9.0    ;# m5 from the mirror rows down to the vss pin, 20.1 mA
set strap(vss_row)     3.7    ;# m3 over each mirror row's m2 vss strap, out to the trunk, 5.0 mA
set strap(load)        1.5    ;# m3 or m4 riser from one PRE1 load unit, 2.16 mA
set strap(rs_near)     2.2    ;# m3 riser from an R_S unit over PRE2, 3.14 mA
set strap(rs_far)      1.6    ;# m5 riser from an R_S unit across PRE2, 3.14 mA
set strap(pre1_drain)  1.0    ;# m3, ap and an, 1.39 mA at most
set strap(pre1_tail)   1.1    ;# m2 and m3, t1, 1.85 mA at most between risers
set strap(t1_risers)   {3.0 2.5 2.5 2.7} ;# m4, t1 from PRE1 to the mirror, 3.2, 3.1, 3.3 and 3.3 mA
set strap(pre2_drain)  {0.75 1.05} ;# m3, sp and sn over PRE2, 0.81 mA on the thin parts, 1.52 mA where deep
set strap(pre2_tail)   1.2    ;# m2 and m3, and m4 left of the sn riser, t2, 3.7 mA at most
set strap(t2_hat)      3.0    ;# m5 over PRE2 and the channel, t2, 6.5 mA
set strap(t2_riser)    2.94   ;# m5 down beside PRE1, then m3 and m4 through the lower resistor row, 6.5 mA
set strap(t2_mirror)   4.8    ;# m4 down the mirror rows, 6.5 mA
set strap(s_band)      2.1    ;# sp on m4 and sn on m3 out to the core's edge, 3.04 mA

set output build/layout/preamp.gds
source [file join [file dirname [info script]] procs.tcl]

# Mirror rows, left to right: tail units of two fingers (1 for PRE1's tail, 2 for PRE2's), the diode,
# then the same units mirrored. Four rows give 192 and 96 tail fingers and 24 diode fingers.
set mirror_rows 4
set mirror_half_units {1 2 1 1 2 1 1 2 1 1 2 1 1 2 1 1 2 1}
set diode_row_nf 6

# Resistor columns, left to right. An empty column (none) lets PRE2's tail through the lower row and the
# pole capacitors' wires through the upper one.
set upper_units {inp inn inp inn ap an ap none sp sn}
set lower_units {inn inp inn inp an ap an none sn sp}

# FLOORPLAN
# The cell shares the core's coordinates. Its right edge is the core's left edge, where sp and sn
# leave on m4 in line with the core's S bands.
load preamp
snap internal
drc off

set edge -9.1
# the core's S bands, whose inner edges the preamp's bands keep as they widen away from each other
set core_sp {29.865 30.5}
set core_sn {27.8 28.435}
set sp_band [list [lindex $core_sp 0] [expr {[lindex $core_sp 0] + $strap(s_band)}]]
set sn_band [list [expr {[lindex $core_sn 1] - $strap(s_band)}] [lindex $core_sn 1]]
set spine_width 0.8
set half_spine [expr {$spine_width / 2}]

# poly half length of a resistor unit, and the width of a row of nx units as the generator spaces them
proc res_half {l} {expr {($l - 0.16) / 2 + 2.16}}
proc res_span {name nx} {expr {$nx * ([get $name w] + 0.48) - 0.48}}
# MIM bottom plate as the generator draws it round the capacitor
proc plate_w {name} {expr {[get $name w] + 1.86}}
proc plate_h {name} {expr {[get $name l] + 0.4}}
set ring_right [expr {$edge - 0.8}]
set res_x0 [expr {$ring_right - 1.0 - [res_span unit_res [llength $upper_units]]}]
set ring_left [expr {$res_x0 - 1.0}]
set column_step [expr {[get unit_res w] + 0.48}]
proc column_left {k} {expr {$::res_x0 + $k * $::column_step}}
proc column_right {k} {expr {[column_left $k] + [get unit_res w]}}
proc column_x {k} {expr {[column_left $k] + [get unit_res w] / 2}}

set pre1_w [get pre1_pair w]
set pre2_w [get pre2_pair w]
set pre1_nf [get pre1_pair nf]
set pre2_nf [get pre2_pair nf]
set pairs_yc [expr {([lindex $sn_band 1] + [lindex $sp_band 0]) / 2}]
set pairs_half [expr {max($pre1_w, $pre2_w) / 2}]
set ring_m1 [expr {$pairs_yc - $pairs_half - [ext 3] - $ring_gap}]
set ring_m2 [expr {$pairs_yc + $pairs_half + [ext 3] + $ring_gap}]
set row_half [res_half [get unit_res l]]
set upper_yc [expr {$ring_m2 + 1.0 + $row_half}]
set ring_t2 [expr {$upper_yc + $row_half + 1.0}]
set lower_yc [expr {$ring_m1 - 1.0 - $row_half}]
set ring_b1 [expr {$lower_yc - $row_half - 1.0}]
set cap_y [expr {$ring_t2 + 3.0}]

# PRE2 stands 2.9 um in from the ring, so that the riser from the lower R_S unit on the right passes
# beside it.
set pre2_span [span $size(pre2_pair) [expr {2 * $pre2_nf + 2}]]
set pre1_span [span $size(pre1_pair) [expr {2 * $pre1_nf + 2}]]
set pre2_x2 [expr {$ring_right - 2.9}]
set pre2_x1 [expr {$pre2_x2 - $pre2_span}]
# channel between the pairs for the ap and an spines, inlet left of PRE1 for inp, inn and vcm
proc channel {k} {expr {$::pre2_x1 - $::slot_first - $k * $::slot_step}}
set pre1_x2 [expr {[channel 1] - $slot_first}]
set pre1_x1 [expr {$pre1_x2 - $pre1_span}]
proc inlet {k} {expr {$::pre1_x1 - $::slot_first - $k * $::slot_step}}
foreach net {ap an} k {0 1} {set spine_x($net) [channel $k]}
foreach net {inp inn vcm} k {0 1 2} {set spine_x($net) [inlet $k]}

# The divider and its keeper lie in two rows under the ib capacitor, as wide as the cell, with the
# switches beside the capacitor. vdd and vcm come down the left side to them.
set input_x -83.08                ;# inp and inn pins, where the floorplan brings the inputs in
set array_slots 39
set array_left [expr {$ring_right - 2.0 - [res_span divider_bot $array_slots]}]
set left_vdd_x [expr {$array_left + 0.55}]
set left_vcm_x [expr {$left_vdd_x + 1.2}]
set supply_left [expr {$array_left - 0.12}]

# x ranges of the risers and bars that cross the rows. Load risers sit over their own units and R_S
# risers over theirs. PRE1's tail risers take the room that the load risers leave, the last of them in
# the lower row's empty column beside PRE2's tail.
proc from_left {k offset width} {list [expr {[column_left $k] + $offset}] [expr {[column_left $k] + $offset + $width}]}
proc from_right {k offset width} {list [expr {[column_right $k] - $offset - $width}] [expr {[column_right $k] - $offset}]}
proc grow {range by} {list [expr {[lindex $range 0] - $by}] [expr {[lindex $range 1] + $by}]}
set load_x(upper,4) [from_left 4 0.15 $strap(load)]
set load_x(lower,4) [from_left 4 0.15 $strap(load)]
set load_x(lower,5) [from_left 5 0.1 $strap(load)]
set load_x(upper,5) [from_left 5 [expr {0.4 + $strap(load)}] $strap(load)]
set load_x(upper,6) [from_right 6 0.1 $strap(load)]
set load_x(lower,6) [from_right 6 0.1 $strap(load)]
lassign $strap(t1_risers) w1 w2 w3 w4
set t1_x [list [grow [list [column_x 3] [column_x 3]] [expr {$w1 / 2}]] [from_right 4 0.1 $w2] \
    [from_right 5 -0.84 $w3] [from_left 7 -0.35 $w4]]
set t2_x [from_right 7 0.04 $strap(t2_riser)]
set t2_wide [list [lindex $t2_x 0] [expr {[lindex $t2_x 0] + $strap(t2_mirror)}]]
set rs_x(upper,8) [from_right 8 0.14 $strap(rs_near)]
set rs_x(lower,8) [from_left 8 2.99 $strap(rs_near)]
set rs_x(lower,9) [from_right 9 0.15 $strap(rs_far)]
set rs_x(upper,9) [list [expr {[lindex $rs_x(lower,9) 0] - 1.6 - $strap(rs_far)}] [expr {[lindex $rs_x(lower,9) 0] - 1.6}]]

# RESISTOR ROWS
# one generator array for each run of units between empty columns
proc resistor_row {units yc} {
    set start -1
    for {set k 0} {$k <= [llength $units]} {incr k} {
        set empty [expr {$k == [llength $units] || [lindex $units $k] eq "none"}]
        if {!$empty && $start < 0} {set start $k}
        if {$empty && $start >= 0} {
            set drawn [resistors unit_res [column_left $start] $yc [expr {$k - $start}]]
            set start -1
        }
    }
    return $drawn
}
set upper [resistor_row $upper_units $upper_yc]
set lower [resistor_row $lower_units $lower_yc]
set pad_half [dict get $upper half]
set res_xs {}
for {set k 0} {$k < [llength $upper_units]} {incr k} {lappend res_xs [column_x $k]}
proc unit_xs {units nets} {
    set xs {}
    foreach i [lsearch -all -regexp $units ^([join $nets |])$] {lappend xs [lindex $::res_xs $i]}
    return $xs
}

# The termination has two inner buses over the pads facing the pairs, inp on the one nearer the pairs,
# and an outer bus to vcm. Each load and R_S unit has an m2 plate over its inner pad, which its riser
# leaves, and a stack from its outer pad up to the row's vdd bar. A head that fed its riser on m1 alone
# would carry up to 2 mA across a 1.95 um pad.
foreach units [list $upper_units $lower_units] pads [list $upper $lower] side {upper lower} dir {-1 1} {
    lassign [dict get $pads [expr {$dir < 0 ? "bottom" : "top"}]] y1 y2
    set near [expr {$dir < 0 ? [list $y1 [expr {$y1 + 0.8}]] : [list [expr {$y2 - 0.8}] $y2]}]
    set far [expr {$dir < 0 ? [list [expr {$y2 - 0.8}] $y2] : [list $y1 [expr {$y1 + 0.8}]]}]
    foreach net {inp inn} strip_band [list $near $far] {
        set band($side,$net) $strip_band
        bus [unit_xs $units $net] $pad_half {*}$strip_band $spine_x($net)
    }
    set inner($side) [list $y1 $y2]
    set outer($side) [dict get $pads [expr {$dir < 0 ? "top" : "bottom"}]]
    set band($side,vcm) $outer($side)
    bus [unit_xs $units {inp inn}] $pad_half {*}$outer($side)
    foreach x [unit_xs $units {ap an sp sn}] {
        via1 [expr {$x - $pad_half}] $y1 [expr {$x + $pad_half}] $y2
    }
}
# vdd bars clear of the inner heads and of ap's m4 to its pole capacitor. Right of PRE2's tail drop the
# lower bar feeds R_S alone and stands lower, 1.6 um under the drop.
set upper_bar [list [expr {[lindex $inner(upper) 1] + 1.15}] [expr {$cap_y - 2.54}]]
set lower_bar [list [expr {[lindex $inner(lower) 0] - 1.15 - $strap(vdd_bar)}] [expr {[lindex $inner(lower) 0] - 1.15}]]
set lower_right [list [lindex $lower_bar 0] [expr {[lindex $outer(lower) 1] + 0.12}]]

# m4 to m5 over one rectangle, which is the via's own area, with m5 reaching 0.12 um past it
proc via4 {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 [expr {min($x1, $x2) - 0.12}] [expr {min($y1, $y2) - 0.12}] [expr {max($x1, $x2) + 0.12}] [expr {max($y1, $y2) + 0.12}]
    rect via4 $x1 $y1 $x2 $y2
}

# PRE1
# ap above the tail strap and an below it, near the strip ends. The drain straps are m3 over pads on their
# own strips, which keeps m2 off the tail strips, and they reach their spines on m2. The tail strap is m2
# under m3.
new_row $pairs_yc [expr {$pre1_w / 2}]
island $pre1_x1 $pairs_yc $size(pre1_pair) {*}[pair_lists $pre1_nf inp inn an ap t1]
lassign [end_straps $pairs_yc [expr {$pre1_w / 2}] $strap(pre1_drain) $strap(pre1_tail) 0.2] pre1_top pre1_tail pre1_bottom
set strap_band(t1) $pre1_tail
lassign $pre1_tail y1 y2
set strap_x(t1) [strap t1 $y1 $y2]
via2 {*}[lindex $strap_x(t1) 0] $y1 [lindex $strap_x(t1) 1] $y2
foreach net {ap an} strip_band [list $pre1_top $pre1_bottom] {
    lassign $strip_band y1 y2
    set xs [strip_xs $net]
    set x2 [expr {[lindex $xs end] + 0.19}]
    foreach x $xs {
        via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        via2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    }
    rect m3 [expr {[lindex $xs 0] - 0.19}] $y1 $x2 $y2
    set strap_band($net) $strip_band
    set strap_x($net) [list [expr {[lindex $xs 0] - 0.19}] $x2]
    rect m2 [expr {$x2 - 0.38}] $y1 [expr {$spine_x($net) + $half_spine}] $y2
    via2 [expr {$spine_x($net) - $half_spine}] $y1 [expr {$spine_x($net) + $half_spine}] $y2
}
foreach net {inp inn} level {0 2} {
    lappend drops($net) {*}[gate_bars $net $level [expr {$spine_x($net) - $half_spine}]]
}

# PRE2
# sp and sn on m3 at the strip ends, reaching 0.35 um past them over the gate contacts, with the tail strap
# between them. The S straps are deeper only between each near riser and the drains that it feeds, so
# that the rest keeps its distance from the tail strap. The tail current leaves on an m5 hat over PRE2's
# left half, which carries it out to the left and down beside PRE1.
new_row $pairs_yc [expr {$pre2_w / 2}]
island $pre2_x1 $pairs_yc $size(pre2_pair) {*}[pair_lists $pre2_nf ap an sn sp t2]
set strip_top [expr {$pairs_yc + $pre2_w / 2}]
set strip_bottom [expr {$pairs_yc - $pre2_w / 2}]
lassign $strap(pre2_drain) thin deep
set strap_band(sp) [list [expr {$strip_top + 0.35 - $thin}] [expr {$strip_top + 0.35}]]
set strap_band(sn) [list [expr {$strip_bottom - 0.35}] [expr {$strip_bottom - 0.35 + $thin}]]
set deep_band(sp) [list [expr {$strip_top + 0.35 - $deep}] [expr {$strip_top + 0.35}]]
set deep_band(sn) [list [expr {$strip_bottom - 0.35}] [expr {$strip_bottom - 0.35 + $deep}]]
set strap_band(t2) [list [expr {$pairs_yc - $strap(pre2_tail) / 2}] [expr {$pairs_yc + $strap(pre2_tail) / 2}]]
set pre2_end [expr {$pre2_x2 + 0.16}]

# m3 strap from a net's first strip to x2, y1 to y2, reached from each strip through pads from pad1 to pad2
proc drain_strap {net y1 y2 pad1 pad2 x2} {
    set xs [strip_xs $net]
    foreach x $xs {
        via1 [expr {$x - 0.16}] $pad1 [expr {$x + 0.16}] $pad2
        via2 [expr {$x - 0.19}] $pad1 [expr {$x + 0.19}] $pad2
    }
    rect m3 [expr {[lindex $xs 0] - 0.19}] $y1 $x2 $y2
}
drain_strap sp {*}$strap_band(sp) [lindex $strap_band(sp) 0] $strip_top $pre2_end
drain_strap sn {*}$strap_band(sn) $strip_bottom [lindex $strap_band(sn) 1] [expr {$edge - 0.5}]
rect m3 [lindex $rs_x(upper,8) 0] [lindex $deep_band(sp) 0] [expr {[lindex [strip_xs sp] 2] + 0.19}] [lindex $deep_band(sp) 1]
rect m3 [lindex $rs_x(lower,8) 0] [lindex $deep_band(sn) 0] [lindex $rs_x(upper,9) 1] [lindex $deep_band(sn) 1]

lassign $strap_band(t2) y1 y2
lassign [strap t2 $y1 $y2] x1 x2
via2 $x1 $y1 $x2 $y2
via3 $x1 $y1 [expr {[lindex $rs_x(upper,9) 0] - 0.25}] $y2
set hat_x2 [expr {[lindex $rs_x(upper,9) 0] - 1.6}]
via4 [expr {$x1 + 0.12}] $y1 [expr {$hat_x2 - 0.12}] $y2
set drop_x $t2_x
rect m5 [lindex $drop_x 0] [expr {$pairs_yc - $strap(t2_hat) / 2}] $hat_x2 [expr {$pairs_yc + $strap(t2_hat) / 2}]
set drop_y1 [expr {[lindex $lower_right 1] + 1.6 + 0.12}]
set t2_top [expr {$drop_y1 + 3.0}]
via4 [expr {[lindex $drop_x 0] + 0.12}] $drop_y1 [expr {[lindex $drop_x 1] - 0.12}] $t2_top
rect m5 [lindex $drop_x 0] [expr {$drop_y1 - 0.12}] [lindex $drop_x 1] [expr {$pairs_yc - $strap(t2_hat) / 2}]
foreach net {ap an} level {0 2} {
    lappend drops($net) {*}[gate_bars $net $level [expr {$spine_x($net) - $half_spine}]]
}

# ROWS TO STRAPS
# Load units reach the strap on their own side on m3 and the far one on m4.
foreach {side k net} {upper 4 ap upper 6 ap lower 4 an lower 6 an} {
    lassign $load_x($side,$k) x1 x2
    lassign $inner($side) b1 b2
    lassign $strap_band($net) s1 s2
    via2 $x1 $b1 $x2 $b2
    rect m3 $x1 [expr {min($b1, $s1)}] $x2 [expr {max($b2, $s2)}]
}
foreach {side k net} {upper 5 an lower 5 ap} {
    lassign $load_x($side,$k) x1 x2
    lassign $inner($side) b1 b2
    lassign $strap_band($net) s1 s2
    via2 $x1 $b1 $x2 $b2
    via3 $x1 $b1 $x2 $b2
    via3 $x1 $s1 $x2 $s2
    rect m4 $x1 [expr {min($b1, $s1)}] $x2 [expr {max($b2, $s2)}]
}

# R_S units over PRE2 reach their own side's strap on m3. The two on the right cross PRE2 on m5, where
# they lie furthest from the strips, the gates and each other: sn lands on its strap, sp on its band.
foreach {side net} {upper sp lower sn} {
    lassign $rs_x($side,8) x1 x2
    lassign $inner($side) b1 b2
    lassign $deep_band($net) s1 s2
    via2 $x1 $b1 $x2 $b2
    rect m3 $x1 [expr {min($b1, $s1)}] $x2 [expr {max($b2, $s2)}]
}
set sn_land [list [expr {$strip_bottom - 0.5}] [lindex $deep_band(sn) 1]]
set sp_land [list [expr {[lindex $sp_band 0] + 0.1}] [expr {[lindex $sp_band 1] - 0.1}]]
foreach {side land} [list upper $sn_land lower $sp_land] {
    lassign $rs_x($side,9) x1 x2
    lassign $inner($side) b1 b2
    lassign $land l1 l2
    via2 $x1 $b1 $x2 $b2
    via3 $x1 $b1 $x2 $b2
    via4 [expr {$x1 + 0.12}] $b1 [expr {$x2 - 0.12}] $b2
    via4 [expr {$x1 + 0.12}] $l1 [expr {$x2 - 0.12}] $l2
    rect m5 $x1 [expr {min($b1, $l1) - 0.12}] $x2 [expr {max($b2, $l2) + 0.12}]
}

# S PINS
# sp leaves on m4 from the right end of its strap. sn runs on its m3 strap, doubled by m4 from its riser,
# and widens on m3 past PRE2 before it steps up to m4 at the edge. The bands keep the inner edges of the
# core's S bands and widen away from each other, with a vss shield between them.
lassign $strap_band(sp) s1 s2
via3 [expr {$pre2_end - 0.8}] [expr {$s1 - 0.05}] $pre2_end [expr {$s2 + 0.05}]
rect m4 [expr {$pre2_end - 0.8}] [lindex $sp_band 0] $edge [lindex $sp_band 1]
lassign $sn_land l1 l2
via3 [lindex $rs_x(upper,9) 0] [lindex $deep_band(sn) 0] [expr {$pre2_end + 0.74}] $l2
rect m3 [lindex $rs_x(upper,9) 0] [lindex $deep_band(sn) 0] [expr {$pre2_end + 0.74}] $l2
rect m4 [lindex $rs_x(upper,9) 0] $l1 [expr {$pre2_end + 0.74}] $l2
rect m3 [expr {$pre2_end + 0.34}] [lindex $sn_band 0] [expr {$edge - 0.5}] [lindex $sn_band 1]
via3 [expr {$edge - 1.3}] [lindex $sn_band 0] [expr {$edge - 0.5}] [lindex $sn_band 1]
rect m4 [expr {$edge - 1.3}] [lindex $sn_band 0] $edge [lindex $sn_band 1]
pin sp m4 [expr {$edge - 0.3}] [expr {([lindex $core_sp 0] + [lindex $core_sp 1]) / 2}]
pin sn m4 [expr {$edge - 0.3}] [expr {([lindex $core_sn 0] + [lindex $core_sn 1]) / 2}]
set shield_y1 [expr {[lindex $sn_band 1] + 0.5}]
set shield_y2 [expr {[lindex $sp_band 0] - 0.5}]
rect m4 [expr {$pre2_end + 0.34}] $shield_y1 [expr {$edge - 0.3}] $shield_y2
stack [expr {$ring_right - 0.3}] $shield_y1 [expr {$ring_right + 0.3}] $shield_y2

# SPINES
# ap and an from PRE1's straps to PRE2's gate bars
foreach net {inp inn} {
    set x $spine_x($net)
    lassign $band(upper,$net) u1 u2
    lassign $band(lower,$net) l1 l2
    spine $x $spine_width $l1 $u2 [list {*}$drops($net) $u1 $u2 $l1 $l2]
}
set x $spine_x(vcm)
spine $x $spine_width [lindex $band(lower,vcm) 0] [lindex $band(upper,vcm) 1] [list {*}$band(lower,vcm) {*}$band(upper,vcm)]
foreach net {ap an} {
    lappend drops($net) {*}$strap_band($net)
    spine $spine_x($net) $spine_width [expr {[tcl::mathfunc::min {*}$drops($net)] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$drops($net)] + 0.3}] $drops($net)
}

# vcm along the termination's outer bus, out to the left side
lassign $band(upper,vcm) b1 b2
rect m2 [expr {$left_vcm_x - 0.3}] $b1 [lindex [unit_xs $upper_units {inp inn}] end] $b2
via2 [expr {$left_vcm_x - 0.3}] $b1 [expr {$left_vcm_x + 0.3}] $b2

# INPUT PINS
foreach net {inp inn} dy {2.5 -2.5} {
    set y [expr {$pairs_yc + $dy}]
    set x $spine_x($net)
    via3 [expr {$x - $half_spine}] [expr {$y - 0.4}] [expr {$x + $half_spine}] [expr {$y + 0.4}]
    rect m4 [expr {$input_x - 0.3}] [expr {$y - 0.4}] [expr {$x + $half_spine}] [expr {$y + 0.4}]
    pin $net m4 $input_x $y
}

# VDD
# vdd enters at its pin on the left side and runs on m5 down the left side and along each resistor row's
# outer heads. The bars step back 1.6 um from the m5 risers of R_S and PRE2's tail where they carry R_S's
# current alone, and keep further from the R_S heads than from the others.
set vdd_y [expr {([lindex $outer(upper) 0] + [lindex $outer(upper) 1]) / 2}]
set vdd_y1 [expr {$vdd_y - 0.7}]
set vdd_y2 [expr {$vdd_y + 0.7}]
set link_x2 [expr {$supply_left + $strap(vdd_bar)}]
set bar_x2 [expr {[column_right 9] + 0.2}]
set near_b [grow $rs_x(upper,9) 1.6]
set upper_top [expr {[lindex $upper_bar 0] + $strap(vdd_bar)}]
rect m5 $supply_left [lindex $lower_bar 0] $link_x2 $upper_top
rect m5 $supply_left [lindex $upper_bar 0] [column_left 6] $upper_top
set rs_left [expr {[column_left 8] - 0.3}]
rect m5 $supply_left [lindex $upper_bar 0] $rs_left [lindex $upper_bar 1]
rect m5 [expr {$rs_left - 1.0}] [expr {[lindex $upper_bar 0] + 0.75}] [lindex $near_b 0] [lindex $upper_bar 1]
rect m5 [expr {[lindex $near_b 0] - 1.0}] [expr {[lindex $inner(upper) 1] + 0.12 + 1.6}] $bar_x2 [lindex $upper_bar 1]
rect m5 $supply_left [lindex $lower_bar 0] [expr {[lindex $drop_x 0] - 1.6}] [lindex $lower_bar 1]
rect m5 [expr {[lindex $drop_x 0] - 2.6}] [lindex $lower_right 0] $bar_x2 [lindex $lower_right 1]

# The pin's own m4 carries the divider's vdd down the left side on m3.
via3 [expr {$left_vdd_x - 0.3}] $vdd_y1 [expr {$left_vdd_x + 0.3}] $vdd_y2
via4 [expr {$supply_left + 0.12}] $vdd_y1 [expr {$supply_left + 1.5}] $vdd_y2
pin vdd m5 $left_vdd_x $vdd_y

# Each load and R_S head is stacked up to its bar over its whole width, less 0.4 um round each tail
# riser that crosses the lower row.
proc vdd_stack {x1 x2 y1 y2 avoid} {
    via1 $x1 $y1 $x2 $y2
    via2 $x1 $y1 $x2 $y2
    set pieces {}
    set from $x1
    foreach range [lsort -real -index 0 $avoid] {
        lassign [grow $range 0.4] a b
        if {$b <= $from || $a >= $x2} continue
        lappend pieces $from [expr {min($a, $x2)}]
        set from $b
    }
    lappend pieces $from $x2
    foreach {a b} $pieces {
        if {$b - $a < 1.2} continue
        via3 $a $y1 $b $y2
        via4 $a $y1 $b $y2
    }
}
foreach side {upper lower} units [list $upper_units $lower_units] {
    set avoid [expr {$side eq "lower" ? [list {*}$t1_x $t2_x] : {}}]
    lassign $outer($side) y1 y2
    foreach x [unit_xs $units {ap an sp sn}] {
        vdd_stack [expr {$x - $pad_half}] [expr {$x + $pad_half}] $y1 $y2 $avoid
    }
}

# CAPACITORS
# vcm's capacitor over the termination, the pole capacitors over R_S. ap rises from its PRE1 strap and an
# on its own spine through the upper row's empty column. Wires on m3 keep 1.6 um from the plates, and
# each bottom plate reaches its ring on m2 from a tab.
proc plate_tie {x1 x2 tab_y1 tab_y2 ring_y} {
    rect m3 $x1 $tab_y1 $x2 $tab_y2
    set inner [expr {$tab_y1 < $ring_y ? $tab_y2 - 0.5 : $tab_y1}]
    via2 $x1 $inner $x2 [expr {$inner + 0.5}]
    rect m2 $x1 [expr {min($inner, $ring_y - 0.2)}] $x2 [expr {max($inner + 0.5, $ring_y + 0.2)}]
    via1 $x1 [expr {$ring_y - 0.2}] $x2 [expr {$ring_y + 0.2}]
}
lassign [mim cm_cap [expr {$ring_left + 0.5}] $cap_y] cm_plate c1 d1 c2 d2
set x [lindex $res_xs 1]
lassign $band(upper,vcm) b1 b2
via2 [expr {$x - $half_spine}] $b1 [expr {$x + $half_spine}] $b2
rect m3 [expr {$x - $half_spine}] $b1 [expr {$x + $half_spine}] [expr {$cap_y - 1.6}]
via3 [expr {$x - $half_spine}] [expr {$cap_y - 2.4}] [expr {$x + $half_spine}] [expr {$cap_y - 1.6}]
rect m4 [expr {$x - $half_spine}] [expr {$cap_y - 2.4}] [expr {$x + $half_spine}] [expr {$d1 + 1.5}]

set pole_x [expr {$ring_right - 0.4 - [plate_w pole_cap]}]
lassign [mim pole_cap $pole_x $cap_y] ap_plate c1 d1 c2 d2
set ap_top [expr {$d2 + 0.2}]
set an_y [expr {$ap_top + 1.5}]

set x [expr {[column_left 7] + 1.3}]
set entry [expr {$c1 + 1.0}]
rect m3 [expr {$x - $half_spine}] [lindex $strap_band(ap) 0] [expr {$x + $half_spine}] [expr {$cap_y - 1.6}]
via3 [expr {$x - $half_spine}] [expr {$cap_y - 2.4}] [expr {$x + $half_spine}] [expr {$cap_y - 1.6}]
rect m4 [expr {$x - $half_spine}] [expr {$cap_y - 2.4}] [expr {$entry + $half_spine}] [expr {$cap_y - 1.6}]
rect m4 [expr {$entry - $half_spine}] [expr {$cap_y - 2.4}] [expr {$entry + $half_spine}] [expr {$d1 + 1.5}]

lassign [mim pole_cap $pole_x $an_y] an_plate c1 d1 c2 d2
set x $spine_x(an)
set mid [expr {($d1 + $d2) / 2}]
rect m3 [expr {$x - $half_spine}] [lindex $strap_band(an) 0] [expr {$x + $half_spine}] [expr {$mid + 0.5}]
via3 [expr {$x - $half_spine}] [expr {$mid - 0.5}] [expr {$x + $half_spine}] [expr {$mid + 0.5}]
rect m4 [expr {$x - $half_spine}] [expr {$mid - 0.5}] [expr {$c1 + 1.5}] [expr {$mid + 0.5}]
rect m3 [expr {$an_plate - 1.5}] [expr {$ap_top - 0.5}] [expr {$an_plate - 0.2}] [expr {$an_y + 0.5}]

foreach plate [list $cm_plate $ap_plate] {
    plate_tie [expr {$plate - 1.5}] [expr {$plate - 0.2}] [expr {$cap_y - 0.6}] [expr {$cap_y + 0.5}] $ring_t2
}

# TAIL MIRROR
# Rows hang below the lower resistor row. The tails come down on m4 and drop onto every row's strap.
# Each row's vss leaves on m3 over its m2 strap to the m5 trunk over the rows' left end, which runs down
# to the vss pin.
set tail_w [get tail w]
set diode_w [get diode w]
if {[get diode nf] != $mirror_rows * $diode_row_nf} {error "the diode's fingers must split evenly over the mirror rows"}
set half_span [span $size(tail) [expr {2 * [llength $mirror_half_units] + 2}]]
set diode_span [span $size(diode) [expr {$diode_row_nf + 2}]]
set mirror_left [expr {$ring_right - 2.0 - 2 * $half_span - $diode_span - 2 * $island_gap}]
set ib_x [expr {$mirror_left - $slot_first}]
set mirror_half [expr {$tail_w / 2}]
set drains [lmap unit $mirror_half_units {expr {$unit == 1 ? "t1" : "t2"}}]
set trunk_x [list [expr {$mirror_left - 0.25}] [expr {$mirror_left - 0.25 + $strap(vss_trunk)}]]
set risers(t1) $t1_x
set risers(t2) [list $t2_wide]

set mirror_rings [list $ring_b1]
set ib_drops {}
for {set r 0} {$r < $mirror_rows} {incr r} {
    set top [lindex $mirror_rings end]
    set yc [expr {$top - $ring_gap - [ext 1] - $mirror_half}]
    lappend mirror_rings [expr {$yc - $mirror_half - [ext 0] - $ring_gap}]
    new_row $yc $mirror_half
    set x [expr {$mirror_left + 1.0}]
    set x [expr {[island $x $yc $size(tail) {*}[unit_lists [lreverse $drains] ib] top] + $island_gap}]
    set x [expr {[island $x $yc $size(diode) {*}[mirror_lists $diode_row_nf ib ib] top] + $island_gap}]
    island $x $yc $size(tail) {*}[unit_lists $drains ib] top

    set inner_y [expr {$diode_w / 2 - 0.15}]
    set outer_y [expr {$mirror_half - 0.15}]
    foreach net {t1 t2} y1 [list [expr {$yc + $inner_y + 0.45}] [expr {$yc - $outer_y}]] \
        y2 [list [expr {$yc + $outer_y}] [expr {$yc - $inner_y - 0.45}]] {
        lassign [strap $net $y1 $y2] x1 x2
        via2 $x1 $y1 $x2 $y2
        foreach range $risers($net) {
            via3 [lindex $range 0] $y1 [lindex $range 1] $y2
        }
        set bottom_y($net) $y1
    }
    strap ib [expr {$yc + 0.2}] [expr {$yc + $inner_y}] [expr {$ib_x - $half_spine}]
    lappend ib_drops [expr {$yc + 0.2}] [expr {$yc + $inner_y}]
    vss_strap [expr {$yc - $inner_y}] [expr {$yc - 0.2}] $mirror_left $ring_right
    via2 [expr {$mirror_left + 0.5}] [expr {$yc - $inner_y}] [expr {$ring_right - 0.5}] [expr {$yc - 0.2}]
    set vss_y [list [expr {$yc - $strap(vss_row) / 2}] [expr {$yc + $strap(vss_row) / 2}]]
    rect m3 [expr {[lindex $trunk_x 0] + 0.12}] [lindex $vss_y 0] $ring_right [lindex $vss_y 1]
    via3 [expr {[lindex $trunk_x 0] + 0.12}] [lindex $vss_y 0] [expr {[lindex $trunk_x 1] - 0.12}] [lindex $vss_y 1]
    via4 [expr {[lindex $trunk_x 0] + 0.12}] [lindex $vss_y 0] [expr {[lindex $trunk_x 1] - 0.12}] [lindex $vss_y 1]
    if {$r == 0} {set trunk_top [expr {[lindex $vss_y 1] + 0.12}]}
    set y [bar ib 1 0 [expr {$ib_x - $half_spine}]]
    lappend ib_drops [expr {$y - 0.19}] [expr {$y + 0.19}]
}
set mirror_bottom [lindex $mirror_rings end]
rect m5 [lindex $trunk_x 0] [expr {$mirror_bottom - 0.7}] [lindex $trunk_x 1] $trunk_top

lassign $strap_band(t1) s1 s2
foreach range $t1_x {
    lassign $range x1 x2
    via3 $x1 $s1 $x2 $s2
    rect m4 $x1 $bottom_y(t1) $x2 $s2
}
set t2_step [expr {$ring_b1 - 1.15}]
via3 [lindex $t2_x 0] $t2_step [lindex $t2_x 1] $t2_top
rect m4 [lindex $t2_wide 0] $bottom_y(t2) [lindex $t2_wide 1] [expr {$t2_step + 0.5}]

# ib capacitor under the mirror, its top plate reached from the left
set ib_cap_y [expr {$mirror_bottom - 2.5 - [plate_h ib_cap]}]
lassign [mim ib_cap [expr {$ib_x + 2.0}] $ib_cap_y] ib_plate c1 d1 c2 d2
set mid [expr {($d1 + $d2) / 2}]
spine $ib_x $spine_width [expr {$mid - 0.5}] [expr {[tcl::mathfunc::max {*}$ib_drops] + 0.1}] $ib_drops
via3 [expr {$ib_x - $half_spine}] [expr {$mid - 0.5}] [expr {$ib_x + $half_spine}] [expr {$mid + 0.5}]
rect m4 [expr {$ib_x - $half_spine}] [expr {$mid - 0.5}] [expr {$c1 + 1.5}] [expr {$mid + 0.5}]
plate_tie [expr {$ib_plate - 1.5}] [expr {$ib_plate - 0.2}] [expr {$d2 - 0.5}] [expr {$d2 + 0.8}] $mirror_bottom
pin ib m3 $ib_x [expr {$mirror_bottom + 3.0}]

# DIVIDER AND KEEPER
# Two rows of 1.41 um units, the top leg's (21.5 um, T) and the bottom leg's (27.5 um, B) mixed in each
# row with their tops in line. The divider's seven units sit in the middle of the upper row. The keeper's
# T units come in pairs spread over both rows, so that in each of the two dividers the top leg's centroid
# lies within 3 um of the bottom leg's, and a linear gradient barely moves either ratio.
set array_rows(1) BBTTBBBBBBTTBBBBBBTTBBBBBBBTTBBBBBBTTBB
set array_rows(2) BBTTBBBBBTTBBBBTTBBBBBTTBBBBTTBBBBBTTB-
foreach r {1 2} {
    if {[string length $array_rows($r)] != $array_slots} {error "array row $r is not $array_slots slots"}
}
if {[regexp -all T $array_rows(1)$array_rows(2)] != 22 || [regexp -all B $array_rows(1)$array_rows(2)] != 55} {
    error "the array must hold 22 T and 55 B units"
}

set unit_step [expr {[get divider_bot w] + 0.48}]
set unit_half [expr {$strap(unit) / 2}]
set row_height [expr {2.0 + 2 * [res_half [get divider_bot l]]}]
set array_top [expr {$ib_cap_y - 1.0}]
set row_top(1) $array_top
set row_top(2) [expr {$array_top - $row_height}]
proc slot_x {k} {expr {$::array_left + 1.0 + [get divider_bot w] / 2 + $k * $::unit_step}}
proc slot_kind {row k} {string index $::array_rows($row) $k}
proc flip {end} {expr {$end eq "top" ? "bottom" : "top"}}
proc drop {x y1 y2} {
    set h [expr {$::strap(divider) / 2}]
    rect m3 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# units run by run, keeping each row's pad bands by kind and end
foreach r {1 2} {
    set k 0
    foreach run [regexp -all -inline {T+|B+|-+} $array_rows($r)] {
        set kind [string index $run 0]
        set n [string length $run]
        if {$kind ne "-"} {
            set name [expr {$kind eq "T" ? "divider_top" : "divider_bot"}]
            set drawn [resistors $name [expr {[slot_x $k] - [get $name w] / 2}] \
                [expr {$row_top($r) - 1.0 - [res_half [get $name l]]}] $n]
            if {abs([lindex [dict get $drawn xs] end] - [slot_x [expr {$k + $n - 1}]]) > 0.002} {error "unit pitch differs from $unit_step"}
            set pad_band($r,$kind,top) [dict get $drawn top]
            set pad_band($r,$kind,bottom) [dict get $drawn bottom]
        }
        incr k $n
    }
}
proc band_of {row k end} {lindex $::pad_band($row,[slot_kind $row $k],$end) }
proc pad_via {row k end} {
    set x [slot_x $k]
    lassign [band_of $row $k $end] y1 y2
    via1 [expr {$x - $::unit_half}] $y1 [expr {$x + $::unit_half}] $y2
}
# via1 and via2 on a pad, for an m3 wire that lands on it
proc pad_stack {row k end} {
    pad_via $row $k $end
    set x [slot_x $k]
    lassign [band_of $row $k $end] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    via2 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    return $y
}

# Units a and b joined at one end, on m1 where no pad of the other units between them lies on that band,
# else on m2 with a via at each pad. Unit ends of the other kind lie 6 um apart, so a pair of T units is
# passed under on m1 at the B units' bottom, and B units at the T units' bottom.
proc join_units {row a b end} {
    global m2_spans
    set kind [slot_kind $row $a]
    if {[slot_kind $row $b] ne $kind && $end eq "bottom"} {error "slots $a and $b of row $row end at different heights"}
    set layer m1
    for {set k [expr {min($a, $b) + 1}]} {$k < max($a, $b)} {incr k} {
        set other [slot_kind $row $k]
        if {$other ne "-" && ($end eq "top" || $other eq $kind)} {set layer m2}
    }
    set x1 [expr {[slot_x [expr {min($a, $b)}]] - $::unit_half}]
    set x2 [expr {[slot_x [expr {max($a, $b)}]] + $::unit_half}]
    lassign [band_of $row $a $end] y1 y2
    if {$layer eq "m2"} {
        foreach {from to} [expr {[info exists m2_spans($row,$end)] ? $m2_spans($row,$end) : {}}] {
            if {$x1 < $to + 0.3 && $x2 > $from - 0.3} {error "m2 joins cross in row $row at the $end"}
        }
        lappend m2_spans($row,$end) $x1 $x2
        pad_via $row $a $end
        pad_via $row $b $end
    }
    rect $layer $x1 $y1 $x2 $y2
}

# units in series in the order given, the first entered at entry; returns the end that the last leaves by
proc chain {row slots entry} {
    set end $entry
    foreach a [lrange $slots 0 end-1] b [lrange $slots 1 end] {
        set end [flip $end]
        join_units $row $a $b $end
    }
    flip $end
}
proc expect {found wanted} {if {$found ne $wanted} {error "a chain leaves by its $found end, not its $wanted"}}

# Divider, slots 16 to 22: dtop enters XRcmt1 at the top, vcm leaves XRcmt2 at the top and crosses on m2
# to XRcmb1, and the bottom leg runs back under the T pair to leave XRcmb5 at the bottom for dbot.
expect [chain 1 {18 19} top] top
expect [chain 1 {22 21 20 17 16} top] bottom
join_units 1 19 22 top

# keeper's top leg: vdd at slot 11 of the upper row, down at slot 2, along the lower row, up at slot 36,
# vcm at slot 27
expect [chain 1 {11 10 3 2} bottom] bottom
expect [chain 2 {2 3 9 10 15 16 22 23 28 29 35 36} bottom] bottom
expect [chain 1 {36 35 28 27} bottom] bottom
foreach k {2 36} {
    drop [slot_x $k] [pad_stack 1 $k bottom] [pad_stack 2 $k bottom]
}

# keeper's bottom leg: vcm at slot 23 of the upper row, rightwards, back along the lower row, and
# rightwards again from slot 0 to vss under slot 15
expect [chain 1 {23 24 25 26 29 30 31 32 33 34 37 38} bottom] bottom
expect [chain 2 {37 34 33 32 31 30 27 26 25 24 21 20 19 18 17 14 13 12 11 8 7 6 5 4 1 0} top] top
expect [chain 1 {0 1 4 5 6 7 8 9 12 13 14 15} bottom] bottom
set x [slot_x 0]
lassign [band_of 2 0 top] y1 y2
lassign [band_of 1 0 bottom] y3 y4
pad_via 2 0 top
pad_via 1 0 bottom
rect m2 [expr {$x - $unit_half}] $y1 [expr {$x + $unit_half}] $y4
lassign [band_of 2 37 top] y1 y2
lassign [band_of 1 38 bottom] y3 y4
pad_via 2 37 top
pad_via 1 38 bottom
rect m2 [expr {[slot_x 38] - $unit_half}] $y1 [expr {[slot_x 38] + $unit_half}] $y4
rect m2 [expr {[slot_x 37] - $unit_half}] $y1 [expr {[slot_x 38] + $unit_half}] $y2
set x [slot_x 15]
rect m1 [expr {$x - $unit_half}] [expr {$row_top(2) - 0.115}] [expr {$x + $unit_half}] [lindex [band_of 1 15 bottom] 1]

# keeper's vcm: XRkt20 at slot 27 joins XRkb1 at slot 23 on m2 along the bottom pads
pad_via 1 27 bottom
lassign [band_of 1 27 bottom] t1 t2
lassign [band_of 1 23 bottom] b1 b2
rect m2 [expr {[slot_x 27] - $unit_half}] $b1 [expr {[slot_x 27] + $unit_half}] $t2
rect m2 [expr {[slot_x 23] - $unit_half}] $b1 [expr {[slot_x 27] + $unit_half}] $b2

# SWITCHES
# XSdb and XSdt in one row beside the ib capacitor, XSdb's first drain strip over the divider's dbot pad
set switch_half [expr {[get switch_bot w] / 2 + [ext 1] + $ring_gap}]
set switch_bottom [expr {$array_top + 1.5}]
set switch_top [expr {$switch_bottom + 2 * $switch_half}]
set switch_yc [expr {$switch_bottom + $switch_half}]
set switch_pitch [pitch [get switch_bot l]]
proc switch_lists {nf gate drain source} {
    set gates [list - {*}[lrepeat $nf $gate] -]
    set strips [list $source $source]
    for {set i 0} {$i < $nf / 2} {incr i} {lappend strips $drain $source}
    lappend strips $source
    list $gates $strips
}
new_row $switch_yc [expr {[get switch_bot w] / 2}]
set nmos_x0 [expr {[slot_x 16] - 2 * $switch_pitch}]
set nmos_left [expr {$nmos_x0 - 1.0}]
set nmos_right [expr {[island $nmos_x0 $switch_yc $size(switch_bot) {*}[switch_lists [get switch_bot nf] pdb dbot vss]] + 1.0}]
set pdb_x [expr {$nmos_right + $slot_first}]
set pmos_left [expr {$pdb_x + $slot_first + 0.4}]
set pmos_x0 [expr {$pmos_left + 1.0}]
set pmos_right [expr {[island $pmos_x0 $switch_yc $size(switch_top) {*}[switch_lists [get switch_top nf] pd dtop vdd]] + 1.0}]
set pd_x [expr {$pmos_right + 0.4 + $slot_first}]

set strap_gap [expr {$strap(switch) / 2 + 0.5}]
set upper_strap [list [expr {$switch_yc + $strap_gap - $strap(switch) / 2}] [expr {$switch_yc + $strap_gap + $strap(switch) / 2}]]
set lower_strap [list [expr {$switch_yc - $strap_gap - $strap(switch) / 2}] [expr {$switch_yc - $strap_gap + $strap(switch) / 2}]]
vss_strap {*}$upper_strap $nmos_left $nmos_right
strap vdd {*}$upper_strap [list $pmos_left $pmos_right]
foreach x [list $pmos_left $pmos_right] {via1 [expr {$x - 0.16}] {*}[lindex $upper_strap 0] [expr {$x + 0.16}] [lindex $upper_strap 1]}
strap dbot {*}$lower_strap
strap dtop {*}$lower_strap
foreach net {pdb pd} x [list $pdb_x $pd_x] {
    set drops($net) [gate_bars $net 0 [expr {$x - $half_spine}]]
}
# The pfet's gate contacts sit 0.045 um further out than the nfet's, which leaves a 0.1 um notch
# between each contact's m1 and the via above it, so the stubs are filled to the contact's width.
foreach item $row(pads) {
    lassign $item net x y side
    if {$net ne "pd"} continue
    set bar_y [expr {$switch_yc + $side * ($row(half) + $level_first)}]
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $bar_y
}

# TRACKS
# m4 over the upper row's top carries pd, pdb, vdd, vcm and dtop across; m3 wires drop onto them from
# the switches and rise from the units
set track_nets {pd pdb vdd vcm dtop}
foreach net $track_nets k {0 1 2 3 4} {set track_y($net) [expr {$array_top - 0.6 - 1.1 * $k}]}
proc track_via {net x} {
    set y $::track_y($net)
    via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc track {net x1 x2} {
    set h [expr {$::strap(divider) / 2}]
    rect m4 $x1 [expr {$::track_y($net) - $h}] $x2 [expr {$::track_y($net) + $h}]
}
set edge_left [expr {$array_left - 0.21}]

foreach net {pd pdb} {
    set x [set ${net}_x]
    spine $x $spine_width [expr {$track_y($net) - 0.3}] [expr {[lindex $drops($net) 1] + 0.11}] $drops($net)
    track_via $net $x
    track $net $edge_left [expr {$x + 0.3}]
    pin $net m4 [expr {$edge_left + 0.15}] $track_y($net)
}

drop $left_vdd_x $vdd_y2 $track_y(vdd)
track_via vdd $left_vdd_x
set vdd_rise [lindex [strip_xs vdd] 15]
track vdd [expr {$left_vdd_x - 0.3}] [expr {$vdd_rise + 0.3}]
track_via vdd $vdd_rise
drop $vdd_rise $track_y(vdd) [lindex $upper_strap 1]
via2 [expr {$vdd_rise - 0.3}] {*}[lindex $upper_strap 0] [expr {$vdd_rise + 0.3}] [lindex $upper_strap 1]
track_via vdd [slot_x 11]
drop [slot_x 11] $track_y(vdd) [pad_stack 1 11 bottom]

set dtop_fall [lindex [strip_xs dtop] 0]
via2 [expr {$dtop_fall - 0.3}] {*}[lindex $lower_strap 0] [expr {$dtop_fall + 0.3}] [lindex $lower_strap 1]
drop $dtop_fall [lindex $lower_strap 1] $track_y(dtop)
track_via dtop $dtop_fall
track dtop [expr {[slot_x 18] - 0.3}] [expr {$dtop_fall + 0.3}]
track_via dtop [slot_x 18]
drop [slot_x 18] $track_y(dtop) [pad_stack 1 18 top]

set x [slot_x 16]
via2 [expr {$x - 0.3}] {*}[lindex $lower_strap 0] [expr {$x + 0.3}] [lindex $lower_strap 1]
drop $x [lindex $lower_strap 1] [pad_stack 1 16 bottom]

# vcm taps: the keeper's at slot 23, the divider's on XRcmb1's top pad at slot 22
drop $left_vcm_x [lindex $band(upper,vcm) 1] $track_y(vcm)
track_via vcm $left_vcm_x
track vcm [expr {$left_vcm_x - 0.3}] [expr {[slot_x 23] + 0.3}]
track_via vcm [slot_x 23]
drop [slot_x 23] $track_y(vcm) [pad_stack 1 23 bottom]
track_via vcm [slot_x 22]
drop [slot_x 22] $track_y(vcm) [pad_stack 1 22 top]

# GUARD RINGS
foreach {y1 y2} [list $ring_b1 $ring_m1 $ring_m1 $ring_m2 $ring_m2 $ring_t2] {
    ring $ring_left $y1 $ring_right $y2
}
foreach y1 [lrange $mirror_rings 1 end] y2 [lrange $mirror_rings 0 end-1] {
    ring $mirror_left $y1 $ring_right $y2
}
foreach r {1 2} {
    ring $array_left [expr {$row_top($r) - $row_height}] $ring_right $row_top($r)
}
ring $nmos_left $switch_bottom $nmos_right $switch_top
foreach x [list $nmos_left $nmos_right] {
    rect m1 [expr {$x - 0.115}] $array_top [expr {$x + 0.115}] $switch_bottom
}
rect m1 [expr {$nmos_left - 0.115}] $switch_top [expr {$nmos_left + 0.115}] $mirror_bottom
rect nwell [expr {$pmos_left - 0.4}] [expr {$switch_bottom - 0.4}] [expr {$pmos_right + 0.4}] [expr {$switch_top + 0.4}]
ring $pmos_left $switch_bottom $pmos_right $switch_top n
pin vss m5 [expr {$mirror_left + 1.0}] $mirror_bottom

# OUTPUT
write_gds $output
