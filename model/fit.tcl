# ----------------------------------------------------------------------------
# fit.tcl  Model fit at one corner, and its THD against the transistors
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the fit runs under signoff, which gives the corner"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# ---- Transistor runs ----
# Each fit deck is wrapped with the corner's models and netlists, and run
# in the corner's folder. Its figures are its "name = value" lines.
proc simulate {name} {
    global root folder cells env
    set deck [file join $folder fit_$name.sp]
    set channel [open $deck w]
    puts $channel "CITOB model fit, $name"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$cells\""
    puts $channel ".include \"[file join $root model fit $name.inc]\""
    puts $channel ".end"
    close $channel

    # stderr has its own file, because its notes would land inside the
    # buffered lines of stdout.
    set log [file join $folder fit_$name.log]
    set notes [file join $folder fit_$name.err]
    cd $folder
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        fail "ngspice failed on the $name fit, see $log"
    }
    set text ""
    foreach file [list $log $notes] {
        set channel [open $file r]
        append text [read $channel] \n
        close $channel
    }
    # gmin stepping reports its own failure before it falls back, so only
    # errors, failed measures and aborted analyses count.
    if {[regexp -line {^(\s*Error.*|.*failed!.*|.*aborted.*|.*[Tt]imestep too small.*)$} $text line]} {
        fail "the $name fit reports: $line"
    }
    set figures [dict create]
    foreach {- figure value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        dict set figures $figure $value
    }
    set levels {}
    foreach {- level ratio} [regexp -all -inline -line {^level (\S+) (\S+)\s*$} $text] {
        lappend levels $level $ratio
    }
    dict set figures levels $levels
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "the fit printed no number for $name"
    }
    return [dict get $figures $name]
}

set dc_run    [simulate dc]
set loop_run  [simulate loop]
set slew_run  [simulate slew]
set bias_run  [simulate bias]
set thd_run   [simulate thd]

# ---- DC transfer ----
# OUT - VCM is fitted by a cube in x = VIN - VCM over the 1.2 Vpp range and
# a little beyond, from the ramp's samples. The model's loop makes
# y = gain*x, so the square and cube terms are rewritten in y. wrdata
# writes time and value for each vector.
if {![file readable [file join $folder dc.dat]]} {
    fail "the DC fit wrote no dc.dat"
}
set channel [open [file join $folder dc.dat] r]
set samples {}
while {[gets $channel line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
        close $channel
        fail "dc.dat holds a line that can't be read: $line"
    }
    lassign $fields time input - output
    set x [expr {$input - $half}]
    if {$time > 20e-6 && $time < 1.02e-3 && abs($x) <= 0.65} {
        lappend samples $x [expr {$output - $half}]
    }
}
close $channel
if {[llength $samples] < 80} {
    fail "the DC fit holds [expr {[llength $samples] / 2}] points within 0.65 V of VCM"
}
set out_high [figure $dc_run out_high]
set out_low [figure $dc_run out_low]

# Least squares by the normal equations, four terms
proc fit_cube {samples} {
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach {x y} $samples {
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $x ** ($i + $j)}]
            }
            set matrix($i,4) [expr {$matrix($i,4) + $y * $x ** $i}]
        }
    }
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        for {set i [expr {$pivot + 1}]} {$i < 4} {incr i} {
            set factor [expr {$matrix($i,$pivot) / $matrix($pivot,$pivot)}]
            for {set j $pivot} {$j < 5} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($pivot,$j)}]
            }
        }
    }
    set terms {0 0 0 0}
    for {set i 3} {$i >= 0} {incr i -1} {
        set sum $matrix($i,4)
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * [lindex $terms $j]}]
        }
        lset terms $i [expr {$sum / $matrix($i,$i)}]
    }
    return $terms
}

lassign [fit_cube $samples] offset gain square cube
set hd2_coeff [expr {$square / ($gain * $gain)}]
set hd3_coeff [expr {$cube / ($gain * $gain * $gain)}]

# ---- Loop gain ----
# beta is Rin/(Rin + Rf), from the fitted gain. The model's integrator
# matches |T| at 10 kHz, and its second pole the phase margin at 20 pF.
set pi [expr {acos(-1.0)}]
set beta [expr {1.0 / (1.0 - $gain)}]
set t10k [expr {10.0 ** ([figure $loop_run t10k_db] / 20.0)}]
set ugf_hz [expr {$t10k * 10e3 / $beta}]
set a0_db [expr {[figure $loop_run t1_db] - 20.0 * log10($beta)}]
set pm_deg [figure $loop_run pm_deg]
if {$pm_deg >= 89.0} {
    set p2_hz 1e12
} else {
    set slope [expr {tan((90.0 - $pm_deg) * $pi / 180.0)}]
    set crossing [expr {$beta * $ugf_hz / sqrt(1.0 + $slope * $slope)}]
    set p2_hz [expr {$crossing / $slope}]
}

# Gain ratio against level, normalised at VCM. Each row's IN level is
# mapped to OUT by the fitted DC transfer.
set levels [dict get $loop_run levels]
if {[llength $levels] != 66} {
    fail "the loop fit gave [expr {[llength $levels] / 2}] output levels, not 33"
}
set previous -1e9
set rows {}
foreach {input ratio} $levels {
    set x [expr {$input - $half}]
    set y [expr {$offset + $gain * $x + $square * $x * $x + $cube * $x * $x * $x}]
    if {$y <= $previous || ![string is double -strict $ratio]} {
        fail "the output levels of the loop fit are not rising at IN = $input V"
    }
    set previous $y
    lappend rows $y $ratio
}
set state [list [dict keys $rows] [dict values $rows] 0]
set at_rest [measure::sample state 0.0]
set table [file join $folder gain_table.dat]
set channel [open $table w]
foreach {y ratio} $rows {
    puts $channel [format "%.6f %.6f" $y [expr {$ratio / $at_rest}]]
}
close $channel

# ---- Model run ----
set vvp [file join $folder citob_model.vvp]
set record [file join $folder model_out.rec]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model citob_model.sv] \
                [file join $root rtl citob_seq.sv] [file join $root model citob_sine_tb.sv] 2>@1} message]} {
    fail "the model does not compile: $message"
}
set arguments [list \
    +vdd=$vdd +gain=$gain +offset=$offset +hd2_coeff=$hd2_coeff +hd3_coeff=$hd3_coeff \
    +ugf_hz=$ugf_hz +a0_db=$a0_db +p2_hz=$p2_hz \
    +slew_rise=[figure $slew_run slew_rise_v_us] +slew_fall=[figure $slew_run slew_fall_v_us] \
    +out_high=$out_high +out_low=$out_low +bias_settle_us=[figure $bias_run bias_settle_us] \
    +gain_table=$table +record=$record]
set channel [open [file join $folder model_arguments.txt] w]
puts $channel [join $arguments \n]
close $channel
if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output] || ![regexp {ready_us = (\S+)} $output -> ready_us]} {
    fail "the model run failed: $output"
}
if {[catch {measure::thd $record 10e3 1} result]} {
    fail $result
}
set model_thd [dict get $result thd_db]
set transistor_thd [figure $thd_run transistor_thd_db]

# ---- Figures ----
foreach {name value} [list \
        agree_db          [expr {abs($model_thd - $transistor_thd)}] \
        model_thd_db      $model_thd \
        transistor_thd_db $transistor_thd \
        gain              $gain \
        offset_mv         [expr {1e3 * $offset}] \
        hd2_coeff         $hd2_coeff \
        hd3_coeff         $hd3_coeff \
        ugf_mhz           [expr {1e-6 * $ugf_hz}] \
        a0_db             $a0_db \
        p2_mhz            [expr {1e-6 * $p2_hz}] \
        loop_ugf_mhz      [expr {1e-6 * [figure $loop_run loop_ugf_hz]}] \
        loop_pm_deg       $pm_deg \
        slew_rise_v_us    [figure $slew_run slew_rise_v_us] \
        slew_fall_v_us    [figure $slew_run slew_fall_v_us] \
        swing_high_v      $out_high \
        swing_low_v       $out_low \
        bias_settle_us    [figure $bias_run bias_settle_us] \
        model_ready_us    $ready_us] {
    puts [format "%s = %.6g" $name $value]
}
