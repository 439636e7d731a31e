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

# Tell whether a word is a finite number
proc finite {word} {
    if {![string is double -strict $word] || [catch {expr {double($word)}} value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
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
if {![file readable $path]} {
    fail "no vector file $path"
}

# Read the header written by wrdata with wr_vecnames and wr_singlescale
set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel
set header [lindex $lines 0]
if {[lindex $header 0] ne "time" || [llength $header] < 2} {
    fail "$path: the first line is not a header of time and vectors"
}
set names [lrange $header 1 end]
foreach name $names {
    if {[llength [lsearch -all -exact $names $name]] > 1} {
        fail "$path: vector '$name' appears twice"
    }
    group_of $name
}

# Track the largest magnitude of each vector
foreach name $names {
    set peak($name) -1.0
    set when($name) 0.0
}
set rows 0
foreach line [lrange $lines 1 end] {
    incr rows
    set values [string trim $line]
    if {[llength $values] != [llength $header]} {
        fail "$path: line [expr {$rows + 1}] has [llength $values] values for [llength $header] columns"
    }
    foreach value $values {
        if {![finite $value]} {
            fail "$path: line [expr {$rows + 1}] holds '$value', which is not a finite number"
        }
    }
    set time [lindex $values 0]
    foreach name $names value [lrange $values 1 end] {
        if {abs($value) > $peak($name)} {
            set peak($name) [expr {abs($value)}]
            set when($name) $time
        }
    }
}
if {$rows == 0} {
    fail "$path: no time points"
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
