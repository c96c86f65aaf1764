# ----------------------------------------------------------------------------
# merge_test.tcl  Known-answer tests of scripts/merge_fingers.tcl
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]

# ---- Cases ----
# name, netlist, then the instances expected, or "error"
set table {
    fingers fingers.spice {
        "X0 A G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.45 as=0.4 pd=3.1 ps=2.8 mult=3 m=3"
        "X4 B G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1200 as=1 pd=2 ps=2 mult=1 m=1"
        "C0 A VSS 1.5f"
    }
    no_width      fingers_no_width.spice error
    no_transistor sine_gap.rec           error
    missing       no_such_netlist.spice  error
}

# ---- Run ----
set misses {}
foreach {name netlist expected} $table {
    set command [list [info nameofexecutable] $script [file join $cases $netlist]]
    set failed [catch {exec {*}$command 2>@1} output]
    if {$expected eq "error"} {
        if {!$failed} {
            lappend misses "$name: no error"
        }
        continue
    }
    if {$failed} {
        lappend misses "$name: $output"
        continue
    }
    set got {}
    foreach line [split $output \n] {
        if {[regexp {^[XC]} $line]} {
            lappend got $line
        }
    }
    if {$got ne [lrange $expected 0 end]} {
        lappend misses "$name: got [join $got { | }]"
    }
}

foreach miss $misses {
    puts "MISS $miss"
}
puts "merge_test: [expr {[llength $table] / 3 - [llength $misses]}] of [expr {[llength $table] / 3}] cases agree"
exit [expr {[llength $misses] > 0}]
