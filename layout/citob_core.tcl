# ----------------------------------------------------------------------------
# citob_core.tcl  Core layout from the kit's device generators
# ----------------------------------------------------------------------------

drc off
snap internal
load citob_core
box 0 0 1um 1um
set unit [lindex [box values] 2]

# ---- Floorplan ----
# Two device rows face a routing channel. The P row hangs from the VDD rail
# and the N row stands on the VSS rail. Fingers are strapped on metal2, and
# metal3 drops run straight from the straps to the net's metal2 track in the
# channel or to the row's rail. The Miller capacitors close the right end.
set grid        1.4     ;# metal3 drop pitch, N row offset by half
set rail        3.0     ;# rail width
set rail_gap    0.7     ;# rail edge to the row's ring line
set p_depth     13.1    ;# ring line to the channel, 11 um fingers
set n_depth     12.1    ;# ring line to the channel, 10 um fingers
set track_gap   0.2     ;# space between channel tracks
set strap       0.36    ;# metal2 strap height
set via1_size   0.32    ;# via1 box
set via2_size   0.37    ;# via2 box
set via3_size   0.40    ;# via3 box
set drop        0.30    ;# metal3 drop width

# Channel lanes, top (P row) to bottom (N row). Nets share a lane left to
# right, and each lane ends in at most one net of the output stage or the
# stacks, so resizing those moves nothing into a neighbour.
set lanes {
    0.8  {VSS}
    0.6  {PG}
    0.4  {VAP}
    0.4  {INP VCN SN0}
    0.4  {INM PR L2F RZP}
    0.8  {CS AMP_EN VBN FS}
    0.4  {VCP NGF SPN SN2}
    0.4  {AMP_ENB L1 SN1}
    0.4  {FR SP0}
    0.4  {OUT_ENB}
    1.2  {VBP OUT}
    0.8  {SNP HS}
    0.4  {FL L2 RZN}
    0.4  {OUT_EN}
    0.4  {VAN}
    0.4  {TS PL NS SP1}
    0.8  {VDD}
    0.6  {NG}
}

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

# ---- Channel and rails ----
set n_ring      [expr {$rail + $rail_gap}]
set channel     [expr {$n_ring + $n_depth}]
set y           $channel
set order       {}
foreach {width nets} $lanes {set order [linsert $order 0 $width $nets]}
foreach {width nets} $order {
    set y [expr {$y + $track_gap + $width / 2.0}]
    foreach net $nets {set track($net) $y}
    set y [expr {$y + $width / 2.0}]
}
set channel_top [expr {$y + $track_gap}]
set p_ring      [expr {$channel_top + $p_depth}]
set vdd_rail    [expr {$p_ring + $rail_gap + $rail / 2.0}]
set vss_rail    [expr {$rail / 2.0}]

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

# ---- Poly resistor ----
proc resistor {row name model l top bottom body} {
    global cursor grid via1_size
    set half_span 1.27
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

# ---- P row ----
set cursor 4.0

# Input pair, common centroid with dummies, in one well on CS
# The dummies sit wholly on CS, because a VDD terminal inside the CS well
# would forward-bias its junction.
fet P XDUML  sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   CS  CS  CS  CS  abut
fet P XM1A   sky130_fd_pr__pfet_01v8_lvt  100  0.5  10   FL  INM CS  CS  abut
fet P XM2A   sky130_fd_pr__pfet_01v8_lvt  100  0.5  10   FR  INP CS  CS  abut
fet P XM2B   sky130_fd_pr__pfet_01v8_lvt  100  0.5  10   FR  INP CS  CS  abut
fet P XM1B   sky130_fd_pr__pfet_01v8_lvt  100  0.5  10   FL  INM CS  CS  abut
fet P XDUMR  sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   CS  CS  CS  CS  abut
set cursor [expr {$cursor + 0.7}]

# Load cascodes
set cursor [expr {$cursor + 0.7}]
fet P XMLC1  sky130_fd_pr__pfet_01v8      120  0.5  12   L1  VCP PL  VDD abut
fet P XMLC2  sky130_fd_pr__pfet_01v8      120  0.5  12   PG  VCP PR  VDD abut
set cursor [expr {$cursor + 0.7}]

# Floating sources, P halves
# Each body is its own source, so the two need separate wells.
fet P XMFPL  sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   L2F VAP L1  L1
fet P XMFP   sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   NGF VAP PG  PG

# Gate pulls and the N stack's source
fet P XPGUP  sky130_fd_pr__pfet_01v8        2  0.15  1   PG  OUT_EN VDD VDD
fet P XAPUP  sky130_fd_pr__pfet_01v8        1  0.15  1   VAP OUT_EN VDD VDD
fet P XSNSW  sky130_fd_pr__pfet_01v8        4  0.15  1   SNP OUT_ENB VDD VDD
fet P XSNS   sky130_fd_pr__pfet_01v8       30  1     3   VAN VBP SNP VDD

# Translinear stack, P side, beside the devices it copies
# XSHC is drawn as two fingers to keep the row height.
fet P XSP2   sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   VAP VAP SP1 SP1
fet P XSHC   sky130_fd_pr__pfet_01v8     13.5  0.15  2   SP0 VSS VDD VDD
set cursor [expr {$cursor + 0.7}]
fet P XSP1   sky130_fd_pr__pfet_01v8_lvt   44  1     4   SP1 SP1 SP0 VDD abut

# Output PMOS and header
fet P XHDR   sky130_fd_pr__pfet_01v8      120  0.15 12   HS  OUT_ENB VDD VDD abut
fet P XMOP   sky130_fd_pr__pfet_01v8_lvt  400  1    40   OUT PG  HS  VDD abut
set p_end $cursor

# ---- N row ----
set cursor 4.0

# Tail, its switch and the load mirror
fet N XMTSW  sky130_fd_pr__pfet_01v8       40  0.15  4   TS  AMP_ENB VDD VDD
set cursor [expr {$cursor + 0.7}]
fet N XMT    sky130_fd_pr__pfet_01v8      120  1    12   CS  VBP TS  VDD abut
fet N XML1   sky130_fd_pr__pfet_01v8_lvt  100  1    10   PL  L1  VDD VDD abut
fet N XML2   sky130_fd_pr__pfet_01v8_lvt  100  1    10   PR  L1  VDD VDD abut
set cursor [expr {$cursor + 0.7}]

# Folding sinks and cascodes
fet N XMNSW  sky130_fd_pr__nfet_01v8       40  0.15  4   NS  AMP_EN VSS VSS
fet N XMS1   sky130_fd_pr__nfet_01v8       60  2     6   FL  VBN NS  VSS abut
fet N XMS2   sky130_fd_pr__nfet_01v8       60  2     6   FR  VBN NS  VSS abut
fet N XMC1   sky130_fd_pr__nfet_01v8       20  0.5   2   L2  VCN FL  VSS
fet N XMC2   sky130_fd_pr__nfet_01v8       20  0.5   2   NG  VCN FR  VSS

# Floating sources, N halves, and their switches
centroid N XMFNC sky130_fd_pr__nfet_01v8_lvt 4 0.5 VAN VSS {- XMFN XMFNL XMFNL XMFN -} {
    XMFN  {PG NGF}
    XMFNL {L1 L2F}
}
fet N XSWFL  sky130_fd_pr__nfet_01v8        6  0.15  1   L2F OUT_EN L2  VSS
fet N XSWF   sky130_fd_pr__nfet_01v8        6  0.15  1   NGF OUT_EN NG  VSS

# Gate pulls and the P stack's sink
fet N XNGDN  sky130_fd_pr__nfet_01v8        2  0.15  1   NG  OUT_ENB VSS VSS
fet N XANDN  sky130_fd_pr__nfet_01v8        1  0.15  1   VAN OUT_ENB VSS VSS
fet N XSPSW  sky130_fd_pr__nfet_01v8        4  0.15  1   SPN OUT_EN VSS VSS
# XSPS is drawn as two fingers to keep the row height.
fet N XSPS   sky130_fd_pr__nfet_01v8       15  2     2   VAP VBN SPN VSS

# Translinear stack, N side, beside the devices it copies
fet N XSN2   sky130_fd_pr__nfet_01v8_lvt    8  0.5   1   VAN VAN SN2 VSS
fet N XSWC   sky130_fd_pr__nfet_01v8        3  0.15  1   SN2 VDD SN1 VSS
fet N XSN1   sky130_fd_pr__nfet_01v8_lvt    3  0.5   1   SN1 SN1 SN0 VSS
fet N XSFC   sky130_fd_pr__nfet_01v8      1.5  0.15  1   SN0 VDD VSS VSS

# Output NMOS and footer
fet N XFTR   sky130_fd_pr__nfet_01v8       20  0.15  2   FS  OUT_EN VSS VSS
fet N XMON   sky130_fd_pr__nfet_01v8_lvt   40  0.5   4   OUT NG  FS  VSS

# Nulling resistors
resistor N XRZP sky130_fd_pr__res_high_po_1p41 3   RZP OUT VSS
resistor N XRZN sky130_fd_pr__res_high_po_1p41 3   RZN OUT VSS
set n_end $cursor

# ---- Miller capacitors ----
set cursor [expr {max($p_end, $n_end)}]
capacitor XCCP sky130_fd_pr__cap_mim_m3_1 45 45 PG RZP
capacitor XCCN sky130_fd_pr__cap_mim_m3_1 45 45 NG RZN

# ---- Rail ties ----
# The channel's VDD and VSS tracks join their rails at the left end.
set tie 1.2
rect metal3 0.6 [expr {$track(VDD) - 0.3}] [expr {0.6 + $tie}] $vdd_rail
lappend taps(VDD) [expr {0.6 + $tie / 2.0}]
rect metal3 2.2 $vss_rail [expr {2.2 + $tie}] [expr {$track(VSS) + 0.3}]
lappend taps(VSS) [expr {2.2 + $tie / 2.0}]
foreach x {0.9 1.5} {cut via2 $x $track(VDD) $via2_size}
foreach x {2.5 3.1} {cut via2 $x $track(VSS) $via2_size}

rect metal3 0 [expr {$vdd_rail - $rail / 2.0}] $p_end [expr {$vdd_rail + $rail / 2.0}]
rect metal3 0 [expr {$vss_rail - $rail / 2.0}] [expr {max($n_end, $p_end)}] [expr {$vss_rail + $rail / 2.0}]

# ---- Tracks ----
set signals {INP INM OUT VBP VCP VCN VBN AMP_EN AMP_ENB OUT_EN OUT_ENB}
set ports   [concat VDD VSS $signals]
foreach {width nets} $lanes {
    set last -1e9
    foreach net $nets {
        set xs [lsort -real $taps($net)]
        set from [expr {[lindex $xs 0] - ($net in $ports ? 1.0 : 0.3)}]
        set to   [expr {[lindex $xs end] + 0.3}]
        if {$from < $last + 0.3} {error "lane of $nets: $net starts at $from, before its neighbour ends"}
        set last $to
        rect metal2 $from [expr {$track($net) - $width / 2.0}] $to [expr {$track($net) + $width / 2.0}]
    }
}

# ---- Port labels ----
foreach net $signals {
    set x [expr {[lindex [lsort -real $taps($net)] 0] - 0.6}]
    box [um [expr {$x - 0.1}]] [um [expr {$track($net) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$track($net) + 0.1}]]
    label $net c metal2
}
box [um 0.2] [um [expr {$vdd_rail - 0.2}]] [um 0.6] [um [expr {$vdd_rail + 0.2}]]
label VDD c metal3
box [um 0.2] [um [expr {$vss_rail - 0.2}]] [um 0.6] [um [expr {$vss_rail + 0.2}]]
label VSS c metal3

# ---- Output ----
select top cell
lassign [select bbox] x0 y0 x1 y1
puts [format "citob_core: %.2f x %.2f um" [expr {($x1 - $x0) / $unit}] [expr {($y1 - $y0) / $unit}]]
file mkdir build/layout
cd build/layout
writeall force
gds write citob_core.gds
quit -noprompt
