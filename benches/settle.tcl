# ----------------------------------------------------------------------------
# settle.tcl  Settling times of the settle.sp records
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

# ---- Records ----
# IN steps at 1 us in settle.sp. Each record is measured to 0.1% of its step.
set start    1e-6
set fraction 1e-3
set folder   [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

set status 0
foreach {record name} {settle_20p.txt settle_20p_ns settle_50p.txt settle_50p_ns} {
    if {[catch {measure::settle [file join $folder $record] $start $fraction} result]} {
        puts "Error: $result"
        set status 1
    } else {
        puts [format "%s = %.2f" $name [expr {1e9 * $result}]]
    }
}
exit $status
