# Follow-up decks of a bench run, and the rows that read each point

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config [file join $root signoff weft_cml.toml]
}

# Stop with a message and a non-zero exit
proc runs::fail {message} {
    puts stderr "$::runs::name: $message"
    exit 1
}

# Return a file's text
proc runs::read_text {path} {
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
proc runs::header {folder} {
    set lines [split [read_text [file join $folder run.sp]] \n]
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
proc runs::log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small}
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# Write a deck from the run's header and a bench body, run ngspice on it in the run's folder
proc runs::simulate {folder name body_path} {
    set body [split [read_text $body_path] \n]
    set title [lindex $body 0]
    if {![string match "\\**" $title]} {
        fail "$body_path does not begin with a title line"
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join [list $title {*}[header $folder] {*}[lrange $body 1 end]] \n]
    close $channel
    puts "$::runs::name: wrote $deck"

    set log [file join $folder $name.log]
    set failed [catch {exec sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name} message]
    set found [log_errors [read_text $log]]
    if {$failed || [llength $found] > 0} {
        fail "ngspice failed on $deck ($log): [lindex [concat $found [list $message]] 0]"
    }
}

# Return the [[NAME]] blocks of a TOML file, each a dict of its keys and their raw values
proc runs::blocks {path section} {
    set blocks {}
    set current {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path:$number is not a key and a value: $line"
        }
        set opened [regexp -all {[\[\{]} $value]
        set closed [regexp -all {[\]\}]} $value]
        if {$opened != $closed} {
            fail "$path:$number holds a value that does not close on its line: $line"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend blocks $current
    }
    return $blocks
}

# Return a quoted TOML string without its quotes
proc runs::unquote {value what} {
    if {![regexp {^"([^"]*)"$} [string trim $value] -> text]} {
        fail "$what is $value, not a quoted string"
    }
    return $text
}

# Return the values of a TOML array or of one scalar
proc runs::values {text what} {
    set text [string trim $text]
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items [lmap item [split $inner ,] {string trim $item}]
    } else {
        set items [list $text]
    }
    foreach item $items {
        if {![string is double -strict $item]} {
            fail "$what holds '$item', not a number"
        }
    }
    return $items
}

# Return the limits file that the configuration includes
proc runs::limits {} {
    variable config
    set include [lindex [regexp -inline -line {^include\s*=\s*(.+)$} [read_text $config]] 1]
    if {$include eq {}} {
        fail "$config includes no limits file"
    }
    return [file join [file dirname [file dirname $config]] [unquote $include "include in $config"]]
}

# Return the specification rows of a bench's figures, from the configuration and the files it includes
proc runs::rows {bench} {
    variable config
    set paths [list $config [limits]]
    set rows {}
    foreach path $paths {
        foreach block [blocks $path spec] {
            foreach key {name figure} {
                if {![dict exists $block $key]} {
                    fail "a \[\[spec\]\] of $path has no $key"
                }
            }
            set figure [unquote [dict get $block figure] "a figure in $path"]
            if {![string match $bench.* $figure]} {
                continue
            }
            set row [dict create name [unquote [dict get $block name] "a row name in $path"] \
                figure [string range $figure [string length $bench.] end] at {} corners {}]
            if {[dict exists $block at]} {
                set text [string trim [dict get $block at]]
                if {![regexp {^\{(.*)\}$} $text -> inner]} {
                    fail "row [dict get $row name] has at = $text, not an inline table"
                }
                foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|[^,\[\]]+)} $inner] {
                    if {$key ni {vdd temp}} {
                        fail "row [dict get $row name] sweeps $key, which the bench does not take"
                    }
                    dict set row at $key [values $value "at.$key of row [dict get $row name]"]
                }
                if {[dict size [dict get $row at]] == 0} {
                    fail "row [dict get $row name] has at = $text, which names no sweep"
                }
            }
            if {[dict exists $block corners]} {
                set text [string trim [dict get $block corners]]
                if {![regexp {^\[(.*)\]$} $text -> inner]} {
                    fail "row [dict get $row name] has corners = $text, not an array"
                }
                dict set row corners [lmap item [split $inner ,] {unquote $item "a corner of row [dict get $row name]"}]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Return the supply and temperature of a corner, from the specification's limits
proc runs::corner {corner} {
    set path [limits]
    foreach block [blocks $path corner] {
        if {[dict exists $block name] && [unquote [dict get $block name] "a corner name"] eq $corner} {
            foreach key {vdd temp} {
                if {![dict exists $block $key]} {
                    fail "corner $corner in $path has no $key"
                }
            }
            return [list [values [dict get $block vdd] "vdd of $corner"] [values [dict get $block temp] "temp of $corner"]]
        }
    }
    fail "$path has no corner $corner"
}

# Return the environment value that signoff sets for a run
proc runs::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Tell whether two numbers are the same point of a sweep
proc runs::same {left right} {
    return [expr {abs($left - $right) <= 1e-9 * max(1.0, abs($left))}]
}

# Return the figures of a bench that some row reads at the run's corner, supply and temperature
# A row with no sweep holds at the corner's own supply and temperature, and a swept row at each
# combination of its values.
proc runs::read_here {bench} {
    set corner [setting CORNER]
    set vdd [setting VDD]
    set temp [setting TEMP]
    foreach {name value} [list vdd $vdd temp $temp] {
        if {![string is double -strict $value]} {
            fail "SIGNOFF_[string toupper $name] is '$value', not a number"
        }
    }
    lassign [corner $corner] own_vdd own_temp
    set figures {}
    foreach row [rows $bench] {
        if {[dict get $row corners] ne {} && $corner ni [dict get $row corners]} {
            continue
        }
        set at [dict get $row at]
        set points [expr {[dict exists $at vdd] ? [dict get $at vdd] : [list $own_vdd]}]
        set temperatures [expr {[dict exists $at temp] ? [dict get $at temp] : [list $own_temp]}]
        set here 0
        foreach point $points {
            foreach temperature $temperatures {
                if {[same $point $vdd] && [same $temperature $temp]} {
                    set here 1
                }
            }
        }
        if {$here && [dict get $row figure] ni $figures} {
            lappend figures [dict get $row figure]
        }
    }
    return $figures
}
