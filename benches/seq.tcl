# ----------------------------------------------------------------------------
# seq.tcl  Sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------

if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir $env(SIGNOFF_DIR)
} else {
    set run_dir build/seq/run
}
file mkdir $run_dir

proc fail {message} {
    puts stderr "seq: $message"
    exit 1
}

proc read_log {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# ---- Compile and run ----
# Both streams go to the log, so a warning on stderr is not taken for an
# error and only the exit status decides.
proc step {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        if {[file exists $log]} {
            puts stderr [join [lrange [split [read_log $log] \n] end-30 end] \n]
        }
        fail "[lindex $args 0] failed, log in $log"
    }
}

# ---- Figures ----
# Each figure must be printed exactly once by the testbench.
proc figure {text name log} {
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
    if {[llength $values] != 2} {
        fail "no single '$name' line in $log"
    }
    return [lindex $values 1]
}

proc show_failures {text log} {
    set lines [regexp -all -inline -line {^FAIL: .*$} $text]
    foreach line [lrange $lines 0 19] {
        puts $line
    }
    if {[llength $lines] > 20} {
        puts "FAIL: [expr {[llength $lines] - 20}] more lines in $log"
    }
}

# ---- Self-checking bench ----
set bench_vvp $run_dir/citob_seq_tb.vvp
set bench_log $run_dir/citob_seq_tb.log
step $run_dir/citob_seq_tb_compile.log iverilog -g2012 -o $bench_vvp \
    model/citob_model.sv rtl/citob_seq.sv benches/seq/citob_seq_tb.sv
step $bench_log vvp -n $bench_vvp
set bench_text [read_log $bench_log]
show_failures $bench_text $bench_log

if {[regexp -line {^FAIL: time limit} $bench_text]} {
    fail "the bench reached its time limit, log in $bench_log"
}
set checks   [figure $bench_text checks $bench_log]
set failures [figure $bench_text failures $bench_log]
if {$checks == 0} {
    fail "the bench made no checks, log in $bench_log"
}

# ---- Reset test ----
set reset_vvp $run_dir/citob_seq_reset_tb.vvp
set reset_log $run_dir/citob_seq_reset_tb.log
step $run_dir/citob_seq_reset_tb_compile.log iverilog -g2012 -o $reset_vvp \
    rtl/citob_seq.sv benches/seq/citob_seq_reset_tb.sv
step $reset_log vvp -n $reset_vvp
set reset_text [read_log $reset_log]
show_failures $reset_text $reset_log

set samples         [figure $reset_text samples $reset_log]
set unknown_outputs [figure $reset_text unknown_outputs $reset_log]
set high_outputs    [figure $reset_text high_outputs $reset_log]
if {$samples == 0} {
    fail "the reset test took no samples, log in $reset_log"
}

puts "checks = $checks"
puts "failures = $failures"
puts "samples = $samples"
puts "unknown_outputs = $unknown_outputs"
puts "high_outputs = $high_outputs"
