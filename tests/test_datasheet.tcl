#!/usr/bin/env tclsh
# Datasheet reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set config [file join $cases datasheet_config.toml]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc rows {table values} {
    global config
    return [run_script datasheet.tcl rows $config [case $table] [case $values]]
}

# Check a printed word, not a number
proc expect_word {name result key expected} {
    lassign $result code output
    if {$code != 0} {
        miss $name "exit code $code: [string trim $output]"
    } elseif {![regexp -line "^[string map {. \\.} $key] = (.*)\$" $output -> value]} {
        miss $name "no $key printed: [string trim $output]"
    } elseif {$value ne $expected} {
        miss $name "$key = $value, expected $expected"
    } else {
        pass $name
    }
}

# Check that a row printed no figure
proc expect_absent {name result key} {
    lassign $result code output
    if {$code != 0} {
        miss $name "exit code $code: [string trim $output]"
    } elseif {[regexp -line "^[string map {. \\.} $key] = " $output]} {
        miss $name "$key was printed for a row with no figures"
    } else {
        pass $name
    }
}

# Pick the worst figure of each row and corner, in both orders of the figures
foreach {label values} {forward datasheet_values.csv reversed datasheet_values_reversed.csv} {
    set result [rows datasheet_table.md $values]
    expect_value datasheet_${label}_max_worst $result row.settle.worst 63.5 1e-9
    expect_value datasheet_${label}_max_margin $result row.settle.margin 136.5 1e-9
    expect_word datasheet_${label}_max_place $result row.settle.place ss
    expect_value datasheet_${label}_max_corner $result row.settle.tt 62.0 1e-9
    expect_value datasheet_${label}_min_worst $result row.hold.worst 110 1e-9
    expect_value datasheet_${label}_min_margin $result row.hold.margin 50 1e-9
    expect_value datasheet_${label}_min_corner $result row.hold.tt 250 1e-9
    expect_value datasheet_${label}_min_corner_margin $result row.hold.tt.margin 190 1e-9
    expect_word datasheet_${label}_min_place $result row.hold.place "ss temp=70, 3sigma of 30 samples"
    expect_value datasheet_${label}_range_worst $result row.offset.worst -12 1e-9
    expect_value datasheet_${label}_range_margin $result row.offset.margin 3 1e-9
    expect_value datasheet_${label}_range_high_side $result row.offset.ss 9.5 1e-9
    expect_value datasheet_${label}_range_high_margin $result row.offset.ss.margin 5.5 1e-9
    expect_value datasheet_${label}_range_low_side $result row.offset.tt -7 1e-9
}

set result [rows datasheet_table.md datasheet_values.csv]
expect_value datasheet_stretch_margin $result row.current_stretch.margin -6.5 1e-9
expect_word datasheet_stretch_status $result row.current_stretch.status "missed on the schematic (stretch)"
expect_word datasheet_unmeasured_status $result row.model.status "not measured"
expect_absent datasheet_unmeasured_worst $result row.model.worst
expect_word datasheet_kind_included $result row.hold.kind specification
expect_word datasheet_kind_own $result row.sense_sigma.kind own
expect_value datasheet_own_worst $result row.sense_sigma.worst 15.8 1e-9

# Refuse tables and figures that disagree or cannot be read
expect_failure datasheet_values_garbled [rows datasheet_table.md datasheet_values_garbled.csv] "'9.5x' is not a number"
expect_failure datasheet_values_header [rows datasheet_table.md datasheet_values_header.csv] "has the header"
expect_failure datasheet_values_corner [rows datasheet_table.md datasheet_values_corner.csv] "'xx' names no corner"
expect_failure datasheet_values_extra [rows datasheet_table.md datasheet_values_extra.csv] "figures of row wake, which .* does not list"
expect_failure datasheet_values_unit [rows datasheet_table.md datasheet_values_unit.csv] "gives row current_stretch in 'nA'"
expect_failure datasheet_values_missing [rows datasheet_table.md datasheet_no_such.csv] "no such file: .*datasheet_no_such.csv"
expect_failure datasheet_table_worst [rows datasheet_table_worst.md datasheet_values.csv] "worst of row settle as 36.5, but its figures .* give 63.5"
expect_failure datasheet_table_place [rows datasheet_table_place.md datasheet_values.csv] "places the worst of row hold"
expect_failure datasheet_table_renamed [rows datasheet_table_renamed.md datasheet_values.csv] "row hold reads 'hold margin"
expect_failure datasheet_table_garbled [rows datasheet_table_garbled.md datasheet_values.csv] "has 7 cells, expected 8"
expect_failure datasheet_table_short [rows datasheet_table_short.md datasheet_values.csv] "has 5 rows, the configuration .* has 6"
expect_failure datasheet_table_limit [rows datasheet_table_limit.md datasheet_values.csv] "limit 'above 60'"
expect_failure datasheet_table_missing [rows datasheet_no_such.md datasheet_values.csv] "no such file: .*datasheet_no_such.md"
expect_failure datasheet_config_missing [run_script datasheet.tcl rows [case datasheet_no_such.toml] \
    [case datasheet_table.md] [case datasheet_values.csv]] "no such file: .*datasheet_no_such.toml"

# Rows at corners that only their own configuration has
proc crossings {config values} {
    return [run_script datasheet.tcl rows [case $config] [case datasheet_crossings_table.md] [case $values]]
}
foreach {label values} {forward datasheet_crossings_values.csv reversed datasheet_crossings_values_reversed.csv} {
    set result [crossings datasheet_crossings.toml $values]
    expect_word datasheet_crossings_${label}_corners $result row.pm_banks.corners "tt ff"
    expect_value datasheet_crossings_${label}_worst $result row.pm_banks.worst 46.2 1e-9
    expect_word datasheet_crossings_${label}_place $result row.pm_banks.place ff
    expect_value datasheet_crossings_${label}_other $result row.pm_banks.tt.margin 7.4 1e-9
}
set result [crossings datasheet_crossings.toml datasheet_crossings_values.csv]
expect_word datasheet_crossings_single $result row.pm_passives.corners sf_bcs
expect_value datasheet_crossings_passives $result row.pm_passives.sf_bcs 47.1 1e-9
expect_word datasheet_crossings_comment $result row.bias_cold.corners tt_0c
expect_value datasheet_crossings_cold $result row.bias_cold.tt_0c 13.6 1e-9
expect_value datasheet_crossings_cold_margin $result row.bias_cold.tt_0c.margin 6.4 1e-9
expect_word datasheet_rows_every_corner [rows datasheet_table.md datasheet_values.csv] row.settle.corners "tt ss ff"
expect_failure datasheet_crossings_undeclared [crossings datasheet_crossings.toml datasheet_crossings_values_undeclared.csv] \
    "gives row bias_cold at tt, which the configuration does not run it at"
expect_failure datasheet_crossings_multiline [crossings datasheet_crossings_multiline.toml datasheet_crossings_values.csv] \
    "corners '\\\[' is not a list of names on one line"
expect_failure datasheet_crossings_unknown [crossings datasheet_crossings_unknown.toml datasheet_crossings_values.csv] \
    "names corner 'sf_wcs', which is not one of tt, ff, sf_bcs, tt_0c"

# Describe each corner from its own configuration
set described [run_script datasheet.tcl corners [case datasheet_crossings.toml]]
expect_word datasheet_corner_cold $described tt_0c "tt_0c, 1.20 V, 0 C"
expect_word datasheet_corner_fast $described ff "ff, 1.32 V, 70 C"
expect_word datasheet_corner_passives $described sf_bcs.line "| sf_bcs | slow NMOS, fast PMOS | 1.08 V | 0 C | bcs (worst case for leakage) |"
expect_word datasheet_corner_typical $described tt.line "| tt | typical | 1.20 V | 27 C | typical |"
expect_absent datasheet_corner_own [run_script datasheet.tcl corners $config] tt_0c
expect_failure datasheet_corner_no_temp [run_script datasheet.tcl corners [case datasheet_crossings_no_temp.toml]] \
    "corner tt_0c in .*datasheet_crossings_no_temp.toml has no temp"

# Array current per bit over 256 bits
set leakage [run_script datasheet.tcl leakage [case datasheet_leakage.log]]
expect_value datasheet_leakage_unassisted $leakage unassisted_pa_per_bit 758.074 0.01
expect_value datasheet_leakage_deep $leakage deep_pa_per_bit 162.123 0.01
expect_value datasheet_leakage_light $leakage light_pa_per_bit 248.345 0.01
expect_value datasheet_leakage_deep_total $leakage deep_total_pa_per_bit 221.004 0.01

# Every supply in every state, and the array with the regulator
foreach {name expected} {
    i_vdd_unassisted_na 194.067 i_vdd_deep_na 41.5036 i_vdd_light_na 63.5762
    i_vddr_unassisted_na 16.3112 i_vddr_deep_na 15.0734 i_vddr_light_na 15.1847
    i_vddd_unassisted_na 891.254 i_vddd_deep_na 930.299 i_vddd_light_na 927.731
    i_vdd_vddr_unassisted_na 210.378 i_vdd_vddr_deep_na 56.577 i_vdd_vddr_light_na 78.7609
} {
    expect_value datasheet_leakage_$name $leakage $name $expected 1e-3
}
expect_failure datasheet_leakage_missing [run_script datasheet.tcl leakage [case datasheet_leakage_missing.log]] "prints no i_vdd_light_na"
expect_failure datasheet_leakage_no_vddr [run_script datasheet.tcl leakage [case datasheet_leakage_no_vddr.log]] "prints no i_vddr_unassisted_na"
expect_failure datasheet_leakage_garbled [run_script datasheet.tcl leakage [case datasheet_leakage_garbled.log]] "'4.15o36e\\+01' is not a number"
expect_failure datasheet_leakage_vddd_garbled [run_script datasheet.tcl leakage [case datasheet_leakage_vddd_garbled.log]] \
    "i_vddd_deep_na '9.30299e\\+0.2' is not a number"
expect_failure datasheet_leakage_negative [run_script datasheet.tcl leakage [case datasheet_leakage_negative.log]] \
    "i_vddd_unassisted_na is -8.91254e\\+02, a supply current must be positive"
expect_failure datasheet_leakage_no_file [run_script datasheet.tcl leakage [case datasheet_no_such.log]] "no such file"

# Retention window, with time zero at RET rising
set times [run_script datasheet.tcl times [case datasheet_post.cmd] [case datasheet_deck.sp]]
expect_value datasheet_times_start $times start_s 3.23e-7 1e-12
expect_value datasheet_times_stop $times stop_s 2.10323e-4 1e-12
set times [run_script datasheet.tcl times [case datasheet_post_single.cmd] [case datasheet_deck.sp]]
expect_value datasheet_times_start_single $times start_s 3.23e-7 1e-12
expect_failure datasheet_times_no_start [run_script datasheet.tcl times [case datasheet_post_no_start.cmd] \
    [case datasheet_deck.sp]] "does not give the start of settle0.txt"
expect_failure datasheet_times_no_window [run_script datasheet.tcl times [case datasheet_post.cmd] \
    [case datasheet_deck_no_window.sp]] "does not give the end of the window"

set window [run_script datasheet.tcl settle [case datasheet_settle.txt] 2e-6 10e-6]
expect_value datasheet_settle_samples $window samples 3 0
expect_value datasheet_settle_first $window first_us 0 1e-9
expect_value datasheet_settle_last $window last_us 8 1e-9
expect_value datasheet_settle_end $window end_mv 395 1e-6
expect_value datasheet_settle_level $window level_mv 400 1e-6
expect_failure datasheet_settle_columns [run_script datasheet.tcl settle [case datasheet_settle_columns.txt] 2e-6 10e-6] "3 columns, expected 4"
expect_failure datasheet_settle_backwards [run_script datasheet.tcl settle [case datasheet_settle_backwards.txt] 2e-6 10e-6] "does not increase"
expect_failure datasheet_settle_outside [run_script datasheet.tcl settle [case datasheet_settle.txt] 2e-6 20e-6] "not the window"
expect_failure datasheet_settle_missing [run_script datasheet.tcl settle [case datasheet_no_such.txt] 2e-6 10e-6] "no such file"

# Loop gain record
set loop [run_script datasheet.tcl loop [case datasheet_loop.txt]]
expect_value datasheet_loop_points $loop frequencies 12 0
expect_value datasheet_loop_gain $loop low_db 60.0 0.01
expect_failure datasheet_loop_short [run_script datasheet.tcl loop [case datasheet_loop_short.txt]] "5 frequencies, too few"
expect_failure datasheet_loop_order [run_script datasheet.tcl loop [case datasheet_loop_order.txt]] "does not increase"

# Model sweeps
proc sweeps {temperature long summary} {
    global config
    return [run_script datasheet.tcl sweeps $config [case $temperature] [case $long] [case $summary]]
}
set sweep [sweeps datasheet_temperature.csv datasheet_long.csv datasheet_long_summary.csv]
expect_value datasheet_sweep_deep $sweep ff.70.deep_pct 20 1e-9
expect_value datasheet_sweep_light $sweep ff.70.light_pct 30 1e-9
expect_value datasheet_sweep_cold $sweep tt.0.light_pct 32 1e-9
expect_value datasheet_long_duration $sweep long.ff.duration_s 1 1e-9
expect_value datasheet_long_low $sweep long.ff.vvss_low_mv 397.9 1e-9
expect_failure datasheet_sweep_mode [sweeps datasheet_temperature_mode.csv datasheet_long.csv datasheet_long_summary.csv] "no light-mode row for ff at 70"
expect_failure datasheet_sweep_unassisted [sweeps datasheet_temperature_unassisted.csv datasheet_long.csv datasheet_long_summary.csv] "two unassisted currents"
expect_failure datasheet_sweep_header [sweeps datasheet_temperature_header.csv datasheet_long.csv datasheet_long_summary.csv] "has the header"
expect_failure datasheet_sweep_garbled [sweeps datasheet_temperature_garbled.csv datasheet_long.csv datasheet_long_summary.csv] "mode 'medium'"
expect_failure datasheet_sweep_missing [sweeps datasheet_no_such.csv datasheet_long.csv datasheet_long_summary.csv] "no such file"
expect_failure datasheet_long_order [sweeps datasheet_temperature.csv datasheet_long_order.csv datasheet_long_summary.csv] "time does not increase"
expect_failure datasheet_long_summary [sweeps datasheet_temperature.csv datasheet_long.csv datasheet_long_summary_missing.csv] "no row for ff"

# Sign-off report
set report [run_script datasheet.tcl report [case datasheet_report.json]]
expect_word datasheet_report_verdict $report verdict PASS
expect_word datasheet_report_check $report check.lvs fail
expect_value datasheet_report_area $report figure.hb_footer.area_um2 369.9881 1e-9
expect_failure datasheet_report_no_verdict [run_script datasheet.tcl report [case datasheet_report_no_verdict.json]] "gives no verdict"

# Refuse a wrong command line
expect_failure datasheet_usage [run_script datasheet.tcl rows $config] "usage"
expect_failure datasheet_usage_corners [run_script datasheet.tcl corners] "usage: datasheet.tcl"
expect_failure datasheet_usage_leakage [run_script datasheet.tcl leakage [case datasheet_leakage.log] extra] "usage: datasheet.tcl"
expect_failure datasheet_usage_command [run_script datasheet.tcl sheet] "usage: datasheet.tcl"
expect_failure datasheet_usage_option [run_script datasheet.tcl --pages 2] "usage: datasheet.tcl"

finish
