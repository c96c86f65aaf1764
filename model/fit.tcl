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
    foreach key {level follow_level} {
        set levels {}
        foreach {- level ratio} [regexp -all -inline -line "^$key (\\S+) (\\S+)\\s*\$" $text] {
            lappend levels $level $ratio
        }
        dict set figures ${key}s $levels
    }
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

set follow_dc_run   [simulate follow_dc]
set follow_loop_run [simulate follow_loop]
set follow_slew_run [simulate follow_slew]
set follow_thd_run  [simulate follow_thd]
set follow_mode_run [simulate follow_mode]

# ---- Ramp records ----
# wrdata writes time and value for each vector, so each line holds the
# ramp's time, IN, the time again and OUT.
proc read_ramp {name} {
    global folder
    set file [file join $folder $name]
    if {![file readable $file]} {
        fail "the fit wrote no $name"
    }
    set channel [open $file r]
    set points {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
            close $channel
            fail "$name holds a line that can't be read: $line"
        }
        lappend points [lindex $fields 0] [lindex $fields 1] [lindex $fields 3]
    }
    close $channel
    return $points
}

# ---- DC transfer ----
# OUT - VCM is fitted by a cube in x = VIN - VCM over the 1.2 Vpp range and
# a little beyond, from the ramp's samples. The model's loop makes
# y = gain*x, so the square and cube terms are rewritten in y.
set samples {}
foreach {time input output} [read_ramp dc.dat] {
    set x [expr {$input - $half}]
    if {$time > 20e-6 && $time < 1.02e-3 && abs($x) <= 0.65} {
        lappend samples $x [expr {$output - $half}]
    }
}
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

# A two-pole loop of gain-bandwidth loop_gbw crosses over where its phase
# margin sets the ratio of the crossover to the second pole.
proc second_pole {loop_gbw pm_deg} {
    global pi
    if {$pm_deg >= 89.0} {
        return 1e12
    }
    set slope [expr {tan((90.0 - $pm_deg) * $pi / 180.0)}]
    set crossing [expr {$loop_gbw / sqrt(1.0 + $slope * $slope)}]
    return [expr {$crossing / $slope}]
}

set beta [expr {1.0 / (1.0 - $gain)}]
set t10k [expr {10.0 ** ([figure $loop_run t10k_db] / 20.0)}]
set ugf_hz [expr {$t10k * 10e3 / $beta}]
set a0_db [expr {[figure $loop_run t1_db] - 20.0 * log10($beta)}]
set pm_deg [figure $loop_run pm_deg]
set p2_hz [second_pole [expr {$beta * $ugf_hz}] $pm_deg]

# Rows of level about VCM and |T|, written as |T| over its value at VCM
proc write_ratio_table {rows file} {
    set state [list [dict keys $rows] [dict values $rows] 0]
    set at_rest [measure::sample state 0.0]
    set channel [open $file w]
    foreach {level ratio} $rows {
        puts $channel [format "%.6f %.6f" $level [expr {$ratio / $at_rest}]]
    }
    close $channel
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
set table [file join $folder gain_table.dat]
write_ratio_table $rows $table

# ---- Follower transfer ----
# OUT - IN over the ramp, averaged in 5 mV bins of IN, is the follower's
# DC error at each input level: each pair's offset, the step between them
# and the loop's error near the rails. The model adds it at the input.
set bin_width 0.005
array set bin_sum {}
array set bin_count {}
foreach {time input output} [read_ramp follow_dc.dat] {
    if {$time < 20e-6 || $time > 4.02e-3 || $input < 0.02 || $input > $vdd - 0.02} {
        continue
    }
    set bin [expr {int(floor($input / $bin_width))}]
    if {![info exists bin_count($bin)]} {
        set bin_sum($bin) {0.0 0.0}
        set bin_count($bin) 0
    }
    lassign $bin_sum($bin) x_sum error_sum
    set bin_sum($bin) [list [expr {$x_sum + $input - $half}] [expr {$error_sum + $output - $input}]]
    incr bin_count($bin)
}
set follow_rows {}
foreach bin [lsort -integer [array names bin_count]] {
    lassign $bin_sum($bin) x_sum error_sum
    lappend follow_rows [expr {$x_sum / $bin_count($bin)}] [expr {$error_sum / $bin_count($bin)}]
}
if {[llength $follow_rows] < 2 * 300} {
    fail "the follower's DC fit fills [expr {[llength $follow_rows] / 2}] bins of 5 mV, not the whole input range"
}
set follow_offset_table [file join $folder follow_offset.dat]
set channel [open $follow_offset_table w]
foreach {x error} $follow_rows {
    puts $channel [format "%.6f %.9f" $x $error]
}
close $channel

# Offset at VCM and the step between the ends, as the follow_offset bench
# takes them, for the record
set state [list [dict keys $follow_rows] [dict values $follow_rows] 0]
set follow_offset_low  [measure::sample state [expr {0.3 - $half}]]
set follow_offset_mid  [measure::sample state 0.0]
set follow_offset_high [measure::sample state [expr {$half - 0.3}]]
set follow_out_high [figure $follow_dc_run follow_out_high]
set follow_out_low [figure $follow_dc_run follow_out_low]

# ---- Follower loop ----
# beta is 1, so |T| at 10 kHz gives the gain-bandwidth directly, and the
# ratio table over IN carries both the input stage's transconductance
# across the handover and the output stage's gain at that level.
set follow_t10k [expr {10.0 ** ([figure $follow_loop_run follow_t10k_db] / 20.0)}]
set follow_ugf_hz [expr {$follow_t10k * 10e3}]
set follow_a0_db [figure $follow_loop_run follow_t1_db]
set follow_pm_deg [figure $follow_loop_run follow_pm_deg]
set follow_p2_hz [second_pole $follow_ugf_hz $follow_pm_deg]

set levels [dict get $follow_loop_run follow_levels]
if {[llength $levels] != 2 * 49} {
    fail "the follower's loop fit gave [expr {[llength $levels] / 2}] input levels, not 49"
}
set previous -1e9
set rows {}
foreach {input ratio} $levels {
    set x [expr {$input - $half}]
    if {$x <= $previous || ![string is double -strict $ratio]} {
        fail "the input levels of the follower's loop fit are not rising at IN = $input V"
    }
    set previous $x
    lappend rows $x $ratio
}
set follow_table [file join $folder follow_gain_table.dat]
write_ratio_table $rows $follow_table

# ---- Mode change ----
# The tails change over a few nanoseconds after the analog UNITY edge. The
# model takes the later of the two directions.
set follow_delay_ns [figure $follow_mode_run follow_delay_ns]
set invert_delay_ns [figure $follow_mode_run invert_delay_ns]
set mode_delay_ns [expr {max($follow_delay_ns, $invert_delay_ns)}]

# ---- Model runs ----
# The sine runs once a mode, and the mode-change bench measures the
# model's settling after each change as the transistor fit does.
set sources [list [file join $root model citob_model.sv] [file join $root rtl citob_seq.sv]]
set vvp [file join $folder citob_model.vvp]
set mode_vvp [file join $folder citob_mode.vvp]
if {[catch {exec iverilog -g2012 -o $vvp {*}$sources [file join $root model citob_sine_tb.sv] 2>@1} message]
    || [catch {exec iverilog -g2012 -o $mode_vvp {*}$sources [file join $root model citob_mode_tb.sv] 2>@1} message]} {
    fail "the model does not compile: $message"
}
set arguments [list \
    +vdd=$vdd +bias_settle_us=[figure $bias_run bias_settle_us] \
    +gain=$gain +offset=$offset +hd2_coeff=$hd2_coeff +hd3_coeff=$hd3_coeff \
    +ugf_hz=$ugf_hz +a0_db=$a0_db +p2_hz=$p2_hz \
    +slew_rise=[figure $slew_run slew_rise_v_us] +slew_fall=[figure $slew_run slew_fall_v_us] \
    +out_high=$out_high +out_low=$out_low +gain_table=$table \
    +follow_ugf_hz=$follow_ugf_hz +follow_a0_db=$follow_a0_db +follow_p2_hz=$follow_p2_hz \
    +follow_slew_rise=[figure $follow_slew_run slew_rise_v_us] \
    +follow_slew_fall=[figure $follow_slew_run slew_fall_v_us] \
    +follow_out_high=$follow_out_high +follow_out_low=$follow_out_low \
    +mode_delay_ns=$mode_delay_ns +follow_table=$follow_table +follow_offset=$follow_offset_table]
set channel [open [file join $folder model_arguments.txt] w]
puts $channel [join $arguments \n]
close $channel

proc model_thd {unity} {
    global vvp arguments folder
    set record [file join $folder model_out_unity_$unity.rec]
    if {[catch {exec vvp -n $vvp {*}$arguments +unity=$unity +record=$record 2>@1} output]
        || ![regexp {ready_us = (\S+)} $output -> ready_us]} {
        fail "the model run with UNITY $unity failed: $output"
    }
    if {[catch {measure::thd $record 10e3 1} result]} {
        fail $result
    }
    return [list [dict get $result thd_db] $ready_us]
}

lassign [model_thd 0] model_thd ready_us
lassign [model_thd 1] follow_model_thd follow_ready_us
set transistor_thd [figure $thd_run transistor_thd_db]
set follow_transistor_thd [figure $follow_thd_run follow_transistor_thd_db]

if {[catch {exec vvp -n $mode_vvp {*}$arguments 2>@1} output]
    || ![regexp {model_follow_settle_us = (\S+)} $output -> model_follow_settle_us]
    || ![regexp {model_invert_settle_us = (\S+)} $output -> model_invert_settle_us]} {
    fail "the model's mode-change run failed: $output"
}

# ---- Figures ----
foreach {name value} [list \
        agree_db                 [expr {abs($model_thd - $transistor_thd)}] \
        model_thd_db             $model_thd \
        transistor_thd_db        $transistor_thd \
        gain                     $gain \
        offset_mv                [expr {1e3 * $offset}] \
        hd2_coeff                $hd2_coeff \
        hd3_coeff                $hd3_coeff \
        ugf_mhz                  [expr {1e-6 * $ugf_hz}] \
        a0_db                    $a0_db \
        p2_mhz                   [expr {1e-6 * $p2_hz}] \
        loop_ugf_mhz             [expr {1e-6 * [figure $loop_run loop_ugf_hz]}] \
        loop_pm_deg              $pm_deg \
        slew_rise_v_us           [figure $slew_run slew_rise_v_us] \
        slew_fall_v_us           [figure $slew_run slew_fall_v_us] \
        swing_high_v             $out_high \
        swing_low_v              $out_low \
        bias_settle_us           [figure $bias_run bias_settle_us] \
        model_ready_us           $ready_us \
        follow_agree_db          [expr {abs($follow_model_thd - $follow_transistor_thd)}] \
        follow_model_thd_db      $follow_model_thd \
        follow_transistor_thd_db $follow_transistor_thd \
        follow_offset_mv         [expr {1e3 * $follow_offset_mid}] \
        follow_nominal_step_mv   [expr {1e3 * ($follow_offset_high - $follow_offset_low)}] \
        follow_ugf_mhz           [expr {1e-6 * $follow_ugf_hz}] \
        follow_a0_db             $follow_a0_db \
        follow_p2_mhz            [expr {1e-6 * $follow_p2_hz}] \
        follow_loop_ugf_mhz      [expr {1e-6 * [figure $follow_loop_run follow_ugf_hz]}] \
        follow_loop_pm_deg       $follow_pm_deg \
        follow_slew_rise_v_us    [figure $follow_slew_run slew_rise_v_us] \
        follow_slew_fall_v_us    [figure $follow_slew_run slew_fall_v_us] \
        follow_swing_high_v      $follow_out_high \
        follow_swing_low_v       $follow_out_low \
        follow_ready_us          $follow_ready_us \
        mode_delay_ns            $mode_delay_ns \
        follow_settle_us         [figure $follow_mode_run follow_settle_us] \
        invert_settle_us         [figure $follow_mode_run invert_settle_us] \
        model_follow_settle_us   $model_follow_settle_us \
        model_invert_settle_us   $model_invert_settle_us] {
    puts [format "%s = %.6g" $name $value]
}
