#!/usr/bin/env tclsh
# Power-up run of the cml_buf bench

set root [file dirname [file dirname [file normalize [info script]]]]
set body_path [file join $root benches cml_buf_powerup.sp]
set stress_script [file join $root benches stress.tcl]
set usage "usage: powerup.tcl ?-dir FOLDER? ?-deck FILE?"

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "powerup: $message"
    exit 1
}

# Return a file's text
proc read_text {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the models, temperature and parameters of a signoff run deck
# They are the lines after its title, up to and including the line that reads its cells.
proc run_header {text} {
    set lines [split $text \n]
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 1} {
        fail "the run deck has no line '.include cells.spice'"
    }
    set header [lrange $lines 1 $end]
    foreach wanted {{^\.temp\s+\S+$} {^\.param\s+vdd=\S+$}} {
        if {[lsearch -regexp $header $wanted] < 0} {
            fail "the run deck's header has no line matching $wanted"
        }
    }
    return $header
}

# Tell whether an ngspice log holds a line that voids its results
proc log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small}
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# Read the arguments
set folder ""
set deck_path ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word in {-dir -deck} && $i + 1 < [llength $argv]} {
        incr i
        if {$word eq "-dir"} {
            set folder [lindex $argv $i]
        } else {
            set deck_path [lindex $argv $i]
        }
    } else {
        fail $usage
    }
}
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no -dir given and SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
}
if {$deck_path ne ""} {
    set body_path $deck_path
}

# Write the power-up deck from the run's header and the bench's body
set header [run_header [read_text [file join $folder run.sp]]]
set body [split [read_text $body_path] \n]
set title [lindex $body 0]
if {![string match "\\**" $title]} {
    fail "$body_path does not begin with a title line"
}
set deck [file join $folder powerup.sp]
set channel [open $deck w]
puts $channel [join [list $title {*}$header {*}[lrange $body 1 end]] \n]
close $channel
puts "powerup: wrote $deck"

# Run ngspice in the run's folder
set log [file join $folder powerup.log]
set failed [catch {exec sh -c {cd "$1" && ngspice -b powerup.sp > powerup.log 2>&1} sh $folder} message]
set found [log_errors [read_text $log]]
if {$failed || [llength $found] > 0} {
    fail "ngspice failed on $deck ($log): [lindex [concat $found [list $message]] 0]"
}

# Print the largest VCE and NMOS voltage of the power-up
set vectors [file join $folder powerup.dat]
if {[catch {exec tclsh $stress_script -file $vectors vce mos} output]} {
    fail "stress.tcl failed on $vectors: $output"
}
puts $output
