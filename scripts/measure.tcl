# ----------------------------------------------------------------------------
# measure.tcl  THD and settling time of a waveform record
# ----------------------------------------------------------------------------

namespace eval measure {
    variable harmonics 10
    variable points_per_period 512
}

# ---- Record ----
# Time and value are the first two columns, as ngspice wrdata and the
# model's record write them. Any other line that is not a comment fails.
proc measure::read_record {file} {
    if {![file readable $file]} {
        error "record $file is missing"
    }
    set channel [open $file r]
    set times {}
    set values {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2
                || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            close $channel
            error "record $file line $number can't be read: $line"
        }
        set time [lindex $fields 0]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            close $channel
            error "record $file line $number goes back in time"
        }
        lappend times $time
        lappend values [lindex $fields 1]
    }
    close $channel
    if {[llength $times] < 16} {
        error "record $file holds [llength $times] samples, too few to measure"
    }
    return [list $times $values]
}

# ---- Linear interpolation on a sorted time list ----
# The cursor moves forward only, so a sweep of rising times costs one pass.
proc measure::sample {stateName time} {
    upvar 1 $stateName state
    lassign $state times values index
    set last [expr {[llength $times] - 1}]
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
        incr index
    }
    lset state 2 $index
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ---- THD over the last whole periods ----
# The record is resampled on a uniform grid over exactly PERIODS periods,
# so each harmonic falls on one DFT bin.
proc measure::thd {file frequency periods} {
    variable harmonics
    variable points_per_period
    lassign [read_record $file] times values

    set period [expr {1.0 / $frequency}]
    set span [expr {$periods * $period}]
    set first [lindex $times 0]
    set end [lindex $times end]
    if {$end - $first < $span * (1.0 - 1e-9)} {
        error "record $file covers [format %.4g [expr {($end - $first) / $period}]] periods,\
               fewer than the $periods asked for"
    }
    set start [expr {$end - $span}]

    # Gaps in the record would be bridged by interpolation
    set index [lsearch -sorted -real -bisect $times $start]
    if {$index < 0} {
        set index 0
    }
    set widest 0.0
    for {set i $index} {$i < [llength $times] - 1} {incr i} {
        set step [expr {[lindex $times [expr {$i + 1}]] - [lindex $times $i]}]
        if {$step > $widest} {
            set widest $step
        }
    }
    if {$widest > $period / 32.0} {
        error "record $file has a gap of [format %.3g $widest] s, over 1/32 of a period"
    }

    set count [expr {$periods * $points_per_period}]
    set state [list $times $values 0]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [sample state [expr {$start + $span * $n / $count}]]
    }

    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set bin [expr {$k * $periods}]
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $bin * $n / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $count}]
    }

    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0.0} {
        error "record $file has no fundamental at $frequency Hz"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    set floor [expr {1e-12 * $fundamental}]
    return [dict create \
        harmonics $amplitudes \
        thd_db [expr {10.0 * log10(max($power, $floor * $floor)) - 20.0 * log10($fundamental)}] \
        hd2_db [expr {20.0 * log10(max([lindex $amplitudes 1], $floor) / $fundamental)}] \
        hd3_db [expr {20.0 * log10(max([lindex $amplitudes 2], $floor) / $fundamental)}] \
        amplitude $fundamental]
}

# ---- Settling time ----
# The final value is the mean of the last 2% of the record, which must
# itself lie within the band, and the settled tail must be at least a
# tenth of the time after START.
proc measure::settle {file start fraction} {
    lassign [read_record $file] times values
    set first [lindex $times 0]
    set end [lindex $times end]
    if {$start < $first || $start >= $end} {
        error "record $file runs from $first to $end s, which misses the start at $start s"
    }

    set tail_start [expr {$end - 0.02 * ($end - $start)}]
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $tail_start} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 2} {
        error "record $file has fewer than two samples in its last 2%"
    }
    set final [expr {$sum / $count}]
    set state [list $times $values 0]
    set initial [sample state $start]
    set step [expr {$final - $initial}]
    set band [expr {$fraction * abs($step)}]
    if {$band <= 0.0} {
        error "record $file shows no step after $start s"
    }

    # Last sample outside the band, then its crossing back into it
    set last_out -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return 0.0
    }
    if {$last_out == [llength $times] - 1} {
        error "record $file ends outside the settling band"
    }
    set t0 [lindex $times $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set e0 [expr {abs([lindex $values $last_out] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$last_out + 1}]] - $final)}]
    set crossing [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    if {$crossing > $start + 0.9 * ($end - $start)} {
        error "record $file settles at [format %.4g $crossing] s, too near its end to be sure"
    }
    return [expr {$crossing - $start}]
}

# ---- Command line ----
proc measure::main {arguments} {
    lassign $arguments what file first second name
    switch -- $what {
        thd {
            if {[llength $arguments] < 4 || ![string is double -strict $first]
                    || ![string is integer -strict $second] || $second < 1} {
                error "usage: measure.tcl thd FILE FREQ_HZ PERIODS \[NAME\]"
            }
            set result [thd $file $first $second]
            if {$name eq ""} {
                set name thd_db
            }
            puts [format "%s = %.3f" $name [dict get $result thd_db]]
            puts [format "hd2_db = %.3f" [dict get $result hd2_db]]
            puts [format "hd3_db = %.3f" [dict get $result hd3_db]]
        }
        settle {
            if {[llength $arguments] < 4 || ![string is double -strict $first]
                    || ![string is double -strict $second] || $second <= 0} {
                error "usage: measure.tcl settle FILE START_S FRACTION \[NAME\]"
            }
            if {$name eq ""} {
                set name settle_ns
            }
            puts [format "%s = %.2f" $name [expr {1e9 * [settle $file $first $second]}]]
        }
        default {
            error "usage: measure.tcl thd|settle FILE ..."
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
