# ----------------------------------------------------------------------------
# merge_fingers.tcl  Extracted netlist with each drawn device as one instance
# ----------------------------------------------------------------------------
# Run as: tclsh scripts/merge_fingers.tcl MAGIC.spice > MERGED.spice (make
# extracted). The output is generated and never edited.

# Magic writes every finger as a transistor of its own. Fingers that share
# model, size and all four nets become one instance of one finger's size
# with the multiplier m, and the kit's own mult set to the same count, so
# that the mismatch term divides by the device's whole area as it does
# for the fingers together. Every other term of the kit's models still
# sees the finger's width. Areas and perimeters are a finger's mean, each
# on its own side. A dummy with all four terminals on one net carries
# nothing and is left out.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh merge_fingers.tcl MAGIC.spice"
    exit 2
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "merge_fingers: no netlist at $path"
    exit 1
}

# ---- Numbers ----
# Magic writes areas and perimeters in um2 and um with an SI suffix where
# a number is large or small.
proc value {text} {
    set scale {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+0-9.eE]+)([TGMkmunpf]?)$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    error "merge_fingers: unreadable number $text"
}

# ---- Read ----
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

set groups [dict create]
set body {}
set dropped 0
set fingers 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    # A transistor: name, four nets, model, six sizes.
    if {[string match X* $line] && [llength $fields] == 12
        && [string match sky130_fd_pr__?fet_* [lindex $fields 5]]} {
        lassign $fields name d g s b model
        set sizes [dict create]
        foreach pair [lrange $fields 6 end] {
            lassign [split $pair =] key text
            dict set sizes $key [value $text]
        }
        foreach key {ad as pd ps w l} {
            if {![dict exists $sizes $key]} {
                error "merge_fingers: $name has no $key"
            }
        }
        incr fingers
        if {$d eq $g && $g eq $s && $s eq $b} {
            incr dropped
            continue
        }
        set ends [lsort [list $d $s]]
        set key [list $model $g $b $ends [dict get $sizes w] [dict get $sizes l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name d $d s $s n 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend body [list device $key]
        }
        set group [dict get $groups $key]
        # A finger drawn the other way round adds its drain to the source.
        if {$d eq [dict get $group d]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {to from} $sides {
            dict set group $to [expr {[dict get $group $to] + [dict get $sizes $from]}]
        }
        dict incr group n
        dict set groups $key $group
        continue
    }
    lappend body [list line $line]
}
if {$fingers == 0} {
    puts stderr "merge_fingers: no transistor in $path"
    exit 1
}

# ---- Write ----
puts "* [file rootname [file tail $path]]: Magic's extraction with the fingers"
puts "* of each device as one instance, written by scripts/merge_fingers.tcl"
puts "* from $fingers transistors ([dict size $groups] instances, $dropped shorted dummies left out)"
foreach item $body {
    lassign $item kind what
    if {$kind eq "line"} {
        puts $what
        continue
    }
    set group [dict get $groups $what]
    lassign $what model g b ends w l
    set n [dict get $group n]
    set sizes {}
    foreach key {ad as pd ps} {
        lappend sizes [expr {[dict get $group $key] / $n}]
    }
    puts [format "%s %s %s %s %s %s w=%.10g l=%.10g ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d" \
        [dict get $group name] [dict get $group d] $g [dict get $group s] $b \
        $model $w $l {*}$sizes $n $n]
}
