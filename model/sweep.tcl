# ----------------------------------------------------------------------------
# sweep.tcl  Amplitude sweep and long spectra on the fitted model
# ----------------------------------------------------------------------------
# Arguments: sweep|spectrum FIT_FOLDER THD_FOLDER RECORD
# FIT_FOLDER holds one folder a corner from `signoff sim ... model`, and
# THD_FOLDER the transistor THD runs from `signoff sim ... thd`.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

lassign $argv mode fit_folder thd_folder record
if {$mode ni {sweep spectrum} || $record eq ""} {
    puts stderr "Error: arguments are sweep|spectrum FIT_FOLDER THD_FOLDER RECORD"
    exit 1
}
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set work [file join $root build records $mode]
file mkdir $work

set vvp [file join $work citob_model.vvp]
exec iverilog -g2012 -o $vvp [file join $root model citob_model.sv] \
    [file join $root rtl citob_seq.sv] [file join $root model citob_sine_tb.sv]

# ---- One model run ----
# Returns the measurement, or an error text that goes into the record.
# extra holds plusargs that replace the fit's own.
proc run_model {corner unity vpp periods record_periods {extra {}}} {
    global fit_folder vvp work
    set folder [file join $fit_folder $corner]
    set arguments_file [file join $folder model_arguments.txt]
    if {![file readable $arguments_file]} {
        return -code error "no fit at $corner ($arguments_file is missing)"
    }
    set channel [open $arguments_file r]
    set arguments [split [string trim [read $channel]] \n]
    close $channel
    set output_record [file join $work ${corner}_unity_$unity.rec]
    foreach argument [concat +record= $extra] {
        set name [lindex [split $argument =] 0]
        set arguments [lsearch -all -inline -not -glob $arguments $name=*]
    }
    lappend arguments {*}$extra +record=$output_record +unity=$unity +vpp=$vpp \
        +periods=$periods +record_periods=$record_periods
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        return -code error "model run failed: [string trim $output]"
    }
    return [measure::thd $output_record 10e3 $record_periods]
}

# ---- Follower without its handover ----
# The follower's tables with the rows within 0.15 V of VCM bridged by a
# straight line, so the input stage's transconductance and offset hold
# their trend through the handover. The THD that this model gives, against
# the fitted one, shows where the handover sets the follower's THD.
proc bridged_table {source target} {
    set channel [open $source r]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] == 2} {
            lappend rows {*}$line
        }
    }
    close $channel
    set low {}
    set high {}
    foreach {x value} $rows {
        if {$x <= -0.15} {
            set low [list $x $value]
        }
        if {$x >= 0.15 && $high eq ""} {
            set high [list $x $value]
        }
    }
    if {$low eq "" || $high eq ""} {
        return -code error "table $source does not reach 0.15 V on both sides of VCM"
    }
    lassign $low x0 v0
    lassign $high x1 v1
    set channel [open $target w]
    foreach {x value} $rows {
        if {$x > $x0 && $x < $x1} {
            set value [expr {$v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
        }
        puts $channel "$x $value"
    }
    close $channel
}

proc without_handover {corner} {
    global fit_folder work
    set folder [file join $fit_folder $corner]
    set extra {}
    foreach {name file} {follow_table follow_gain_table.dat follow_offset follow_offset.dat} {
        set target [file join $work ${corner}_bridged_$file]
        bridged_table [file join $folder $file] $target
        lappend extra +$name=$target
    }
    return $extra
}

# ---- Transistor THD at 1.2 and 1.4 Vpp ----
# signoff sim names each run folder after its corner and the row's values.
proc transistor_thd {corner unity vpp} {
    global thd_folder
    set name [expr {$unity ? "${corner}_unity_1_vpp_$vpp" : "${corner}_vpp_$vpp"}]
    set log [file join $thd_folder $name run.log]
    if {![file readable $log]} {
        return none
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^thd_db\s*=\s*(\S+)} $text -> value]} {
        return [format %.2f $value]
    }
    return none
}

set lines {}
lappend lines "# $mode record of the CITOB real-number model"
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
lappend lines "# made by: make $mode (model/sweep.tcl $mode), commit $commit"
lappend lines "# model parameters: fitted at each corner by model/fit.tcl through signoff sim"
lappend lines "# mode: inverting is UNITY low, gain -1; follower is UNITY high"

if {$mode eq "sweep"} {
    # Three periods, the last one measured, as the transistor bench does
    lappend lines "# THD at 10 kHz into 10 kOhm and 20 pF, dB; transistor points from the thd bench, extracted core"
    lappend lines "# no_handover_db: the follower's model with its tables bridged within 0.15 V of VCM"
    lappend lines [format "%-8s %-10s %-6s %-10s %-14s %-10s" corner mode vpp model_db no_handover_db transistor_db]
    foreach corner $corners {
        if {![file readable [file join $fit_folder $corner model_arguments.txt]]} {
            lappend lines [format "%-8s failed: no fit at this corner, see the fit's log" $corner]
            continue
        }
        set bridge_failed [catch {without_handover $corner} bridged_arguments]
        foreach unity {0 1} name {inverting follower} {
            for {set step 1} {$step <= 16} {incr step} {
                set vpp [format %.1f [expr {0.1 * $step}]]
                if {[catch {run_model $corner $unity $vpp 3 1} result]} {
                    lappend lines [format "%-8s %-10s %-6s failed: %s" $corner $name $vpp $result]
                    continue
                }
                set bridged none
                if {$unity} {
                    if {$bridge_failed} {
                        lappend lines [format "%-8s %-10s %-6s failed: %s" $corner $name $vpp $bridged_arguments]
                        continue
                    }
                    if {[catch {run_model $corner 1 $vpp 3 1 $bridged_arguments} flat]} {
                        lappend lines [format "%-8s %-10s %-6s failed: %s" $corner $name $vpp $flat]
                        continue
                    }
                    set bridged [format %.2f [dict get $flat thd_db]]
                }
                set transistor none
                if {$vpp in {1.2 1.4}} {
                    set transistor [transistor_thd $corner $unity $vpp]
                }
                lappend lines [format "%-8s %-10s %-6s %-10.2f %-14s %-10s" $corner $name $vpp \
                                   [dict get $result thd_db] $bridged $transistor]
            }
        }
    }
} else {
    # 64 coherent periods after four for the wake and settling
    lappend lines "# 64 coherent periods at 1.2 Vpp, 10 kHz, harmonics 2 to 10 in dBc"
    lappend lines [format "%-8s %-10s %-8s %s" corner mode thd_db "hd2 hd3 hd4 hd5 hd6 hd7 hd8 hd9 hd10"]
    foreach corner $corners {
        foreach unity {0 1} name {inverting follower} {
            if {[catch {run_model $corner $unity 1.2 68 64} result]} {
                lappend lines [format "%-8s %-10s failed: %s" $corner $name $result]
                continue
            }
            set harmonics [dict get $result harmonics]
            set levels {}
            foreach amplitude [lrange $harmonics 1 end] {
                lappend levels [format %.1f [expr {20.0 * log10(max($amplitude, 1e-15) / [lindex $harmonics 0])}]]
            }
            lappend lines [format "%-8s %-10s %-8.2f %s" $corner $name [dict get $result thd_db] $levels]
        }
    }
}

set channel [open $record w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
