# ----------------------------------------------------------------------------
# measure_test.tcl  Known-answer tests of scripts/measure.tcl
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

# ---- Cases ----
# name, arguments, then the expected figure and tolerance, or "error"
set table {
    hd3_1pct       {thd sine_hd3_1pct.rec 1000 4}          {thd_db -40.00 0.05}
    hd3_1pct_hd3   {thd sine_hd3_1pct.rec 1000 4}          {hd3_db -40.00 0.05}
    hd2_and_hd3    {thd sine_hd2_hd3.rec 1000 4}           {thd_db -50.00 0.05}
    hd2_apart      {thd sine_hd2_hd3.rec 1000 4}           {hd2_db -50.46 0.05}
    one_period     {thd sine_hd3_1pct.rec 1000 1}          {thd_db -40.00 0.05}
    truncated      {thd sine_truncated.rec 1000 4}         error
    gap            {thd sine_gap.rec 1000 4}               error
    thd_missing    {thd no_such_record.rec 1000 4}         error
    thd_garbled    {thd garbled.rec 1000 1}                error
    rise_tau1u     {settle step_rise_tau1u.rec 2e-6 0.001} {settle_ns 6907.8 35}
    fall_tau2u     {settle step_fall_tau2u.rec 1e-6 0.001} {settle_ns 13815.5 70}
    rise_1pct      {settle step_rise_tau1u.rec 2e-6 0.01}  {settle_ns 4605.2 25}
    ringing        {settle step_ringing.rec 1e-6 0.001}    {settle_ns 6783.0 125}
    unsettled      {settle step_unsettled.rec 1e-6 0.001}  error
    start_outside  {settle step_rise_tau1u.rec 30e-6 0.001} error
    settle_missing {settle no_such_record.rec 0 0.001}     error
    settle_garbled {settle garbled.rec 0 0.001}            error
}

# Cases that are known to fail stay listed here, with their reason
set known_misses {}

# ---- Run ----
set misses {}
foreach {name arguments expected} $table {
    set file [file join $cases [lindex $arguments 1]]
    set command [list [info nameofexecutable] $script [lindex $arguments 0] $file \
                     {*}[lrange $arguments 2 end]]
    set failed [catch {exec {*}$command 2>@1} output]
    if {$expected eq "error"} {
        set ok [expr {$failed && [string match "*Error:*" $output]}]
        set seen [expr {$failed ? "error" : "no error: $output"}]
    } else {
        lassign $expected figure value tolerance
        set ok 0
        set seen "no $figure: $output"
        if {!$failed && [regexp -line "^$figure = (\\S+)\$" $output -> measured]} {
            set seen "$figure = $measured"
            set ok [expr {abs($measured - $value) <= $tolerance}]
        }
    }
    if {$ok} {
        puts [format "pass  %-15s %s" $name $seen]
    } elseif {$name in $known_misses} {
        puts [format "miss  %-15s %s (known)" $name $seen]
    } else {
        puts [format "FAIL  %-15s %s, expected %s" $name $seen $expected]
        lappend misses $name
    }
}
puts "measure tests: [expr {[llength $table] / 3}] cases, [llength $misses] unexpected"
exit [expr {[llength $misses] > 0}]
