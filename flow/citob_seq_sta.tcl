# ----------------------------------------------------------------------------
# citob_seq_sta.tcl  One-corner timing or leakage of the routed sequencer
# ----------------------------------------------------------------------------
set results $::env(CITOB_RESULTS)
set reports $::env(CITOB_REPORTS)
set corner  $::env(CITOB_CORNER)

proc result {name value} {
    puts "result $name $value"
}

proc captured {command} {
    sta::redirect_string_begin
    uplevel 1 $command
    return [sta::redirect_string_end]
}

# ---- Design ----
read_liberty $::env(CITOB_LIBERTY)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef
set_cmd_units -time ns -capacitance pF -power W

# ---- Timing ----
if {$::env(CITOB_TASK) eq "timing"} {
    read_sdc $::env(CITOB_SDC)
    set_propagated_clock [all_clocks]

    foreach {name path_delay} {setup_slack_ns max hold_slack_ns min} {
        set text [captured "report_worst_slack -$path_delay -digits 4"]
        if {![regexp {worst slack \S+ (-?[0-9.]+)} $text -> slack]} {
            error "no worst $path_delay slack at $corner: $text"
        }
        result $name $slack
    }
    report_checks -path_delay min_max -group_path_count 4 -digits 3 \
        -format full_clock_expanded > $reports/${corner}_paths.rpt
    write_sdc -no_timestamp $reports/${corner}.sdc

    # The counts stay empty until the checks have been reported once.
    report_check_types -max_slew -max_capacitance -max_fanout -violators \
        > $reports/${corner}_electrical.rpt
    result slew_violations        [sta::max_slew_violation_count]
    result capacitance_violations [sta::max_capacitance_violation_count]
    result fanout_violations      [sta::max_fanout_violation_count]

    if {$::env(CITOB_ANTENNA) eq "1"} {
        result antenna_violations \
            [check_antennas -report_file $reports/antennas.rpt]
    }
    exit 0
}

# ---- Power-down state ----
# PD high holds POR_N low and every flop in reset, and the kit clock gate
# holds CLK low. The levels are set as activities, because this build's
# power report ignores case analysis and crashes on a constant clock. The
# virtual clock only gives the activities a period. UNITY may rest at either
# level, so the larger leakage of the two is reported.
create_clock -name idle -period 100
set_power_activity -input_ports [get_ports pd]          -activity 0 -duty 1
set_power_activity -input_ports [get_ports {por_n clk}] -activity 0 -duty 0
set_power_activity -pins \
    [get_pins -of_objects [all_registers] -filter "direction == output"] \
    -activity 0 -duty 0
foreach {tie duty} {HI 1 LO 0} {
    set pins [get_pins -quiet */$tie]
    if {[llength $pins] > 0} {
        set_power_activity -pins $pins -activity 0 -duty $duty
    }
}

set worst_leakage 0.0
foreach unity {0 1} {
    set_power_activity -input_ports [get_ports unity] -activity 0 -duty $unity

    foreach pin [get_pins *] {
        lassign [get_property $pin activity] activity duty
        if {$activity != 0 || ($duty != 0 && $duty != 1)} {
            error "[get_full_name $pin] has no fixed level in power-down"
        }
    }

    set text [captured "report_power -digits 6"]
    set file [open $reports/${corner}_unity${unity}_power.rpt w]
    puts $file $text
    close $file
    if {![regexp -line {^Total\s+\S+\s+\S+\s+([0-9.eE+-]+)\s} $text -> leakage]} {
        error "no total leakage at $corner with UNITY at $unity: $text"
    }
    set worst_leakage [expr {max($worst_leakage, $leakage)}]
}
result leakage_w $worst_leakage
