# ----------------------------------------------------------------------------
# rows.tcl  Row placement of the kit's generated devices
# ----------------------------------------------------------------------------
# The procedures read the floorplan settings, channel tracks and cursor of
# the script that sources them.

# ---- Geometry helpers ----
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bounds {name} {
    global unit
    select clear
    select cell $name
    set values {}
    foreach value [select bbox] {lappend values [expr {double($value) / $unit}]}
    select clear
    return $values
}

# ---- Straps and drops ----
# Each strap is {y net via1_x_list}. The drops of a device take the metal3
# grid points inside its slot in turn, one net after another. The row's
# rail net also drops on the rail side of any drop that ends far enough
# from the rail, so it needs a point of its own only where one is spare.
proc wire {row slot_left slot_right straps} {
    global grid strap via1_size via2_size drop track taps vdd_rail vss_rail
    set offset   [expr {$row eq "P" ? 0.0 : $grid / 2.0}]
    set rail_net [expr {$row eq "P" ? "VDD" : "VSS"}]
    set rail_y   [expr {$row eq "P" ? $vdd_rail : $vss_rail}]
    set toward   [expr {$row eq "P" ? -1 : 1}]
    set left     [expr {$slot_left + 0.15}]
    set right    [expr {$slot_right - 0.15}]

    set all {}
    foreach item $straps {
        lassign $item y net vias
        rect metal2 $left [expr {$y - $strap / 2.0}] $right [expr {$y + $strap / 2.0}]
        foreach x $vias {cut via1 $x $y $via1_size}
        if {$net ni $all} {lappend all $net}
        lappend levels($net) $y
    }
    set nets [lsearch -all -inline -exact -not $all $rail_net]

    set first [expr {int(ceil(($left + $via2_size / 2.0 - $offset) / $grid))}]
    set points {}
    for {set k $first} {$k * $grid + $offset <= $right - $via2_size / 2.0} {incr k} {
        lappend points [expr {$k * $grid + $offset}]
    }
    if {[llength $points] < max([llength $nets], 1)} {
        error "slot $slot_left..$slot_right holds [llength $points] drops for [llength $nets] nets"
    }

    set cycle [expr {[llength $points] >= [llength $all] ? $all : $nets}]
    set n 0
    foreach x $points {
        set foot($x) 1e9
        set net [lindex $cycle [expr {$n % [llength $cycle]}]]
        incr n
        if {$net eq $rail_net} continue
        set ends [concat $levels($net) $track($net)]
        cut via2 $x $track($net) $via2_size
        lappend taps($net) $x
        rect metal3 [expr {$x - $drop / 2.0}] [expr {[tcl::mathfunc::min {*}$ends] - $via2_size / 2.0}] \
                    [expr {$x + $drop / 2.0}] [expr {[tcl::mathfunc::max {*}$ends] + $via2_size / 2.0}]
        foreach y $levels($net) {cut via2 $x $y $via2_size}
        set foot($x) [tcl::mathfunc::min {*}[lmap y $levels($net) {expr {$toward * $y}}]]
    }

    if {![info exists levels($rail_net)]} return
    set ends [concat $levels($rail_net) $rail_y]
    set reach [tcl::mathfunc::max {*}[lmap y $levels($rail_net) {expr {$toward * $y}}]]
    set count 0
    foreach x $points {
        if {$foot($x) - $reach < $via2_size + 0.3} continue
        rect metal3 [expr {$x - $drop / 2.0}] [expr {[tcl::mathfunc::min {*}$ends] - $via2_size / 2.0}] \
                    [expr {$x + $drop / 2.0}] [expr {[tcl::mathfunc::max {*}$ends] + $via2_size / 2.0}]
        foreach y $levels($rail_net) {cut via2 $x $y $via2_size}
        incr count
    }
    if {!$count} {error "slot $slot_left..$slot_right leaves no drop for $rail_net"}
}

# Points every step or so across a span, inset by margin
proc spread {from to margin step} {
    set from [expr {$from + $margin}]
    set to   [expr {$to - $margin}]
    if {$to <= $from} {return [list [expr {($from + $to) / 2.0}]]}
    set count [expr {int(($to - $from) / $step) + 1}]
    if {$count < 2} {return [list [expr {($from + $to) / 2.0}]]}
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$from + $i * ($to - $from) / ($count - 1)}]
    }
    return $points
}

# ---- Ringed device ----
# Places a generated device with its guard ring centred on cx in its row,
# and returns the side that faces the channel and the device's centre line.
proc place {row name model cx half_span ring width parameters} {
    global p_ring n_ring
    if {$row eq "P"} {
        set side -1
        set cy [expr {$p_ring - $ring}]
        set ring_vias {viagt 100}
    } else {
        set side 1
        set cy [expr {$n_ring + $ring}]
        set ring_vias {viagb 100}
    }

    box [um [expr {$cx - $half_span}]] [um [expr {$cy - $ring}]] [um [expr {$cx - $half_span}]] [um [expr {$cy - $ring}]]
    magic::gencell sky130::$model $name {*}$parameters guard 1 {*}$ring_vias
    lassign [bounds $name] x0 y0 x1 y1
    if {abs(($x0 + $x1) / 2.0 - $cx) > 0.01 || abs(($y0 + $y1) / 2.0 - $cy) > 0.01 ||
        abs($x1 - $x0 - $width) > 0.01 || abs($y1 - $y0 - 2.0 * ($ring + 0.265)) > 0.01} {
        error "$name drawn at $x0 $y0 $x1 $y1, not centred on $cx $cy"
    }
    return [list $side $cy]
}

# ---- Transistor ----
# Sizes as in the schematic: total width, length and fingers. The gate is
# strapped on the channel side and the ring on the rail side. In abutted
# groups the wells touch, so one well and one ring line serve them all. A
# PMOS group is set 0.7 um further from its neighbours, which keeps its
# well 1.4 um from theirs.
proc fet {row name model w l nf drain gate source body {mode slot}} {
    global cursor p_depth n_depth grid via1_size
    set pmos        [string match *pfet* $model]
    set finger      [expr {double($w) / $nf}]
    set half_finger [expr {$finger / 2.0}]
    set ring        [expr {$half_finger + ($pmos ? 0.83 : 0.785)}]
    set pitch       [expr {$l > 0.2 ? $l + 0.29 : ($nf > 1 ? 0.48 : 0.44)}]
    set half_span   [expr {$nf * $pitch / 2.0 + 0.57}]
    set width       [expr {2.0 * ($half_span + 0.265)}]
    if {2.0 * $ring + 0.35 > ($row eq "P" ? $p_depth : $n_depth)} {
        error "$name: $finger um fingers reach into the channel, draw more of them"
    }

    set rail_net [expr {$row eq "P" ? "VDD" : "VSS"}]
    set nets {}
    foreach net [list $gate $source $drain $body] {
        if {$net ni $nets && $net ne $rail_net} {lappend nets $net}
    }
    if {$mode eq "abut"} {
        set slot $width
    } else {
        set slot [expr {max($width + 1.4, [llength $nets] * $grid + 0.7)}]
    }
    set cx [expr {$cursor + $slot / 2.0}]
    lassign [place $row $name $model $cx $half_span $ring $width [list w $finger l $l nf $nf m 1]] side cy

    # Gate bar over the channel-side pads, with a poly comb where the
    # minimum-length fingers have their contacts on alternate sides
    set stripe0 [expr {$cx - $nf * $pitch / 2.0}]
    set stripeN [expr {$cx + $nf * $pitch / 2.0}]
    rect metal1 $stripe0 [expr {$cy + $side * ($half_finger + 0.21)}] $stripeN [expr {$cy + $side * ($ring + 0.35)}]
    if {$l < 0.2 && $nf > 1} {
        rect poly [expr {$stripe0 + ($pitch - $l) / 2.0}] [expr {$cy + $side * ($half_finger + 0.13)}] \
                  [expr {$stripeN - ($pitch - $l) / 2.0}] [expr {$cy + $side * ($half_finger + 0.30)}]
    }
    set gate_y [expr {$cy + $side * ($half_finger + 0.21 + $ring + 0.35) / 2.0}]

    # The rail-side pads of short fingers are under the metal1 area rule
    rect metal1 [expr {$stripe0 - 0.1}] [expr {$cy - $side * ($half_finger + 0.21)}] \
                [expr {$stripeN + 0.1}] [expr {$cy - $side * ($half_finger + 0.39)}]

    # Ring metal widened for its vias
    rect metal1 [expr {$cx - $half_span + 0.1}] [expr {$cy - $side * ($ring - 0.115)}] \
                [expr {$cx + $half_span - 0.1}] [expr {$cy - $side * ($ring + 0.35)}]
    set body_y [expr {$cy - $side * ($ring + 0.12)}]

    # Source on the even stripes, drain on the odd ones
    set lift [expr {max($half_finger / 2.0, 0.27)}]
    set source_y [expr {$cy + $side * $lift}]
    set drain_y  [expr {$cy - $side * $lift}]
    set source_x {}
    set drain_x  {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} {
            lappend drain_x [expr {$stripe0 + $i * $pitch}]
        } else {
            lappend source_x [expr {$stripe0 + $i * $pitch}]
        }
    }

    if {$mode eq "abut"} {
        set left  [expr {$cx - $half_span + 0.05}]
        set right [expr {$cx + $half_span - 0.05}]
    } else {
        set left  $cursor
        set right [expr {$cursor + $slot}]
    }
    wire $row $left $right [list \
        [list $gate_y   $gate   [spread $stripe0 $stripeN [expr {$via1_size / 2.0}] 1.0]] \
        [list $source_y $source $source_x] \
        [list $drain_y  $drain  $drain_x] \
        [list $body_y   $body   [spread [expr {$cx - $half_span}] [expr {$cx + $half_span}] 0.35 1.2]]]
    set cursor [expr {$cursor + $slot}]
}

# ---- Common-centroid group ----
# Units of one width and length, each on its own diffusion, in one guard
# ring. The pattern names a device per unit, and "-" a dummy on the body.
# Every device is listed with its drain and source, and the units of the
# right half are mirrored so that each device carries current both ways.
proc centroid {row name model w l gate body pattern devices} {
    global cursor p_depth n_depth grid via1_size
    set pmos        [string match *pfet* $model]
    set count       [llength $pattern]
    set half_finger [expr {$w / 2.0}]
    set ring        [expr {$half_finger + ($pmos ? 0.83 : 0.785)}]
    set pitch       [expr {$l + 0.29}]
    set unit_pitch  [expr {$pitch + 0.57}]
    set half_span   [expr {(($count - 1) * $unit_pitch + $pitch) / 2.0 + 0.57}]
    set width       [expr {2.0 * ($half_span + 0.265)}]
    if {2.0 * $ring + 0.35 > ($row eq "P" ? $p_depth : $n_depth)} {
        error "$name: $w um units reach into the channel"
    }

    set levels {}
    foreach {device terminals} $devices {lappend levels {*}$terminals}
    set nets [lsearch -all -inline -exact -not [lsort -unique [concat $gate $body $levels]] \
                  [expr {$row eq "P" ? "VDD" : "VSS"}]]
    set step [expr {($w - 1.0) / max([llength $levels] - 1, 1)}]
    if {$step < 0.5} {error "$name: $w um units hold no [llength $levels] straps"}

    set slot [expr {max($width + 1.4, [llength $nets] * $grid + 0.7)}]
    set cx [expr {$cursor + $slot / 2.0}]
    lassign [place $row $name $model $cx $half_span $ring $width [list w $w l $l nf $count m 1 doverlap 0]] side cy

    # Strap heights, drain and source of each device in turn
    set y [expr {$cy + $side * ($half_finger - 0.5)}]
    foreach net $levels {
        set level($net) $y
        set vias($net) {}
        set y [expr {$y - $side * $step}]
    }

    # Units
    set first {}
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $pattern $i]
        set x [expr {$cx + ($i - ($count - 1) / 2.0) * $unit_pitch}]
        set left  [expr {$x - $pitch / 2.0}]
        set right [expr {$x + $pitch / 2.0}]
        if {$device eq "-"} {
            # Gate pads, stripes and ring joined on metal1
            rect metal1 [expr {$left - 0.115}] [expr {$cy + $side * ($half_finger + 0.39)}] \
                        [expr {$right + 0.115}] [expr {$cy - $side * $ring}]
            continue
        }
        if {$first eq ""} {set first $x}
        set last $x
        lassign [dict get $devices $device] drain source
        if {2 * $i < $count - 1} {
            lappend vias($drain) $left
            lappend vias($source) $right
        } else {
            lappend vias($source) $left
            lappend vias($drain) $right
        }
    }

    # Gate bars over the active units only, clear of the dummies
    set bar0 [expr {$first - 0.23}]
    set barN [expr {$last + 0.23}]
    rect metal1 $bar0 [expr {$cy + $side * ($half_finger + 0.21)}] $barN [expr {$cy + $side * ($ring + 0.35)}]
    rect metal1 $bar0 [expr {$cy - $side * ($half_finger + 0.21)}] $barN [expr {$cy - $side * ($half_finger + 0.39)}]
    set gate_y [expr {$cy + $side * ($half_finger + 0.21 + $ring + 0.35) / 2.0}]

    rect metal1 [expr {$cx - $half_span + 0.1}] [expr {$cy - $side * ($ring - 0.115)}] \
                [expr {$cx + $half_span - 0.1}] [expr {$cy - $side * ($ring + 0.35)}]
    set body_y [expr {$cy - $side * ($ring + 0.12)}]

    set straps [list [list $gate_y $gate [spread $bar0 $barN [expr {$via1_size / 2.0}] 1.0]]]
    foreach net $levels {lappend straps [list $level($net) $net $vias($net)]}
    lappend straps [list $body_y $body [spread [expr {$cx - $half_span}] [expr {$cx + $half_span}] 0.35 1.2]]
    wire $row $cursor [expr {$cursor + $slot}] $straps
    set cursor [expr {$cursor + $slot}]
}

# ---- Matched group ----
# Transistors of one length in abutted segments, in the order of the
# pattern, with fingers of about the given width. Each device is listed
# once as {w drain gate source body} with its total width, and is split
# evenly over its segments. They are named with a letter after the device
# (XM1A, XM1B), and LVS merges them again. A "-" is a dummy segment of two
# fingers with every terminal on the dummy net.
proc matched {row model l finger dummy pattern devices} {
    set count {}
    foreach unit $pattern {
        if {$unit ne "-"} {dict incr count $unit}
    }
    set first [lindex [dict keys $count] 0]

    set used  {}
    set spare 0
    foreach unit $pattern {
        if {$unit eq "-"} {
            fet $row ${first}D[incr spare] $model [expr {2 * $finger}] $l 2 $dummy $dummy $dummy $dummy abut
            continue
        }
        lassign [dict get $devices $unit] w drain gate source body
        set segment [expr {double($w) / [dict get $count $unit]}]
        set nf      [expr {max(1, round($segment / $finger))}]
        dict incr used $unit
        set letter  [string index ABCDEFGH [expr {[dict get $used $unit] - 1}]]
        fet $row $unit$letter $model $segment $l $nf $drain $gate $source $body abut
    }
}

# ---- Poly resistor ----
# The generator's name gives the width (sky130_fd_pr__res_high_po_5p73).
proc resistor {row name model l top bottom body} {
    global cursor grid via1_size
    set w         [string map {p .} [lindex [split $model _] end]]
    set half_span [expr {($w + 1.13) / 2.0}]
    set ring      [expr {$l / 2.0 + 2.645}]
    set pad       [expr {$l / 2.0 + 1.0}]
    set width     [expr {2.0 * ($half_span + 0.265)}]
    set slot      [expr {max($width + 1.4, ($body eq "VSS" ? 2 : 3) * $grid + 0.7)}]
    set cx        [expr {$cursor + $slot / 2.0}]
    lassign [place $row $name $model $cx $half_span $ring $width [list l $l m 1]] side cy

    rect metal1 [expr {$cx - $half_span + 0.1}] [expr {$cy - $ring + 0.115}] \
                [expr {$cx + $half_span - 0.1}] [expr {$cy - $ring - 0.35}]
    wire $row $cursor [expr {$cursor + $slot}] [list \
        [list [expr {$cy + $pad}]          $top    [list $cx]] \
        [list [expr {$cy - $pad}]          $bottom [list $cx]] \
        [list [expr {$cy - $ring - 0.12}]  $body   [spread [expr {$cx - $half_span}] [expr {$cx + $half_span}] 0.35 1.2]]]
    set cursor [expr {$cursor + $slot}]
}

# ---- MIM capacitor ----
# The top plate is reached on metal4 from the left, the metal3 bottom plate
# by a metal3 stub. Both leave from the channel tracks just left of the plate.
proc capacitor {name model w l top bottom} {
    global cursor channel channel_top track taps via2_size via3_size
    set left   [expr {$cursor + 3.0}]
    set middle [expr {($channel_top + $channel) / 2.0}]
    box [um $left] [um [expr {$middle - $l / 2.0}]] [um $left] [um [expr {$middle - $l / 2.0}]]

    # The generator stops at 30 um a side. One 45 um plate passes both
    # decks, so its limits are raised to the size drawn.
    magic::gencell sky130::$model $name w $w l $l wmax $w lmax $l
    lassign [bounds $name] x0 y0 x1 y1

    set stack [expr {$x0 - 2.2}]
    cut metal3 $stack $track($top) 0.6
    cut via2 $stack $track($top) $via2_size
    cut via3 $stack $track($top) $via3_size
    rect metal4 [expr {$stack - 0.2}] [expr {$track($top) - 0.3}] [expr {$x0 + 2.0}] [expr {$track($top) + 0.3}]
    lappend taps($top) $stack

    set stub [expr {$x0 - 1.0}]
    cut via2 $stub $track($bottom) $via2_size
    rect metal3 [expr {$stub - 0.2}] [expr {$track($bottom) - 0.2}] [expr {$x0 + 0.5}] [expr {$track($bottom) + 0.2}]
    lappend taps($bottom) $stub
    set cursor $x1
}
