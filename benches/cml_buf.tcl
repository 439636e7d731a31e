#!/usr/bin/env tclsh
# Follow-up runs of the cml_buf bench

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir runs.tcl]
set runs::name cml_buf
set usage "usage: cml_buf.tcl ?-dir FOLDER? ?-config FILE? ?-powerup FILE? ?-chains FILE?"

# figures of each deck
# The run deck itself gives the swing and the stress at every point.
set decks {
    powerup {body cml_buf_powerup.sp figures {vce_max_v mos_max_v}}
    chains {body cml_buf_chains.sp figures {delay_ps skew_ps rf_mismatch_ps supply_sensitivity_ps bias_sensitivity_ps}}
}
set run_figures {swing_mv vce_max_v mos_max_v}

# Read the arguments
set folder ""
set bodies {}
if {[llength $argv] % 2 != 0} {
    runs::fail $usage
}
foreach {option value} $argv {
    switch -- $option {
        -dir { set folder $value }
        -config { set runs::config [file normalize $value] }
        -powerup { dict set bodies powerup [file normalize $value] }
        -chains { dict set bodies chains [file normalize $value] }
        default { runs::fail $usage }
    }
}
if {$folder eq ""} {
    set folder [runs::setting DIR]
}

# Find the decks that the rows at this point read
set wanted [runs::read_here cml_buf]
set known $run_figures
dict for {deck spec} $decks {
    lappend known {*}[dict get $spec figures]
}
foreach figure $wanted {
    if {$figure ni $known} {
        runs::fail "a row reads cml_buf.$figure, which no deck of the bench gives"
    }
}
puts "cml_buf: rows here read [join $wanted {, }]"

# Print the stress of the run deck
if {[catch {exec tclsh [file join $bench_dir stress.tcl] -file [file join $folder stress.dat] vce mos} output]} {
    runs::fail "stress.tcl failed on the run deck: $output"
}
puts $output

# Run each deck that a row here reads, and print its figures
dict for {deck spec} $decks {
    set needed [lmap figure [dict get $spec figures] {expr {$figure in $wanted ? $figure : [continue]}}]
    if {[llength $needed] == 0} {
        puts "cml_buf: no row here reads the $deck deck, so it is not run"
        continue
    }
    set body [expr {[dict exists $bodies $deck] ? [dict get $bodies $deck] : [file join $bench_dir [dict get $spec body]]}]
    runs::simulate $folder $deck $body
    if {$deck eq "powerup"} {
        set command [list tclsh [file join $bench_dir stress.tcl] -file [file join $folder powerup.dat] vce mos]
    } else {
        set command [list tclsh [file join $bench_dir timing.tcl] -file [file join $folder timing.dat] -from 3e-9]
    }
    if {[catch {exec {*}$command} output]} {
        runs::fail "[file tail [lindex $command 1]] failed on the $deck deck: $output"
    }
    puts $output
}
