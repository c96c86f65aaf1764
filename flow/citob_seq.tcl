# ----------------------------------------------------------------------------
# citob_seq.tcl  Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing or empty $path"
    }
    return $path
}

# ---- Paths ----
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set root    [pwd]
set work    [file join $root build flow]
set results [file join $work results sky130hd citob_seq base]
set logs    [file join $work logs sky130hd citob_seq base]
set reports [file join $work sta]
set make    [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
need [file join $root rtl citob_seq.sv]

# Leakage is also taken hot, because the flow's fast corner is at -40 C,
# where the cells leak three orders of magnitude less than at 100 C.
set hot_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__ff_100C_1v95.lib]

# ---- Stock flow ----
# The flow's folders are emptied first, so that make repeats every step.
set started [clock seconds]
foreach name {logs objects reports results sta flow.log} {
    file delete -force [file join $work $name]
}
file mkdir $reports
if {[catch {exec {*}$make finish >& $work/flow.log}]} {
    fail "stock flow failed, see build/flow/flow.log"
}
foreach name {6_final.odb 6_final.gds 6_final.spef} {
    need [file join $results $name]
}

# ---- Corner libraries ----
proc flow_variable {name} {
    if {[catch {exec {*}$::make -s print-$name} text]
        || ![regexp "$name: (\\S+)" $text -> value]} {
        fail "no $name in the flow configuration"
    }
    return [need $value]
}

proc supply_volts {liberty} {
    set file [open $liberty]
    set text [read $file]
    close $file
    if {![regexp {nom_voltage\s*:\s*([0-9.]+)} $text -> volts]} {
        fail "no nom_voltage in $liberty"
    }
    return $volts
}

set liberty(slow) [flow_variable SLOW_LIB_FILES]
set liberty(fast) [flow_variable FAST_LIB_FILES]
set liberty(hot)  [need $hot_liberty]

# ---- One-corner sessions ----
proc session {task corner {antenna 0}} {
    global liberty results reports root
    set ::env(CITOB_TASK)    $task
    set ::env(CITOB_CORNER)  $corner
    set ::env(CITOB_LIBERTY) $liberty($corner)
    set ::env(CITOB_RESULTS) $results
    set ::env(CITOB_REPORTS) $reports
    set ::env(CITOB_SDC)     [file join $root flow citob_seq.sdc]
    set ::env(CITOB_ANTENNA) $antenna

    set log [file join $reports ${corner}_$task.log]
    if {[catch {exec openroad -no_init -no_splash -exit \
            [file join $root flow citob_seq_sta.tcl] >& $log}]} {
        fail "OpenROAD $task at $corner failed, see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file

    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^result (\S+) (\S+)$} $text] {
        if {![string is double -strict $value]} {
            fail "$name at $corner is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "no $name in a session"
    }
    return [dict get $figures $name]
}

set slow [session timing slow 1]
set fast [session timing fast]

# ---- Routing violations ----
set file [open [need [file join $logs 5_2_route.json]]]
set route [json::json2dict [read $file]]
close $file
set drc_errors [figure $route detailedroute__route__drc_errors]

# ---- Timing figures ----
set setup_slack [expr {min([figure $slow setup_slack_ns], [figure $fast setup_slack_ns])}]
set hold_slack  [expr {min([figure $slow hold_slack_ns],  [figure $fast hold_slack_ns])}]

set violations [expr {$drc_errors + [figure $slow antenna_violations]}]
foreach figures [list $slow $fast] {
    foreach name {slew_violations capacitance_violations fanout_violations} {
        set violations [expr {$violations + [figure $figures $name]}]
    }
}

puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns  = %.3f" $hold_slack]
puts [format "violations     = %d"   $violations]

# ---- Power-down leakage ----
# Leakage power from Liberty's state tables, with PD, POR_N, CLK and every
# flop output at its power-down level, divided by the library's supply.
foreach {name corner} {logic_leakage_ua fast logic_leakage_hot_ua hot} {
    set watts [figure [session leakage $corner] leakage_w]
    set microamps [expr {$watts / [supply_volts $liberty($corner)] * 1e6}]
    puts [format "%-20s = %.6f" $name $microamps]
}

puts "flow: finished in [expr {[clock seconds] - $started}] s"
