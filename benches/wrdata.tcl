# Vector files written by ngspice's wrdata

# Tell whether a word is a finite number
proc finite {word} {
    if {![string is double -strict $word] || [catch {expr {double($word)}} value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# Read a file written with wr_vecnames and wr_singlescale, and return its names, times and columns
# A header that is not time and vectors, a name twice, a short row, a value that is not a finite
# number, time going back and a file with no time points each stop the script through its fail.
proc read_vectors {path} {
    if {![file readable $path]} {
        fail "no vector file $path"
    }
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
    }
    set times {}
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [string trim $line]
        if {[llength $values] != [llength $header]} {
            fail "$path: line $row has [llength $values] values for [llength $header] columns"
        }
        foreach value $values {
            if {![finite $value]} {
                fail "$path: line $row holds '$value', which is not a finite number"
            }
        }
        set time [lindex $values 0]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            fail "$path: line $row goes back in time"
        }
        lappend times $time
        foreach name $names value [lrange $values 1 end] {
            dict lappend columns $name $value
        }
    }
    if {[llength $times] == 0} {
        fail "$path: no time points"
    }
    return [dict create names $names times $times columns $columns]
}
