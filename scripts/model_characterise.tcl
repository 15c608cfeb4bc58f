#!/usr/bin/env tclsh
# Block characterisation for the macro model

source [file join [file dirname [file normalize [info script]]] model_params.tcl]

proc fail {message} {
    puts stderr "model_characterise: $message"
    exit 1
}

# Read the corner
set root    [file dirname [file dirname [file normalize [info script]]]]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set dir     [require_env SIGNOFF_DIR]
set corner  [require_env SIGNOFF_CORNER]
set vdd     [require_env SIGNOFF_VDD]
set temp    [require_env SIGNOFF_TEMP]
foreach path [list $header $netlist [file join $root spice hb_array.spice]] {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
}
if {![is_number $vdd] || $vdd < 0.5 || $vdd > 2.0} {
    fail "SIGNOFF_VDD '$vdd' is no supply voltage"
}
set vref_deep  0.40
set vref_light 0.20
set vvss_top   0.80
set bl_step    [format %.4g [expr {$vdd / 22.0}]]
cd $dir

set common ".include $header\n.include $netlist\n.include [file join $root spice hb_array.spice]\n"

# Write the array deck
# Every bitline of the array and its columns is tied to one forced node, so one
# nested sweep gives the array's supply, VVSS and bitline currents over the
# plane of VVSS and bitline voltage. Both halves of a checkerboard column load
# their bitlines alike, so BL and BLB sit at one voltage while they float.
set wordlines [lrepeat 16 0]
set bitlines  [lrepeat 32 arr_bl]
set deck "* Hushbank array leakage against VVSS and bitline voltage\n$common\n"
append deck "varr_vdd arr_vdd 0 $vdd\nvarr_vvss arr_vvss 0 $vref_deep\nvarr_bl arr_bl 0 $vdd\nvarr_pre arr_pre 0 $vdd\n"
append deck "xarr $wordlines $bitlines arr_vdd arr_vvss 0 hb_array\n"
for {set column 0} {$column < 16} {incr column} {
    append deck "xcol$column arr_bl arr_bl arr_pre 0 0 0 arr_vdd arr_vvss 0 hb_column\n"
}
append deck "\n* stored checkerboard\n"
append deck [checkerboard_lines .nodeset xarr $vdd]

# Footer off with its clamp, and footer on
append deck "\nxfoot foot_vvss foot_sleep foot_vdd 0 hb_footer\nvfoot_vvss foot_vvss 0 $vref_deep\nvfoot_sleep foot_sleep 0 $vdd\nvfoot_vdd foot_vdd 0 $vdd\n"
append deck "xfon fon_vvss 0 fon_vdd 0 hb_footer\nvfon_vvss fon_vvss 0 0.01\nvfon_vdd fon_vdd 0 $vdd\n"

append deck "\n.control\n"
append deck "dc varr_bl 0 [past $vdd $bl_step] $bl_step varr_vvss 0 [past $vvss_top 0.02] 0.02\n"
append deck "wrdata array_dc.txt v(arr_bl) v(arr_vvss) i(varr_vdd) i(varr_vvss) i(varr_bl)\n"
append deck "dc vfoot_vvss 0 [past $vvss_top 0.01] 0.01\n"
append deck "wrdata footer_dc.txt i(vfoot_vvss) i(vfoot_vdd)\n"
append deck "op\nprint i(vfon_vvss)\n"

# Capacitance at VVSS and on the bitlines, from the admittance at 100 kHz
append deck "alter varr_bl dc = $vdd\nalter @varr_vvss\[acmag\] = 1\nalter @vfoot_vvss\[acmag\] = 1\n"
append deck "ac lin 1 100k 100k\nlet c_vvss_array = imag(i(varr_vvss))/(2*pi*100e3)\nlet c_vvss_footer = imag(i(vfoot_vvss))/(2*pi*100e3)\nprint c_vvss_array c_vvss_footer\n"
append deck "alter @varr_vvss\[acmag\] = 0\nalter @varr_bl\[acmag\] = 1\n"
append deck "ac lin 1 100k 100k\nlet c_bitlines = imag(i(varr_bl))/(2*pi*100e3)\nprint c_bitlines\n"
append deck ".endc\n.end\n"
write_text array.sp $deck

# Write the regulator deck, one copy per mode on one forced VVSS
set deck "* Hushbank regulator current against VVSS, deep and light\n$common\n"
append deck "vreg reg 0 $vref_deep\nvrefl refl 0 $vref_light\nvrefd refd 0 $vref_deep\nvhigh high 0 $vdd\n"
foreach mode {deep light} deep [list high 0] deep_n [list 0 high] {
    append deck "vamm_$mode reg reg_$mode 0\nvddr_$mode vddr_$mode 0 $vdd\niibias_$mode ibias_$mode 0 1n\nribias_$mode ibias_$mode 0 100g\n"
    append deck "xreg_$mode reg_$mode reg_$mode refl refd $deep $deep_n ibias_$mode vddr_$mode 0 hb_regulator\n"
}
append deck "\n.control\ndc vreg 0 [past $vvss_top 0.002] 0.002\n"
append deck "wrdata regulator_dc.txt i(vamm_deep) i(vddr_deep) i(vamm_light) i(vddr_light)\n.endc\n.end\n"
write_text regulator.sp $deck

# Write the hold deck
# Each headroom has two cells: one with Q forced (QB read) and one with QB
# forced (Q read), bitlines at VDD and the wordline low.
set headrooms {0.92 0.60 0.40 0.30 0.22 0.16 0.12 0.09 0.06}
set deck "* Hushbank hold margin against headroom\n$common\nvhold_vdd hold_vdd 0 $vdd\n"
set index 0
foreach headroom $headrooms {
    set level [format %.4f [expr {$vdd - $headroom}]]
    append deck "vhold_vvss$index hold_vvss$index 0 $level\n"
    append deck "xhold_a$index hold_vdd hold_vdd 0 hold_qa$index hold_qba$index hold_vdd hold_vvss$index 0 hb_bitcell\nvforce_a$index hold_qa$index 0 $level\n"
    append deck "xhold_b$index hold_vdd hold_vdd 0 hold_qb$index hold_qbb$index hold_vdd hold_vvss$index 0 hb_bitcell\nvforce_b$index hold_qbb$index 0 $level\n"
    incr index
}
append deck "\n.control\n"
set index 0
foreach headroom $headrooms {
    set level [format %.4f [expr {$vdd - $headroom}]]
    set step [format %.4g [expr {$headroom / 60.0}]]
    append deck "dc vforce_a$index $level $vdd $step\nwrdata hold${index}_a.txt v(hold_qba$index)\n"
    append deck "dc vforce_b$index $level $vdd $step\nwrdata hold${index}_b.txt v(hold_qb$index)\n"
    incr index
}
append deck ".endc\n.end\n"
write_text hold.sp $deck

# Simulate
set array_log [run_deck $dir array.sp]
run_deck $dir regulator.sp
run_deck $dir hold.sp

# Read the array plane
set rows [read_columns array_dc.txt 10]
set plane [plane_from_rows $rows 1 3 {5 7 9}]
set grid_bl   [dict get $plane x]
set grid_vvss [dict get $plane y]
set array_vdd  [lmap value [dict get $plane column 5] {expr {-$value}}]
set array_vvss [dict get $plane column 7]
set array_bl   [dict get $plane column 9]

# Read the footer, regulator and hold records
set footer_rows [read_columns footer_dc.txt 4]
set footer_v    [lmap row $footer_rows {lindex $row 0}]
set footer_sink [lmap row $footer_rows {expr {-[lindex $row 1]}}]
set footer_vdd  [lmap row $footer_rows {expr {-[lindex $row 3]}}]
set regulator_rows [read_columns regulator_dc.txt 8]
set regulator_v [lmap row $regulator_rows {lindex $row 0}]
foreach mode {deep light} sink_column {1 5} supply_column {3 7} {
    set regulator_sink($mode) [lmap row $regulator_rows {lindex $row $sink_column}]
    set regulator_bias($mode) [lmap row $regulator_rows {expr {-[lindex $row $supply_column]}}]
}
set footer_on_current [printed_value $array_log i(vfon_vvss)]
set c_vvss_array  [printed_value $array_log c_vvss_array]
set c_vvss_footer [printed_value $array_log c_vvss_footer]
set c_bitlines    [printed_value $array_log c_bitlines]
set margins {}
set index 0
foreach headroom $headrooms {
    # Count a cell whose transfer curves share no span as one that holds nothing,
    # and stop there. With the thick-oxide pull-up the inverters lose their gain
    # somewhere between 0.06 and 0.12 V of headroom, depending on the corner.
    if {[catch {exec [info nameofexecutable] [file join $root scripts butterfly.tcl] hold${index}_a.txt hold${index}_b.txt margin_mv} output]} {
        if {[llength $margins] > 0 && [string match "*share no span along the diagonal*" $output]} {
            lappend margins [list $headroom 0.0]
            break
        }
        fail "butterfly gave no margin for headroom $headroom: $output"
    }
    if {![regexp -line {^margin_mv = (\S+)$} $output -> margin] || ![is_number $margin]} {
        fail "butterfly gave no margin for headroom $headroom: $output"
    }
    lappend margins [list $headroom [expr {$margin / 1000.0}]]
    incr index
}
set retention_headroom [retention_headroom $margins]

# Find each mode's level and the regulator's admittance there
foreach mode {deep light} {
    set mode_level($mode) [regulator_level $grid_bl $grid_vvss $array_vvss $array_bl $footer_v $footer_sink $regulator_v $regulator_sink($mode)]
}
set deck "* Hushbank regulator admittance at its level\n$common\n"
append deck "vrefl refl 0 $vref_light\nvrefd refd 0 $vref_deep\nvhigh high 0 $vdd\n"
foreach mode {deep light} deep [list high 0] deep_n [list 0 high] {
    append deck "vreg_$mode reg_$mode 0 [format %.6f $mode_level($mode)] ac 1\nvddr_$mode vddr_$mode 0 $vdd\niibias_$mode ibias_$mode 0 1n\nribias_$mode ibias_$mode 0 100g\n"
    append deck "xreg_$mode reg_$mode reg_$mode refl refd $deep $deep_n ibias_$mode vddr_$mode 0 hb_regulator\n"
}
append deck "\n.control\nac dec 20 0.1 1e6\nlet g_deep = -real(i(vreg_deep))\nlet g_light = -real(i(vreg_light))\nwrdata regulator_ac.txt g_deep g_light\n"
append deck "ac lin 1 100k 100k\nlet c_regulator_deep = imag(i(vreg_deep))/(2*pi*100e3)\nlet c_regulator_light = imag(i(vreg_light))/(2*pi*100e3)\nprint c_regulator_deep c_regulator_light\n.endc\n.end\n"
write_text regulator_ac.sp $deck
set ac_log [run_deck $dir regulator_ac.sp]
set ac_rows [read_columns regulator_ac.txt 4]
foreach mode {deep light} column {1 3} {
    lassign [regulator_pole [lmap row $ac_rows {lindex $row 0}] [lmap row $ac_rows {lindex $row $column}]] pole($mode) g_static($mode) g_fast($mode)
    set c_regulator($mode) [printed_value $ac_log c_regulator_$mode]
}

# Write the parameter file
set out {}
lappend out "# Hushbank model parameters, corner $corner, $vdd V, $temp C"
lappend out "# Written by scripts/model_characterise.tcl from ngspice runs of the blocks at this corner."
lappend out "scalar vdd_char $vdd"
lappend out "scalar temp_char $temp"
lappend out "scalar vref_deep_char $vref_deep"
lappend out "scalar vref_light_char $vref_light"
lappend out "scalar c_vvss [expr {abs($c_vvss_array) + abs($c_vvss_footer) + 20e-15}]"
lappend out "scalar c_bitlines [expr {abs($c_bitlines)}]"
lappend out "scalar footer_ron [expr {0.01 / abs($footer_on_current)}]"
lappend out "scalar retention_headroom $retention_headroom"
foreach mode {deep light} {
    lappend out "scalar level_$mode $mode_level($mode)"
    lappend out "scalar tau_$mode [expr {1.0 / (2.0 * 3.14159265358979 * $pole($mode))}]"
    lappend out "scalar c_regulator_$mode [expr {abs($c_regulator($mode))}]"
    lappend out "scalar g_fast_$mode $g_fast($mode)"
    lappend out "scalar g_static_$mode $g_static($mode)"
}
lappend out [grid2_line array_vdd $grid_bl $grid_vvss $array_vdd]
lappend out [grid2_line array_vvss $grid_bl $grid_vvss $array_vvss]
lappend out [grid2_line array_bl $grid_bl $grid_vvss $array_bl]
lappend out [grid1_line footer_sink $footer_v $footer_sink]
lappend out [grid1_line footer_vdd $footer_v $footer_vdd]
foreach mode {deep light} {
    lappend out [grid1_line regulator_sink_$mode $regulator_v $regulator_sink($mode)]
    lappend out [grid1_line regulator_bias_$mode $regulator_v $regulator_bias($mode)]
}
lappend out "end"
write_text params.txt "[join $out \n]\n"
puts "model_characterise: wrote [file join $dir params.txt]"
puts "level_deep_mv = [format %.2f [expr {1000 * $mode_level(deep)}]]"
puts "level_light_mv = [format %.2f [expr {1000 * $mode_level(light)}]]"
puts "retention_headroom_mv = [format %.1f [expr {1000 * $retention_headroom}]]"
