#!/usr/bin/env tclsh
# Layout of one drawn block in Magic

if {[llength $argv] != 1} {
    puts stderr "usage: layout.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]
set script [file join layout $cell.tcl]
if {![file isfile $script]} {
    puts stderr "layout: no layout script $script"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 1
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file isfile $rcfile]} {
    puts stderr "layout: no Magic start-up file for ihp-sg13g2 under PDK_ROOT"
    exit 1
}

# Draw it from a clean folder
set out [file join build layout]
file mkdir $out
file delete -force [file join $out $cell.gds] [file join $out $cell.mag]
puts "layout: drawing $cell"
if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script >@ stdout 2>@ stderr} message]} {
    puts stderr "layout: magic failed on $script: $message"
    exit 1
}

# Refuse a run that wrote nothing
foreach suffix {gds mag} {
    if {![file isfile [file join $out $cell.$suffix]]} {
        puts stderr "layout: $script wrote no $out/$cell.$suffix"
        exit 1
    }
}
puts "layout: wrote $out/$cell.gds"
