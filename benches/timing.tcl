#!/usr/bin/env tclsh
# Delay, skew and sensitivity of the cml_buf delay chains

# chains and output legs that the bench writes
set chains {nominal vcc_high vcc_low vbn_high vbn_low}
set legs {y_nominal y_n_nominal}
set usage "usage: timing.tcl ?-file PATH? ?-from SECONDS?"

# Take each leg's settled levels this long before the input crossing and after the output crossing.
# The legs still drift by a few mV in the nanosecond before the bench's first edge, so levels taken further out shift the midpoints.
set before 50e-12
set after 100e-12

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "timing: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# Format a time in ns
proc ns {time} {
    return [format %.6f [expr {$time * 1e9}]]
}

# Return the index of the last time point at or before a time
proc index_at {time} {
    return [lsearch -sorted -real -bisect $::times $time]
}

# Return a vector's value at a time, by linear interpolation
proc value_at {name time} {
    global times columns
    set i [index_at $time]
    if {$i < 0 || $time > [lindex $times end]} {
        error "[ns $time] ns lies outside the run"
    }
    set values [dict get $columns $name]
    if {$i == [llength $times] - 1 || [lindex $times $i+1] == [lindex $times $i]} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    return [expr {$v0 + ($time - $t0) * ([lindex $values $i+1] - $v0) / ([lindex $times $i+1] - $t0)}]
}

# Return each crossing of a level between two indices, as its time and direction
proc crossings {name level first last} {
    global times columns
    set values [dict get $columns $name]
    set found {}
    set previous [lindex $values $first]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        if {($previous > $level) != ($value > $level)} {
            set t0 [lindex $times $i-1]
            set time [expr {$t0 + ($level - $previous) * ([lindex $times $i] - $t0) / ($value - $previous)}]
            lappend found [list $time [expr {$value > $level ? "rising" : "falling"}]]
        }
        set previous $value
    }
    return $found
}

# Return the one crossing of a level in a window, or fail on none or several
proc one_crossing {name level window what} {
    lassign $window start end
    set found [crossings $name $level [index_at $start] [index_at $end]]
    set where "[format %.4f $level] V between [ns $start] ns and [ns $end] ns"
    if {[llength $found] == 0} {
        error "$what never crosses $where"
    }
    if {[llength $found] > 1} {
        error "$what crosses $where [llength $found] times"
    }
    return [lindex $found 0]
}

# Return the rising and the falling output edge of a chain
# Each edge is a dict of its input and output crossings, its window and its delay in ps.
proc edges {chain} {
    global times first from
    set inputs [crossings in_$chain 0.0 $first [expr {[llength $times] - 1}]]
    if {[llength $inputs] != 2} {
        set count [expr {[llength $inputs] == 1 ? "once" : "[llength $inputs] times"}]
        error "the input of chain $chain crosses $count after [ns $from] ns, where two edges are expected"
    }
    set middle [expr {([lindex $inputs 0 0] + [lindex $inputs 1 0]) / 2}]
    set windows [list [list [lindex $times $first] $middle] [list $middle [lindex $times end]]]
    set found {}
    foreach input $inputs window $windows {
        set input [lindex $input 0]
        lassign [one_crossing out_$chain 0.0 $window "the output of chain $chain"] output direction
        dict set found $direction [dict create input $input output $output window $window \
            delay [expr {1e12 * ($output - $input)}]]
    }
    if {[dict size $found] != 2} {
        error "the output of chain $chain crosses the same way on both edges"
    }
    return [list [dict get $found rising] [dict get $found falling]]
}

# Return the delay of a chain's slower edge
proc slower {chain} {
    lassign [edges $chain] rising falling
    return [expr {max([dict get $rising delay], [dict get $falling delay])}]
}

# Return the time at which a leg crosses its own midpoint on an edge
proc leg_crossing {leg edge} {
    global before after
    set early [expr {[dict get $edge input] - $before}]
    set late [expr {[dict get $edge output] + $after}]
    lassign [dict get $edge window] start end
    if {$early < $start || $late > $end} {
        error "$leg has no settled level within the edge from [ns $start] ns to [ns $end] ns"
    }
    set level [expr {([value_at $leg $early] + [value_at $leg $late]) / 2}]
    return [lindex [one_crossing $leg $level [dict get $edge window] $leg] 0]
}

# Run one part, and on a failure report it and go on to the next
proc part {name script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "timing: $name: $message"
        set ::failed 1
    }
}

# Read the arguments
set path ""
set from 0.0
if {[llength $argv] % 2 != 0} {
    fail $usage
}
foreach {option value} $argv {
    switch -- $option {
        -file {set path $value}
        -from {
            if {![finite $value]} {
                fail $usage
            }
            set from $value
        }
        default {fail $usage}
    }
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no -file given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) timing.dat]
}

# Read the vectors and check their names
set vectors [read_vectors $path]
set names [dict get $vectors names]
set times [dict get $vectors times]
set columns [dict get $vectors columns]
set rows [llength $times]
set wanted $legs
foreach chain $chains {
    lappend wanted in_$chain out_$chain
}
foreach name $names {
    if {$name ni $wanted} {
        fail "$path: vector '$name' is not one of [join $wanted {, }]"
    }
}
foreach name $wanted {
    if {$name ni $names} {
        fail "$path: vector '$name' is missing"
    }
}
set first [expr {max(0, [index_at $from])}]
if {[llength $times] - $first < 3} {
    fail "$path: too few time points after [ns $from] ns ($rows in all)"
}
puts "[file tail $path]: $rows time points, edges after [ns $from] ns"
set failed 0

# Print the delay of each nominal edge
part delay {
    lassign [edges nominal] rising falling
    foreach edge [list $rising $falling] direction {rising falling} {
        puts "nominal $direction edge: input at [ns [dict get $edge input]] ns, output at [ns [dict get $edge output]] ns"
    }
    puts [format "delay_ps = %.4f" [dict get $rising delay]]
    puts [format "delay_ps = %.4f" [dict get $falling delay]]
}

# Print the skew of each nominal edge
part skew {
    set skews {}
    foreach edge [edges nominal] direction {rising falling} {
        set y [leg_crossing y_nominal $edge]
        set y_n [leg_crossing y_n_nominal $edge]
        puts "nominal $direction edge: Y at [ns $y] ns, Y_N at [ns $y_n] ns"
        lappend skews [expr {1e12 * abs($y - $y_n)}]
    }
    foreach skew $skews {
        puts [format "skew_ps = %.4f" $skew]
    }
}

# Print the rise and fall mismatch of the nominal chain
part rf_mismatch {
    lassign [edges nominal] rising falling
    puts [format "rf_mismatch_ps = %.4f" [expr {abs([dict get $rising delay] - [dict get $falling delay])}]]
}

# Print the larger delay change of each pair of stepped chains
foreach {figure high low} {supply_sensitivity_ps vcc_high vcc_low bias_sensitivity_ps vbn_high vbn_low} {
    part $figure {
        set nominal [slower nominal]
        set up [expr {[slower $high] - $nominal}]
        set down [expr {[slower $low] - $nominal}]
        puts [format "%s: nominal %.4f ps, %+.4f ps at %s, %+.4f ps at %s" $figure $nominal $up $high $down $low]
        puts [format "%s = %.4f" $figure [expr {max(abs($up), abs($down))}]]
    }
}
exit $failed
