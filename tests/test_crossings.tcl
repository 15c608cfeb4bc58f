#!/usr/bin/env tclsh
# Crossing log reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set config [file join $cases crossings_config.toml]

proc crossing_read {bench crossing log code} {
    global cases config
    return [run_script crossings.tcl read $config $bench $crossing [file join $cases $log] $code]
}

# Check a printed word, not a number
proc expect_word {name result key expected} {
    lassign $result code output
    if {![regexp -line "^[string map {. \\.} $key] = (.*)\$" $output -> value]} {
        miss $name "no $key printed: [string trim $output]"
    } elseif {$value ne $expected} {
        miss $name "$key = $value, expected $expected"
    } else {
        pass $name
    }
}

# Read the figures and verdicts of runs that were made
set met [crossing_read stability ss_rcbcs crossings_met.log 0]
expect_value crossings_met_pm $met pm_deep_deg 69.818 1e-6
expect_value crossings_met_offset $met offset_deep_mv -3.6793 1e-6
expect_word crossings_met_state $met state ok
expect_word crossings_met_verdict $met verdict.pm_light pass
expect_word crossings_met_netlists $met netlists "Schematic of hb_regulator, hb_column, hb_bitcell"
expect_word crossings_limit_min $met limit.pm_light "at least 45 deg"
expect_word crossings_limit_range $met limit.ugf_deep "1e3 to 1e5 Hz (stretch)"

set missed [crossing_read footer_switch ff_1v08_70c crossings_missed.log 1]
expect_value crossings_missed_ron $missed ron_ohm 71.25 1e-6
expect_word crossings_missed_verdict $missed verdict.footer_ron fail
expect_word crossings_missed_other $missed verdict.footer_off pass
expect_word crossings_limit_max $missed limit.footer_ron "at most 60 ohm"

set sampled [crossing_read hold ss_1v32_70c crossings_sampled.log 0]
expect_value crossings_sampled_margin $sampled margin_mv 404.01 1e-6
expect_word crossings_sampled_state $sampled state ok
expect_word crossings_limit_sampled $sampled limit.hold_margin "at least 60 mV on the mean minus 3 sigma of 30 samples"

# Check that failed runs and bad logs fail
expect_failure crossings_failed [crossing_read stability ss_rcbcs crossings_failed.log 1] "run failed: ngspice: Error: VVSS is not regulated"
expect_failure crossings_garbled [crossing_read stability ss_rcbcs crossings_garbled.log 0] "unread line: note"
expect_failure crossings_empty [crossing_read stability ss_rcbcs crossings_empty.log 0] "no result line"
expect_failure crossings_other_corner [crossing_read stability ss_rcbcs crossings_other_corner.log 0] "no result line for stability at ss_rcbcs"
expect_failure crossings_no_verdict [crossing_read stability ss_rcbcs crossings_no_verdict.log 0] "no verdict printed for row pm_light"
expect_failure crossings_unknown_row [crossing_read stability ss_rcbcs crossings_unknown_row.log 0] "row pm_medium is not in the configuration"
expect_failure crossings_unknown_status [crossing_read stability ss_rcbcs crossings_unknown_status.log 0] "unknown status: waived"
expect_failure crossings_not_number [crossing_read stability ss_rcbcs crossings_not_number.log 0] "not a number"
expect_failure crossings_twice [crossing_read stability ss_rcbcs crossings_twice.log 0] "second result line"
expect_failure crossings_no_netlists [crossing_read stability ss_rcbcs crossings_no_netlists.log 0] "no line naming the netlists"
expect_failure crossings_sampled_judged [crossing_read hold ss_1v32_70c crossings_sampled_judged.log 0] "hold_margin takes samples"
expect_failure crossings_code_met [crossing_read stability ss_rcbcs crossings_met.log 1] "code 1 but no row missed"
expect_failure crossings_code_missed [crossing_read footer_switch ff_1v08_70c crossings_missed.log 0] "code 0 after a miss"
expect_failure crossings_code_error [crossing_read stability ss_rcbcs crossings_met.log 2] "exited with code 2"
expect_failure crossings_missing_log [crossing_read stability ss_rcbcs crossings_no_such.log 0] "no such file"
expect_failure crossings_missing_config [run_script crossings.tcl read [file join $cases crossings_no_such.toml] stability ss_rcbcs [file join $cases crossings_met.log] 0] "no such configuration"
expect_failure crossings_usage [run_script crossings.tcl read $config stability] "usage"

finish
