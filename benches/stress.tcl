#!/usr/bin/env tclsh
# Device stress from a bench's terminal voltages

# vector prefixes and the figure of each group
set groups {
    vce {prefixes {vce_} figure vce_max_v}
    mos {prefixes {vgs_ vds_ vgd_} figure mos_max_v}
}
set usage "usage: stress.tcl ?-file PATH? GROUP ... (groups: [join [dict keys $groups] {, }])"

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# Return the group of a vector name, or fail on a name in none
proc group_of {name} {
    foreach {group spec} $::groups {
        foreach prefix [dict get $spec prefixes] {
            if {[string match $prefix* $name] && [string length $name] > [string length $prefix]} {
                return $group
            }
        }
    }
    fail "vector '$name' belongs to no group"
}

# Read the arguments
set path ""
set wanted {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-file"} {
        incr i
        if {$i >= [llength $argv]} {
            fail $usage
        }
        set path [lindex $argv $i]
    } elseif {[dict exists $groups $word] && $word ni $wanted} {
        lappend wanted $word
    } else {
        fail $usage
    }
}
if {[llength $wanted] == 0} {
    fail $usage
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no -file given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) stress.dat]
}

# Track the largest magnitude of each vector
set vectors [read_vectors $path]
set names [dict get $vectors names]
set times [dict get $vectors times]
set rows [llength $times]
foreach name $names {
    group_of $name
    set peak($name) -1.0
    set when($name) 0.0
    foreach time $times value [dict get $vectors columns $name] {
        if {abs($value) > $peak($name)} {
            set peak($name) [expr {abs($value)}]
            set when($name) $time
        }
    }
}

# Print the largest magnitude of each group asked for
foreach group $wanted {
    set worst ""
    foreach name $names {
        if {[group_of $name] eq $group && ($worst eq "" || $peak($name) > $peak($worst))} {
            set worst $name
        }
    }
    if {$worst eq ""} {
        fail "$path: no vector of group $group"
    }
    set figure [dict get $groups $group figure]
    puts [format "largest %s: %s at %.4f ns of %d time points" $group $worst [expr {$when($worst) * 1e9}] $rows]
    puts [format "%s = %.5f" $figure $peak($worst)]
}
