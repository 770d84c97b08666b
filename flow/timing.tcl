# ----------------------------------------------------------------------------
# timing.tcl                     one corner's timing of the routed search
# ----------------------------------------------------------------------------

foreach name {FINAL_ODB CORNER_LIB RC_RULES SEARCH_SDC REPORT SPEF APPLIED_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}
set report $::env(REPORT)

# ---------------------------------------------------------------- design
read_db      $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(SEARCH_SDC)
set_cmd_units -time ns -capacitance pF
set_propagated_clock [all_clocks]
write_sdc -no_timestamp $::env(APPLIED_SDC)

# ---------------------------------------------------------------- parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
read_spef  $::env(SPEF)

# ---------------------------------------------------------------- slacks
proc worst {kind paths} {
    if {[llength $paths] == 0} {
        error "timing: no $kind path was found"
    }
    set slack inf
    foreach path $paths {
        set slack [expr {min($slack, [get_property $path slack])}]
    }
    return $slack
}

set figures [dict create]
dict set figures setup      [worst setup    [find_timing_paths -path_delay max -group_path_count 1000]]
dict set figures hold       [worst hold     [find_timing_paths -path_delay min -group_path_count 1000]]
dict set figures recovery   [worst recovery [find_timing_paths -path_delay max -path_group asynchronous -group_path_count 1000]]
dict set figures removal    [worst removal  [find_timing_paths -path_delay min -path_group asynchronous -group_path_count 1000]]
dict set figures gate_setup [worst "inject gate setup" [find_timing_paths -path_delay max -through $gate_enable]]
dict set figures gate_hold  [worst "inject gate hold"  [find_timing_paths -path_delay min -through $gate_enable]]
dict set figures antenna_nets [check_antennas]

dict for {name value} $figures {
    puts "MEASURE $name $value"
}

# ---------------------------------------------------------------- report
proc heading {text} {
    set file [open $::report a]
    puts $file "\n==== $text\n"
    close $file
}

set format {-format full_clock_expanded -fields {slew cap input_pins} -digits 3}
set file [open $report w]
puts $file "Worst slacks (ns) and antenna nets at this corner\n"
dict for {name value} $figures {
    if {$name eq "antenna_nets"} {
        puts $file [format "  %-14s %9d" $name $value]
    } else {
        puts $file [format "  %-14s %9.3f" $name $value]
    }
}
close $file

heading "inject gate [get_full_name $gate_clock] and [get_full_name $gate_enable], setup and hold"
report_checks -through $gate_enable -path_delay min_max {*}$format >> $report
heading "recovery and removal"
report_checks -path_group asynchronous -path_delay min_max {*}$format >> $report
heading "setup, worst path of each group"
report_checks -path_delay max {*}$format >> $report
heading "hold, worst path of each group"
report_checks -path_delay min {*}$format >> $report
heading "slew, capacitance, fanout and pulse width violators"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators >> $report
heading "constraint check, where only inject is expected"
check_setup -verbose >> $report
