# RULES
set level_step 0.6    ;# gate bar pitch
set level_first 0.7   ;# diffusion edge to the first gate bar
set ring_gap 0.6      ;# outermost wire to the guard ring centre line
set island_gap 1.2    ;# end strip to end strip
set slot_step 1.4     ;# channel pitch
set slot_first 1.2    ;# guard ring to the first channel

# The generators draw at the origin, so every device is drawn there and moved out to this offset.
set origin 400.0
set grid 0.005        ;# internal unit after snap internal

# GEOMETRY
proc um {value} {
    format %.3fum [expr {round(($value) * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set o $::origin
    box values [um [expr {min($x1, $x2) + $o}]] [um [expr {min($y1, $y2) + $o}]] \
        [um [expr {max($x1, $x2) + $o}]] [um [expr {max($y1, $y2) + $o}]]
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {min($x1, $x2) + 0.03}] [expr {min($y1, $y2) + 0.03}] [expr {max($x1, $x2) - 0.03}] [expr {max($y1, $y2) - 0.03}]
}

proc via2 {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {min($x1, $x2) + 0.05}] [expr {min($y1, $y2) + 0.05}] [expr {max($x1, $x2) - 0.05}] [expr {max($y1, $y2) - 0.05}]
}

proc via3 {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {min($x1, $x2) + 0.05}] [expr {min($y1, $y2) + 0.05}] [expr {max($x1, $x2) - 0.05}] [expr {max($y1, $y2) - 0.05}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make
}

proc gate_type {model} {
    dict get {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt nfetlvt sky130_fd_pr__pfet_01v8 pfet} $model
}

# bounding box, in internal units, of what layer holds in the window y1 to y2 round the origin
proc layer_box {layer {y1 -200} {y2 200}} {
    box values -200um ${y1}um 200um ${y2}um
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Finger pitch of a multi-finger device, as the generator spaces it.
proc pitch {l} {
    set half [expr {ceil((max($l, 0.185) / 2 + 0.29) / 0.005 - 1e-6) * 0.005}]
    expr {2 * $half - 0.29}
}

proc span {size fingers} {
    set l [dict get $size l]
    expr {$fingers > 1 ? $fingers * [pitch $l] : $l + 0.29}
}

# move what the generator just drew at the origin
proc place {dx dy} {
    box values -200um -200um 200um 200um
    select area
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
}

# DEVICES
# One row of fingers with shared diffusion, strip 0 at x0 and the channel centred on yc. gates names
# each finger's gate net, or "-" for a dummy, which is tied at the gate to its outer strip. strips
# names the nets of the nf + 1 source and drain strips. Pads and strips are recorded in ::row.
proc island {x0 yc size gates strips {sides both}} {
    global row
    set model [dict get $size model]
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {error "$nf fingers need [expr {$nf + 1}] strips"}
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$alternate && $sides ne "both"} {error "$model at l = $l alternates its gate contacts, so they can't all be on one side"}
    set top [expr {$sides ne "bottom"}]
    set bottom [expr {$sides ne "top"}]

    set params [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom]]
    sky130::${model}_draw $params
    lassign [layer_box [gate_type $model]] gx1 gy1 gx2 gy2
    set first [expr {$gx1 * $::grid + $l / 2}]
    set middle [expr {($gy1 + $gy2) * $::grid / 2}]
    set step [expr {$nf > 1 ? [pitch $l] : $l + 0.29}]
    if {$nf > 1 && abs(($gx2 - $gx1) * $::grid - $l - ($nf - 1) * $step) > 0.002} {error "unexpected finger pitch for l = $l"}
    place [expr {$x0 + $step / 2 - $first + $::origin}] [expr {$yc - $middle + $::origin}]

    set pad [expr {$w / 2 + 0.275}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend row(strips) [list [lindex $strips $i] [expr {$x0 + $i * $step}] $w]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set net [lindex $gates $i]
        set x [expr {$x0 + ($i + 0.5) * $step}]
        set dirs {}
        if {$alternate} {
            lappend dirs [expr {$i % 2 ? 1 : -1}]
        } else {
            if {$top} {lappend dirs 1}
            if {$bottom} {lappend dirs -1}
        }
        foreach dir $dirs {
            lappend pads($net) [list $x [expr {$yc + $dir * $pad}] $dir]
        }
    }

    # dummy ties
    foreach {from to outer} [list 0 1 0 [expr {$nf - 1}] -1 $nf] {
        set last -1
        for {set i $from} {$i >= 0 && $i < $nf && [lindex $gates $i] eq "-"} {incr i $to} {set last $i}
        if {$last < 0} continue
        set sx [expr {$x0 + $outer * $step}]
        set fx [expr {$x0 + ($last + 0.5) * $step}]
        set tied [lsort -unique [lrange $strips [expr {min($outer, $last)}] [expr {max($outer, $last + 1)}]]]
        if {[llength $tied] != 1} {error "dummy fingers must sit between strips of one net, not $tied"}
        foreach item [expr {[info exists pads(-)] ? $pads(-) : {}}] {
            lassign $item x y dir
            if {abs($x - $fx) > 0.001} continue
            rect m1 [expr {$sx - 0.115}] [expr {$y - 0.115}] $fx [expr {$y + 0.115}]
            rect m1 [expr {$sx - 0.115}] [expr {$yc + $dir * ($w / 2 - 0.2)}] [expr {$sx + 0.115}] [expr {$y + $dir * 0.115}]
        }
    }
    foreach net [array names pads] {
        if {$net ne "-"} {lappend row(pads) {*}[lmap item $pads($net) {linsert $item 0 $net}]}
    }
    return [expr {$x0 + $nf * $step}]
}

# WIRING
# m2 gate bar for one net on one side, with m1 stubs up from its pads; returns the bar's centre
proc bar {net dir level {reach {}}} {
    global row
    set y [expr {$row(yc) + $dir * ($row(half) + $::level_first + $level * $::level_step)}]
    set xs $reach
    foreach item $row(pads) {
        lassign $item name x py side
        if {$name ne $net || $side != $dir} continue
        rect m1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $y
        via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        lappend xs $x
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.19}]
    return $y
}

# m2 strap across the strips of one net, y1 to y2
proc strap {net y1 y2 {reach {}}} {
    global row
    set xs $reach
    foreach item $row(strips) {
        lassign $item name x
        if {$name ne $net} continue
        via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect m2 $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}

# vertical m3 channel wire, dropped onto the m2 bars and straps centred at each y of drops
proc spine {x width y1 y2 drops} {
    set h [expr {$width / 2}]
    rect m3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    foreach {d1 d2} $drops {
        via2 [expr {$x - $h}] $d1 [expr {$x + $h}] $d2
    }
}

# m2 gate bars of one net at level above and below the row, reaching out to reach; returns the bars'
# edges, top bar first, for the vias onto a spine
proc gate_bars {net level reach} {
    set top [bar $net 1 $level $reach]
    set bottom [bar $net -1 $level $reach]
    list [expr {$top - 0.19}] [expr {$top + 0.19}] [expr {$bottom - 0.19}] [expr {$bottom + 0.19}]
}

# gate net on an m3 channel spine at x, which runs 0.3 um past both bars, and its pin on the spine at yc
proc gate_spine {net x level reach yc} {
    set drops [gate_bars $net $level $reach]
    spine $x $::spine_width [expr {[lindex $drops 2] - 0.11}] [expr {[lindex $drops 1] + 0.11}] $drops
    pin $net m3 $x $yc
}

# vss strap on m2 across a row from x1 to x2, y1 to y2, dropped onto the ring at both ends
proc vss_strap {y1 y2 x1 x2} {
    strap vss $y1 $y2 [list $x1 $x2]
    foreach x [list $x1 $x2] {via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2}
}

# guard ring of p-taps, or of n-taps with tap n (the n-well under the devices is the caller's)
proc ring {x1 y1 x2 y2 {tap p}} {
    set o $::origin
    box values [um [expr {($x1 + $x2) / 2 + $o}]] [um [expr {($y1 + $y2) / 2 + $o}]] \
        [um [expr {($x1 + $x2) / 2 + $o}]] [um [expr {($y1 + $y2) / 2 + $o}]]
    lassign [dict get {p {psd psc psub} n {nsd nsc nwell}} $tap] diff contact sub
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [dict merge $sky130::ruleset [list plus_diff_type $diff plus_contact_type $contact sub_type $sub]]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]
        rect mcon [expr {$a1 + 0.4}] [expr {$b1 - 0.085}] [expr {$a2 - 0.4}] [expr {$b2 + 0.085}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.4}] [expr {$a2 + 0.085}] [expr {$b2 - 0.4}]
    }
}

# move the drawing back from the working offset, write the GDS and leave Magic
proc write_gds {path} {
    property FIXED_BBOX {}
    box values -2000um -2000um 2000um 2000um
    select area
    move w [um $::origin]
    move s [um $::origin]
    select clear
    file mkdir [file dirname $path]
    gds write $path
    quit -noprompt
}

# FINGER LISTS
proc get {group key} {dict get $::size($group) $key}

# BAAB units of two fingers round shared drains, a dummy finger at each end
proc pair_lists {nf gate_a gate_b drain_a drain_b tail} {
    if {$nf % 4} {error "a pair side needs a multiple of 4 fingers for its common centroid, not $nf"}
    set gates {-}
    set strips [list $tail $tail]
    for {set u 0} {$u < $nf} {incr u} {
        set a [expr {($u % 4) == 1 || ($u % 4) == 2}]
        lappend gates {*}[lrepeat 2 [expr {$a ? $gate_a : $gate_b}]]
        lappend strips [expr {$a ? $drain_a : $drain_b}] $tail
    }
    lappend gates -
    lappend strips $tail
    list $gates $strips
}

# mirror fingers between vss strips, drains on every other strip, dummy fingers at the ends
proc mirror_lists {nf gate drain} {
    if {$nf % 2} {error "a mirror island needs an even finger count, not $nf"}
    set gates [list - {*}[lrepeat $nf $gate] -]
    set strips {vss vss}
    for {set i 0} {$i < $nf / 2} {incr i} {lappend strips $drain vss}
    lappend strips vss
    list $gates $strips
}

proc ext {levels} {
    expr {$levels ? $::level_first + ($levels - 1) * $::level_step + 0.19 : 0.5}
}

proc new_row {yc half} {
    global row
    array unset row
    set row(yc) $yc
    set row(half) $half
    set row(strips) {}
    set row(pads) {}
}

# equal straps across the common strip height, top to bottom
proc straps {yc half count} {
    set height [expr {(2 * $half - ($count - 1) * 0.4) / $count}]
    if {$height < 0.42} {error "strips [expr {2 * $half}] um long are too short for $count straps"}
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        set top [expr {$yc + $half - $i * ($height + 0.4)}]
        lappend found [list [expr {$top - $height}] $top]
    }
    return $found
}

# MIM capacitor of size entry name, m3 bottom plate with its lower left corner at x y; returns
# the bottom plate's right edge and the capacitor's box
proc mim {name x y} {
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $::size($name)]
    lassign [layer_box m3] x1 y1 x2 y2
    lassign [layer_box mimcap] c1 d1 c2 d2
    set g $::grid
    set dx [expr {$x - $x1 * $g}]
    set dy [expr {$y - $y1 * $g}]
    place [expr {$dx + $::origin}] [expr {$dy + $::origin}]
    list [expr {$x2 * $g + $dx}] [expr {$c1 * $g + $dx}] [expr {$d1 * $g + $dy}] [expr {$c2 * $g + $dx}] [expr {$d2 * $g + $dy}]
}

# FOLDED MIRROR
# finger count of each tail island of a mirror folded into rows, two islands a row
proc mirror_fingers {nf rows} {
    if {$nf % 2} {error "a folded tail shares its drains between finger pairs, so nf must be even"}
    set fingers {}
    set pairs [expr {$nf / 2}]
    for {set i 0} {$i < 2 * $rows} {incr i} {
        lappend fingers [expr {2 * ($pairs / (2 * $rows) + ($i < $pairs % (2 * $rows)))}]
    }
    return $fingers
}

# centre lines and ring edges of the rows of a folded mirror, from y = 0 up, for strips half high
proc mirror_rows {rows half} {
    set ycs {}
    set rings 0.0
    for {set r 0} {$r < $rows} {incr r} {
        lappend ycs [expr {[lindex $rings end] + $::ring_gap + [ext 0] + $half}]
        lappend rings [expr {[lindex $ycs end] + $half + [ext 1] + $::ring_gap}]
    }
    list $ycs $rings
}

# widest row of a folded mirror, its two tail islands about the diode
proc mirror_width {tail diode fingers} {
    set diode_span [span $::size($diode) [expr {[get $diode nf] + 2}]]
    set width 0
    foreach {a b} $fingers {
        set width [expr {max($width, $diode_span + 2 * $::island_gap + 2 * [span $::size($tail) [expr {max($a, $b) + 2}]])}]
    }
    return $width
}

# one row of a folded mirror centred on x: a tail island of a and of b fingers, the diode between them in
# the diode's own row
proc mirror_row {x yc half tail diode a b ib drain with_diode} {
    set diode_span [span $::size($diode) [expr {[get $diode nf] + 2}]]
    new_row $yc $half
    lassign [mirror_lists $a $ib $drain] gates strips
    island [expr {$x - $diode_span / 2 - $::island_gap - [span $::size($tail) [expr {$a + 2}]]}] \
        $yc $::size($tail) $gates $strips top
    lassign [mirror_lists $b $ib $drain] gates strips
    island [expr {$x + $diode_span / 2 + $::island_gap}] $yc $::size($tail) $gates $strips top
    if {$with_diode} {
        lassign [mirror_lists [get $diode nf] $ib $ib] gates strips
        island [expr {$x - $diode_span / 2}] $yc $::size($diode) $gates $strips top
    }
}

# RESISTORS
# Poly resistor unit of size entry name ({model w l}) centred at x y. The kit draws each res_high_po
# width with its own generator, so model and w must name one of them (w 5.73 draws
# sky130_fd_pr__res_high_po_5p73). Returns the m1 end pads, bottom then top, each as x1 y1 x2 y2.
proc resistor {name x y} {
    set model [dict get $::size($name) model]
    set w [dict get $::size($name) w]
    set l [dict get $::size($name) l]
    set cell ${model}_[string map {. p} [format %.2f $w]]
    sky130::${cell}_draw [dict merge [sky130::${cell}_defaults] [dict create l $l m 1 nx 1 guard 0]]
    set g $::grid
    set pads {}
    foreach y1 {-200 0} y2 {0 200} {
        lassign [layer_box m1 $y1 $y2] a1 b1 a2 b2
        lappend pads [list [expr {$a1 * $g + $x}] [expr {$b1 * $g + $y}] [expr {$a2 * $g + $x}] [expr {$b2 * $g + $y}]]
    }
    place [expr {$x + $::origin}] [expr {$y + $::origin}]
    return $pads
}

# One row of nx poly resistors of size entry name, unit 0's poly starting at x0 and the row centred
# on yc. Returns a dict: xs, the unit centres; half, half a contact pad's width; top and bottom, the
# y ranges of the end pads on m1.
proc resistors {name x0 yc nx} {
    set size $::size($name)
    set model [dict get $size model]
    set w [dict get $size w]
    set params [dict merge [sky130::${model}_defaults] \
        [dict create w $w l [dict get $size l] nx $nx m 1 guard 0]]
    sky130::${model}_draw $params
    lassign [layer_box xpc] gx1 gy1 gx2 gy2
    lassign [layer_box m1] mx1 my1 mx2 my2
    set g $::grid
    set dy [expr {$yc - ($gy1 + $gy2) * $g / 2}]
    place [expr {$x0 - $gx1 * $g + $::origin}] [expr {$dy + $::origin}]
    set step [expr {$nx > 1 ? (($gx2 - $gx1) * $g - $w) / ($nx - 1) : 0}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {lappend xs [expr {$x0 + $w / 2 + $i * $step}]}
    set top [expr {$my2 * $g + $dy}]
    set bottom [expr {$my1 * $g + $dy}]
    dict create xs $xs half [expr {$w / 2 - 0.05}] \
        top [list [expr {$top - 1.95}] $top] bottom [list $bottom [expr {$bottom + 1.95}]]
}

# m2 bus from y1 to y2 across the pads at xs, dropped onto each with a via
proc bus {xs half y1 y2 {reach {}}} {
    foreach x $xs {
        via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    set all [concat $xs $reach]
    rect m2 [expr {[tcl::mathfunc::min {*}$all] - $half}] $y1 [expr {[tcl::mathfunc::max {*}$all] + $half}] $y2
}

# m1 up to m4 over one rectangle
proc stack {x1 y1 x2 y2} {
    via1 $x1 $y1 $x2 $y2
    via2 $x1 $y1 $x2 $y2
    via3 $x1 $y1 $x2 $y2
}

# TURNED CAPACITORS
# MIM capacitor of size entry name, turned so that the bottom plate's contact strip (m4 over the m3
# plate, on the right as the kit draws it) lies on side (left, right, top or bottom), which leaves the
# other three sides of the top plate free for m4. The m3 plate's lower left corner is at x y. Returns
# the m3 plate's box and the capacitor's box.
proc mim_turned {name side x y} {
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $::size($name)]
    box values -200um -200um 200um 200um
    select area
    switch $side {
        left {sideways}
        top {clockwise 270}
        bottom {clockwise 90}
        right {}
        default {error "no side $side"}
    }
    select clear
    set g $::grid
    set boxes {}
    foreach layer {m3 mimcap} {
        lappend boxes [lmap value [layer_box $layer] {expr {$value * $g}}]
    }
    lassign [lindex $boxes 0] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    place [expr {$dx + $::origin}] [expr {$dy + $::origin}]
    lmap item $boxes {lassign $item a1 b1 a2 b2; list [expr {$a1 + $dx}] [expr {$b1 + $dy}] [expr {$a2 + $dx}] [expr {$b2 + $dy}]}
}

# FINGER LISTS BY UNIT
# units of two fingers round one drain strip, drains naming each unit's drain net, a dummy finger at each end
proc unit_lists {drains gate} {
    set gates {-}
    set strips {vss vss}
    foreach drain $drains {
        lappend gates $gate $gate
        lappend strips $drain vss
    }
    lappend gates -
    lappend strips vss
    list $gates $strips
}

# STRAPS AT THE STRIP ENDS
# Drain straps of height drain inset from the strip ends, the tail strap of height tail centred
# between them, top to bottom, for strips of half height half centred on yc.
proc end_straps {yc half drain tail inset} {
    set top [expr {$yc + $half - $inset}]
    set bottom [expr {$yc - $half + $inset}]
    list [list [expr {$top - $drain}] $top] \
        [list [expr {$yc - $tail / 2}] [expr {$yc + $tail / 2}]] \
        [list $bottom [expr {$bottom + $drain}]]
}

# m3 over an m2 strap, left open over the windows (x pairs, in order) where risers from the far
# resistor row cross
proc cover {x1 y1 x2 y2 windows} {
    set from $x1
    foreach {w1 w2} $windows {
        if {$w1 > $from} {via2 $from $y1 $w1 $y2}
        set from $w2
    }
    if {$x2 > $from} {via2 $from $y1 $x2 $y2}
}

# strip centres of one net in the current row, left to right
proc strip_xs {net} {
    set xs {}
    foreach item $::row(strips) {
        lassign $item name x
        if {$name eq $net} {lappend xs $x}
    }
    lsort -real $xs
}

# m3 strap across the strips of one net, y1 to y2, reached from each strip through an m2 pad
proc high_strap {net y1 y2} {
    global row
    set xs {}
    foreach item $row(strips) {
        lassign $item name x
        if {$name ne $net} continue
        via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        via2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    rect m3 $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}
