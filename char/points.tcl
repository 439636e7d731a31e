#!/usr/bin/env tclsh
# Points check of the delay and slew tables

set root [file dirname [file dirname [file normalize [info script]]]]
set limits_file [file join $root signoff weft_cml.limits.toml]
set config_file [file join $root signoff weft_cml.toml]
set corners {tt ss}
set usage "usage: points.tcl CORNER, or points.tcl -compare LIBERTY VERILOG MEASURED"

# bar of every index point and the specify point
set bar_share 0.05
set bar_floor_ps 0.5

# bar of every cell centre, the specification's for a Liberty view
# OpenSTA reads a table by bilinear interpolation, so the bar holds between index points too.
set centre_share 0.05
set centre_floor_ps 2.0

# transient
set ramp_start_ps 100.0
set step_ps 0.25
set settle_ps 600.0
set settle_ps_per_ff 8.0

# A leg that moves by more than the drift in the last window of its run has not settled.
set drift_window_ps 100.0
set drift_v 1e-3

# chain case
set chain_fanout 4
set chain_wire_ff 40.0
set chain_load_output_ff 20.0

# cells that the check knows
# Sense gives each output leg against the true input of its pair, and chain gives the load cell
# of the chain case and the input of it that each output leg drives. The fixture drives VBN.
set cells {
    cml_buf {
        ports {A A_N Y Y_N VBN VCC VEE}
        pairs {{A A_N}}
        outputs {{Y Y_N}}
        sense {Y positive Y_N negative}
        fixture cml_bias
        chain {cml_buf {Y A Y_N A_N}}
    }
}
set fixture_ports {cml_bias {VBN VCC VEE}}
set table_kinds {cell_rise cell_fall rise_transition fall_transition}

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "points: $message"
    exit 1
}

# Tell whether a word is a decimal number
proc is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# Return a number as the record and report key
proc key {value} {
    return [format %.6g $value]
}

# Read a whole file
proc slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file through a temporary name
proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

# Liberty reader

# Return the library group of a Liberty file, each group a dict of type, names, attributes and groups
# An attribute is a pair of its name and its value, which is a list of arguments for a complex attribute.
proc liberty_parse {path} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set count [llength $tokens]
    set stack [list [dict create type file names {} attributes {} groups {}]]
    set i 0
    while {$i < $count} {
        set token [lindex $tokens $i]
        set near [join [lrange $tokens [expr {max($i - 4, 0)}] [expr {$i + 4}]] " "]
        if {$token eq "\}"} {
            if {[llength $stack] < 2} {
                fail "$path: a '\}' closes no group, near '$near'"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
            incr i
            continue
        }
        if {$token in {( ) \{ : ; ,}} {
            fail "$path: unexpected '$token' near '$near'"
        }
        set next [lindex $tokens $i+1]
        set i [expr {$i + 2}]
        if {$next eq ":"} {
            set words {}
            while {$i < $count && [lindex $tokens $i] ne ";"} {
                if {[lindex $tokens $i] in {\{ \} :}} {
                    fail "$path: attribute $token has no ';', near '$near'"
                }
                lappend words [string trim [lindex $tokens $i] \"]
                incr i
            }
            if {$i >= $count} {
                fail "$path: attribute $token has no ';'"
            }
            incr i
            set parent [lindex $stack end]
            dict lappend parent attributes [list $token [join $words " "]]
            lset stack end $parent
        } elseif {$next eq "("} {
            set arguments {}
            while {$i < $count && [lindex $tokens $i] ne ")"} {
                if {[lindex $tokens $i] in {( \{ \} : ;}} {
                    fail "$path: the arguments of $token are not closed, near '$near'"
                }
                if {[lindex $tokens $i] ne ","} {
                    lappend arguments [string trim [lindex $tokens $i] \"]
                }
                incr i
            }
            if {$i >= $count} {
                fail "$path: the arguments of $token are not closed"
            }
            incr i
            if {[lindex $tokens $i] eq "\{"} {
                lappend stack [dict create type $token names $arguments attributes {} groups {}]
                incr i
            } elseif {[lindex $tokens $i] eq ";"} {
                set parent [lindex $stack end]
                dict lappend parent attributes [list $token $arguments]
                lset stack end $parent
                incr i
            } else {
                fail "$path: $token (...) is followed by neither '\{' nor ';', near '$near'"
            }
        } else {
            fail "$path: '$token' is followed by '$next', near '$near'"
        }
    }
    if {[llength $stack] != 1} {
        fail "$path: group [dict get [lindex $stack end] type] ([dict get [lindex $stack end] names]) is not closed"
    }
    set libraries [subgroups [lindex $stack 0] library]
    if {[llength $libraries] != 1} {
        fail "$path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

# Tell whether a group has an attribute, and set a variable to its value
proc attribute {group name variable} {
    upvar 1 $variable value
    set found [lsearch -exact -index 0 [dict get $group attributes] $name]
    if {$found < 0} {
        return 0
    }
    set value [lindex [dict get $group attributes] $found 1]
    return 1
}

# Return the subgroups of a group that have one type
proc subgroups {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Return the numbers of a list of Liberty strings, scaled
proc numbers {arguments scale where} {
    set found {}
    foreach word [regexp -all -inline {[^\s,]+} [join $arguments ,]] {
        if {![is_number $word]} {
            fail "$where holds '$word', which is not a number"
        }
        lappend found [expr {$word * $scale}]
    }
    return $found
}

# Return a library with its units, templates and cells
proc read_liberty {path} {
    set library [liberty_parse $path]
    if {![attribute $library time_unit unit]} {
        fail "$path has no time_unit"
    }
    if {![regexp {^(1|10|100)(ns|ps)$} $unit -> scale base]} {
        fail "$path: time_unit \"$unit\" is neither ns nor ps"
    }
    set time_ps [expr {$scale * ($base eq "ns" ? 1000.0 : 1.0)}]
    if {![attribute $library capacitive_load_unit unit] || [llength $unit] != 2} {
        fail "$path has no capacitive_load_unit"
    }
    lassign $unit scale base
    if {![is_number $scale] || [string tolower $base] ni {pf ff}} {
        fail "$path: capacitive_load_unit ($scale, $base) is neither pF nor fF"
    }
    set capacitance_ff [expr {$scale * ([string tolower $base] eq "pf" ? 1000.0 : 1.0)}]
    set templates {}
    foreach template [subgroups $library lu_table_template] {
        dict set templates [lindex [dict get $template names] 0] $template
    }
    set cells {}
    foreach cell [subgroups $library cell] {
        dict set cells [lindex [dict get $cell names] 0] $cell
    }
    return [dict create path $path name [lindex [dict get $library names] 0] time_ps $time_ps \
        capacitance_ff $capacitance_ff templates $templates cells $cells]
}

# Return one table in ps by ps and fF, slews by rows and loads by columns
proc read_table {library group where} {
    set path [dict get $library path]
    set where "$path: $where"
    set template_name [lindex [dict get $group names] 0]
    if {![dict exists $library templates $template_name]} {
        fail "$where uses template '$template_name', which the library does not define"
    }
    set template [dict get $library templates $template_name]
    set axes {}
    foreach axis {1 2} variable {input_net_transition total_output_net_capacitance} \
            scale [list [dict get $library time_ps] [dict get $library capacitance_ff]] {
        if {![attribute $template variable_$axis found] || $found ne $variable} {
            fail "$where: template $template_name must have variable_$axis : $variable"
        }
        if {![attribute $group index_$axis text] && ![attribute $template index_$axis text]} {
            fail "$where has no index_$axis"
        }
        set index [numbers $text $scale "$where index_$axis"]
        if {[llength $index] < 2} {
            fail "$where: index_$axis has fewer than two values"
        }
        for {set i 1} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] <= [lindex $index $i-1]} {
                fail "$where: index_$axis does not rise"
            }
        }
        lappend axes $index
    }
    lassign $axes slews loads
    if {![attribute $group values rows]} {
        fail "$where has no values"
    }
    if {[llength $rows] != [llength $slews]} {
        fail "$where has [llength $rows] rows of values for [llength $slews] slews"
    }
    set values {}
    foreach row $rows {
        set row [numbers [list $row] [dict get $library time_ps] "$where values"]
        if {[llength $row] != [llength $loads]} {
            fail "$where has a row of [llength $row] values for [llength $loads] loads"
        }
        lappend values $row
    }
    return [dict create slews $slews loads $loads values $values]
}

# Return the capacitances of a cell's input pins in fF, each pin a dict of the attributes it has
proc input_capacitances {library cell} {
    set found {}
    foreach pin [subgroups [dict get $library cells $cell] pin] {
        set name [lindex [dict get $pin names] 0]
        if {![attribute $pin direction direction] || $direction ne "input"} {
            continue
        }
        dict set found $name {}
        foreach attribute_name {capacitance rise_capacitance fall_capacitance} {
            if {[attribute $pin $attribute_name value]} {
                if {![is_number $value]} {
                    fail "[dict get $library path]: $cell pin $name has $attribute_name '$value', which is not a number"
                }
                dict set found $name $attribute_name [expr {$value * [dict get $library capacitance_ff]}]
            }
        }
    }
    return $found
}

# Return the timing groups of every cell that has any, checked against the cells the check knows
proc timed_cells {library} {
    global cells table_kinds
    set path [dict get $library path]
    set timed {}
    dict for {name cell} [dict get $library cells] {
        set arcs {}
        foreach pin [subgroups $cell pin] {
            foreach timing [subgroups $pin timing] {
                lappend arcs [list [lindex [dict get $pin names] 0] $timing]
            }
        }
        if {[llength $arcs] == 0} {
            continue
        }
        if {![dict exists $cells $name]} {
            fail "$path: cell $name has timing groups, and char/points.tcl does not describe $name\
                (it describes [join [dict keys $cells] {, }])"
        }
        set description [dict get $cells $name]
        set inputs [concat {*}[dict get $description pairs]]
        set outputs [concat {*}[dict get $description outputs]]
        set groups {}
        foreach arc $arcs {
            lassign $arc pin timing
            if {$pin ni $outputs} {
                fail "$path: $name pin $pin has a timing group, and char/points.tcl knows no output $pin of $name"
            }
            if {![attribute $timing related_pin related] || [llength $related] == 0} {
                fail "$path: a timing group of $name pin $pin has no related_pin"
            }
            set where "$name pin $pin, timing group related to $related"
            if {[attribute $timing timing_type type] && $type ne "combinational"} {
                fail "$path: $where is $type, and the check simulates combinational arcs alone"
            }
            foreach input $related {
                if {$input ni $inputs} {
                    fail "$path: $where names $input, which is no input of $name that the check knows"
                }
                set sense [dict get $description sense $pin]
                foreach pair [dict get $description pairs] {
                    if {$input eq [lindex $pair 1]} {
                        set sense [expr {$sense eq "positive" ? "negative" : "positive"}]
                    }
                }
                if {[attribute $timing timing_sense stated] && $stated ne "${sense}_unate"} {
                    fail "$path: $where states $stated, and $pin is ${sense}_unate to $input"
                }
            }
            set tables {}
            foreach kind $table_kinds {
                set found [subgroups $timing $kind]
                if {[llength $found] == 0} {
                    fail "$path: $where has no $kind table"
                }
                if {[llength $found] > 1} {
                    fail "$path: $where has [llength $found] $kind tables"
                }
                dict set tables $kind [read_table $library [lindex $found 0] "$where, $kind"]
            }
            lappend groups [dict create pin $pin related $related tables $tables]
        }
        set timed_pins [lmap group $groups {dict get $group pin}]
        foreach pin $outputs {
            if {$pin ni $timed_pins} {
                fail "$path: $name pin $pin has no timing group"
            }
        }
        dict set timed $name [dict create groups $groups]
    }
    if {[dict size $timed] == 0} {
        fail "$path holds no cell with timing groups"
    }
    return $timed
}

# Interpolation

# Return the lower index of the interval that holds a value, or -1 outside the index
proc interval {index value} {
    set low [lindex $index 0]
    set high [lindex $index end]
    set tolerance [expr {1e-9 * max(abs($low), abs($high), 1.0)}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        return -1
    }
    set i 0
    while {$i < [llength $index] - 2 && $value > [lindex $index $i+1]} {
        incr i
    }
    return $i
}

# Tell whether a point lies inside a table's index
proc inside {table slew load} {
    return [expr {[interval [dict get $table slews] $slew] >= 0 && [interval [dict get $table loads] $load] >= 0}]
}

# Return a table's bilinear interpolation at a point inside its index
proc interpolate {table slew load} {
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set values [dict get $table values]
    set i [interval $slews $slew]
    set j [interval $loads $load]
    set t [expr {($slew - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set u [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    return [expr {(1.0 - $t) * (1.0 - $u) * [lindex $values $i $j] + (1.0 - $t) * $u * [lindex $values $i $j+1]
        + $t * (1.0 - $u) * [lindex $values $i+1 $j] + $t * $u * [lindex $values $i+1 $j+1]}]
}

# Return a table's points: the four corners of its index and the specify point
proc table_points {table slew load} {
    set points {}
    foreach s [list [lindex [dict get $table slews] 0] [lindex [dict get $table slews] end]] {
        foreach l [list [lindex [dict get $table loads] 0] [lindex [dict get $table loads] end]] {
            lappend points [list $s $l]
        }
    }
    lappend points [list $slew $load]
    return [distinct_points $points]
}

# Return the centre of every slew-by-load cell of a table's index
proc table_centres {table} {
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set centres {}
    for {set i 1} {$i < [llength $slews]} {incr i} {
        for {set j 1} {$j < [llength $loads]} {incr j} {
            lappend centres [list [expr {([lindex $slews $i-1] + [lindex $slews $i]) / 2.0}] \
                [expr {([lindex $loads $j-1] + [lindex $loads $j]) / 2.0}]]
        }
    }
    return $centres
}

# Return a list of points sorted by slew and then load, each once
proc distinct_points {points} {
    set distinct {}
    foreach point $points {
        dict set distinct "[key [lindex $point 0]] [key [lindex $point 1]]" $point
    }
    return [lsort -real -index 0 [lsort -real -index 1 [dict values $distinct]]]
}

# Return the range of an index, for messages
proc span {index unit} {
    return "[key [lindex $index 0]] to [key [lindex $index end]] $unit"
}

# Specify point and plan

# Return the specify point of a cell, in ps and fF, from the title line of its Verilog model
proc specify_point {path} {
    set line [lindex [split [slurp $path] \n] 0]
    set pattern {specify delays at ([-+0-9.eE]+) ps input slew and ([-+0-9.eE]+) fF load}
    if {![regexp $pattern $line -> slew load] || ![is_number $slew] || ![is_number $load]
            || $slew <= 0 || $load <= 0} {
        fail "$path: the first line gives no specify point ('specify delays at N ps input slew and N fF load'): $line"
    }
    return [list [expr {double($slew)}] [expr {double($load)}]]
}

# Return the Verilog file of a cell, from a folder of models or one file
proc verilog_file {verilog cell} {
    if {[file isdirectory $verilog]} {
        return [file join $verilog $cell.v]
    }
    return $verilog
}

# Return each timed cell with its timing groups, specify point, points to simulate and chain loads
proc plan {library verilog} {
    global cells
    set path [dict get $library path]
    set timed [timed_cells $library]
    dict for {cell entry} $timed {
        set file [verilog_file $verilog $cell]
        lassign [specify_point $file] slew load
        set points {}
        set centres {}
        foreach group [dict get $entry groups] {
            dict for {kind table} [dict get $group tables] {
                if {![inside $table $slew $load]} {
                    fail "$path: the specify point [key $slew] ps and [key $load] fF of $file lies outside the index\
                        of $cell pin [dict get $group pin] related to [dict get $group related], $kind\
                        (slews [span [dict get $table slews] ps], loads [span [dict get $table loads] fF])"
                }
                lappend points {*}[table_points $table $slew $load]
                lappend centres {*}[table_centres $table]
            }
        }
        dict set timed $cell specify [list $slew $load]
        dict set timed $cell verilog $file
        dict set timed $cell points [distinct_points $points]
        dict set timed $cell centres [distinct_points $centres]

        # Take each chain leg's load from the load cell's input capacitance of the edge it drives
        set description [dict get $cells $cell]
        if {[dict exists $description chain]} {
            lassign [dict get $description chain] load_cell drives
            if {![dict exists $library cells $load_cell]} {
                fail "$path has no cell $load_cell, the load of the $cell chain case"
            }
            set capacitances [input_capacitances $library $load_cell]
            set chain [dict create load_cell $load_cell]
            foreach {output input} $drives {
                foreach edge {rise fall} {
                    if {![dict exists $capacitances $input ${edge}_capacitance]} {
                        fail "$path: $load_cell pin $input has no ${edge}_capacitance, which the $cell chain case needs"
                    }
                    dict set chain legs $output $edge [list $input [dict get $capacitances $input ${edge}_capacitance]]
                }
            }
            dict set timed $cell chain $chain
        }
    }
    return $timed
}

# Measured figures

# Return the records of a measured file: its corner, its points and its chain legs
proc read_measured {path} {
    set records [dict create points {} chains {}]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [lindex $words 0] {
            corner {
                if {[llength $words] != 2 || [dict exists $records corner]} {
                    fail "$where is a garbled or second corner record: $line"
                }
                dict set records corner [lindex $words 1]
            }
            point {
                if {[llength $words] != 8} {
                    fail "$where is a garbled point record: $line"
                }
                lassign $words - cell pin edge slew load delay transition
                set numbers [list $slew $load $delay $transition]
                set key [list $cell $pin $edge]
            }
            chain {
                if {[llength $words] != 9} {
                    fail "$where is a garbled chain record: $line"
                }
                lassign $words - cell pin edge slew fanout wire delay transition
                set numbers [list $slew $fanout $wire $delay $transition]
                set key [list $cell $pin $edge]
            }
            default {
                fail "$where is not a record: $line"
            }
        }
        if {[lindex $words 0] eq "corner"} {
            continue
        }
        if {$edge ni {rise fall}} {
            fail "$where has edge '$edge', neither rise nor fall: $line"
        }
        foreach word $numbers {
            if {![is_number $word]} {
                fail "$where holds '$word', which is not a number: $line"
            }
        }
        if {[lindex $words 0] eq "point"} {
            lappend key [key $slew] [key $load]
            if {[dict exists $records points $key]} {
                fail "$where repeats the record of $key"
            }
            dict set records points $key [dict create delay $delay transition $transition]
        } else {
            if {![string is integer -strict $fanout] || $fanout < 1} {
                fail "$where has a fanout of '$fanout': $line"
            }
            if {[dict exists $records chains $key]} {
                fail "$where repeats the chain record of $key"
            }
            dict set records chains $key [dict create slew $slew fanout $fanout wire $wire delay $delay \
                transition $transition]
        }
    }
    if {![dict exists $records corner]} {
        fail "$path has no corner record"
    }
    return $records
}

# Comparison

# Return the error of a table value, its limit and whether it lies beyond a bar of a share or a floor
proc judge {table measured share floor} {
    set error [expr {$table - $measured}]
    set limit [expr {max($share * abs($measured), $floor)}]
    return [list $error $limit [expr {abs($error) > $limit}]]
}

# Return an error as a percentage of the measured value
proc percent {error measured} {
    if {$measured == 0} {
        return "     -"
    }
    return [format %+6.2f [expr {100.0 * $error / $measured}]]
}

# Return one report line of a compared entry
proc entry_line {prefix cell corner pin related kind slew load table measured error verdict} {
    return [format "%s%-8s %-2s %-4s %-4s %-15s %7s ps %8s fF  table %8.3f ps  ngspice %8.3f ps  error %+7.3f ps %s %%  %s" \
        $prefix $cell $corner $pin $related $kind [key $slew] [key $load] $table $measured $error \
        [percent $error $measured] $verdict]
}

# Tell whether a candidate is worse than the worst so far
# A tie goes to the lower key, so the worst does not depend on the order of the tables in the file.
proc worse {candidate worst} {
    if {$worst eq ""} {
        return 1
    }
    set share [dict get $candidate share]
    set other [dict get $worst share]
    if {abs($share - $other) > 1e-12} {
        return [expr {$share > $other}]
    }
    return [expr {[string compare [dict get $candidate key] [dict get $worst key]] < 0}]
}

# Return the report line of a worst entry
# The worst entry is the one that takes the largest share of its limit.
proc worst_line {label worst} {
    if {$worst eq ""} {
        return "worst $label: no entries"
    }
    dict with worst {
        set table_name [expr {[string match "*$kind" $label] ? "" : " $kind"}]
        return [format "worst %s: %s %s %s%s at %s ps and %s fF, table %.3f ps, ngspice %.3f ps, error %+.3f ps (%s %%), limit %.3f ps, %s" \
            $label $cell $pin $related $table_name [key $slew] [key $load] $table $measured $error \
            [string trim [percent $error $measured]] $limit [expr {$failed ? "FAIL" : "pass"}]]
    }
}

# Compare a Liberty file with measured figures, print and write the report, and return the exit status
proc compare {liberty_path verilog measured_path} {
    global corners table_kinds bar_share bar_floor_ps centre_share centre_floor_ps
    set measured [read_measured $measured_path]
    set corner [dict get $measured corner]
    if {$corner ni $corners} {
        fail "$measured_path: unknown corner '$corner' (known: [join $corners {, }])"
    }
    set library [read_liberty $liberty_path]
    if {[dict get $library name] ne "weft_cml_$corner"} {
        fail "$liberty_path holds library [dict get $library name], not weft_cml_$corner"
    }
    set plan [plan $library $verilog]
    set lines [list "points $corner: $liberty_path against $measured_path"]
    array set count {index,compared 0 index,failures 0 centre,compared 0 centre,failures 0}
    set chain_figures 0
    set chain_misses 0
    set chain_outside 0

    # Compare every table at its index corners and specify point against the check's own bar, and at the
    # centre of each cell of its index against the specification's
    foreach part {index centre} {
        if {$part eq "index"} {
            lassign [list "" "" $bar_share $bar_floor_ps] prefix where share floor
        } else {
            lassign [list "centre " "the cell centre " $centre_share $centre_floor_ps] prefix where share floor
        }
        set worst [dict create overall {}]
        foreach kind $table_kinds {
            dict set worst $kind {}
        }
        dict for {cell entry} $plan {
            lassign [dict get $entry specify] specify_slew specify_load
            if {$part eq "index"} {
                lappend lines "$cell $corner: specify point at [key $specify_slew] ps and [key $specify_load] fF from [dict get $entry verilog]"
            }
            foreach group [dict get $entry groups] {
                set pin [dict get $group pin]
                set related [dict get $group related]
                foreach kind $table_kinds {
                    set table [dict get $group tables $kind]
                    set edge [expr {[string match *rise* $kind] ? "rise" : "fall"}]
                    set figure [expr {[string match cell_* $kind] ? "delay" : "transition"}]
                    if {$part eq "index"} {
                        set points [table_points $table $specify_slew $specify_load]
                    } else {
                        set points [table_centres $table]
                    }
                    foreach point $points {
                        lassign $point slew load
                        set key [list $cell $pin $edge [key $slew] [key $load]]
                        if {![dict exists $measured points $key]} {
                            fail "$measured_path has no record of $cell $pin $edge at $where[key $slew] ps and [key $load] fF"
                        }
                        set value [interpolate $table $slew $load]
                        set ngspice [dict get $measured points $key $figure]
                        lassign [judge $value $ngspice $share $floor] error limit failed
                        incr count($part,compared)
                        incr count($part,failures) $failed
                        lappend lines [entry_line $prefix $cell $corner $pin $related $kind $slew $load $value $ngspice \
                            $error [expr {$failed ? "FAIL" : "pass"}]]
                        set candidate [dict create cell $cell pin $pin related $related kind $kind slew $slew \
                            load $load table $value measured $ngspice error $error limit $limit failed $failed \
                            share [expr {abs($error) / $limit}] \
                            key [format "%s %s %s %s %012.4f %012.4f" $cell $pin $related $kind $slew $load]]
                        foreach label [list $kind overall] {
                            if {[worse $candidate [dict get $worst $label]]} {
                                dict set worst $label $candidate
                            }
                        }
                    }
                }
            }
        }
        foreach kind $table_kinds {
            lappend lines [worst_line "$prefix$kind" [dict get $worst $kind]]
        }
        if {$part eq "index"} {
            lappend lines [worst_line "of every table" [dict get $worst overall]]
        }
    }

    # Compare the chain case, which is listed and does not gate
    dict for {cell entry} $plan {
        if {![dict exists $entry chain]} {
            continue
        }
        lassign [dict get $entry specify] specify_slew
        set load_cell [dict get $entry chain load_cell]
        dict for {pin legs} [dict get $entry chain legs] {
            dict for {edge leg} $legs {
                lassign $leg input capacitance
                set key [list $cell $pin $edge]
                if {![dict exists $measured chains $key]} {
                    fail "$measured_path has no chain record of $cell $pin $edge"
                }
                set record [dict get $measured chains $key]
                if {abs([dict get $record slew] - $specify_slew) > 1e-6 * $specify_slew} {
                    fail "$measured_path: the chain record of $cell $pin $edge is at [dict get $record slew] ps,\
                        and the specify point is at [key $specify_slew] ps"
                }
                set load [expr {[dict get $record fanout] * $capacitance + [dict get $record wire]}]
                lappend lines [format "chain %s %s %s %s: %d %s inputs of %.3f fF (%s %s_capacitance) and %s fF, %.3f fF" \
                    $cell $corner $pin $edge [dict get $record fanout] $load_cell $capacitance $input $edge \
                    [key [dict get $record wire]] $load]
                foreach group [dict get $entry groups] {
                    if {[dict get $group pin] ne $pin} {
                        continue
                    }
                    foreach kind [list cell_$edge ${edge}_transition] figure {delay transition} {
                        set table [dict get $group tables $kind]
                        set ngspice [dict get $record $figure]
                        incr chain_figures
                        if {![inside $table $specify_slew $load]} {
                            incr chain_outside
                            lappend lines [format "chain %-8s %-2s %-4s %-4s %-15s %7s ps %8s fF  ngspice %8.3f ps  outside the load index (%s)  FAIL" \
                                $cell $corner $pin [dict get $group related] $kind [key $specify_slew] [key $load] \
                                $ngspice [span [dict get $table loads] fF]]
                            continue
                        }
                        set value [interpolate $table $specify_slew $load]
                        lassign [judge $value $ngspice $bar_share $bar_floor_ps] error limit missed
                        incr chain_misses $missed
                        lappend lines [entry_line "chain " $cell $corner $pin [dict get $group related] $kind \
                            $specify_slew $load $value $ngspice $error \
                            [expr {$missed ? "MISS (chain case, listed, not gating)" : "pass"}]]
                    }
                }
            }
        }
    }

    # Summarise
    set failures $count(index,failures)
    set centre_failures $count(centre,failures)
    set notes {}
    if {$centre_failures > 0} {
        lappend notes "$centre_failures of $count(centre,compared) cell centres"
    }
    if {$chain_outside > 0} {
        lappend notes "chain load outside the load index for $chain_outside figures"
    }
    if {$chain_misses > 0} {
        lappend notes "chain case $chain_misses of $chain_figures missed, not gating"
    }
    if {$failures == 0 && $chain_outside == 0 && $centre_failures == 0} {
        set summary "points: $corner PASS"
        if {[llength $notes] > 0} {
            append summary " ([join $notes {, }])"
        }
        set status 0
    } else {
        if {$failures > 0 || $chain_outside > 0} {
            set notes [linsert $notes 0 "$failures of $count(index,compared) entries"]
        }
        set summary "points: $corner FAIL ([join $notes {, }])"
        set status 1
    }
    lappend lines $summary
    set text [join $lines \n]\n
    puts -nonewline $text
    write_file [file rootname $measured_path].rpt $text
    return $status
}

# Corner and levels

# Return the [[SECTION]] blocks of a TOML file, each a dict of its keys and their value text
proc toml_blocks {path section} {
    set blocks {}
    set current {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set current {}
        } elseif {$inside && [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> name value]} {
            dict set current $name [string trim $value]
        }
    }
    if {$inside} {
        lappend blocks $current
    }
    return $blocks
}

# Return the [[SECTION]] block of a TOML file with a name
proc toml_block {path section name} {
    foreach block [toml_blocks $path $section] {
        if {[dict exists $block name] && [string trim [dict get $block name] \"] eq $name} {
            return $block
        }
    }
    fail "$path has no \[\[$section\]\] named \"$name\""
}

# Return a corner's models, supply and temperature from the specification's limits
proc corner_settings {corner} {
    global limits_file
    set block [toml_block $limits_file corner $corner]
    set settings {}
    foreach name {process hbt res cap vdd temp} {
        if {![dict exists $block $name]} {
            fail "$limits_file: corner $corner has no $name"
        }
        dict set settings $name [string trim [dict get $block $name] \"]
    }
    foreach name {vdd temp} {
        if {![is_number [dict get $settings $name]]} {
            fail "$limits_file: corner $corner has $name = [dict get $settings $name]"
        }
    }
    return $settings
}

# Return each pin's low and high level in V, from the cell's levels in the sign-off configuration
proc cell_levels {cell vdd} {
    global config_file
    set block [toml_block $config_file cell $cell]
    if {![dict exists $block levels]} {
        fail "$config_file: $cell has no levels"
    }
    set levels {}
    set pattern {(\w+)\s*=\s*\[\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\]}
    foreach {- pin low high} [regexp -all -inline $pattern [dict get $block levels]] {
        set pair {}
        foreach expression [list $low $high] {
            if {![regexp {^\s*vdd\s*(?:([-+])\s*([0-9.]+))?\s*$} $expression -> sign offset]
                    || ($offset ne "" && ![is_number $offset])} {
                fail "$config_file: $cell level '$expression' is not vdd or vdd and an offset"
            }
            lappend pair [expr {$offset eq "" ? $vdd : ($sign eq "-" ? $vdd - $offset : $vdd + $offset)}]
        }
        dict set levels $pin $pair
    }
    return $levels
}

# Return the ports of a subcircuit in an extracted netlist
proc subcircuit_ports {path cell} {
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> ports]} {
            return [string toupper [regexp -all -inline {\S+} $ports]]
        }
    }
    fail "$path has no subcircuit $cell"
}

# Simulation

# Return the SPICE node of a cell's signal port
proc node {prefix port} {
    return $prefix[string tolower $port]
}

# Return the ngspice time of a number of ps
proc ps {value} {
    return [format %.6fp $value]
}


# Return the edge of an output leg when its input pair has an edge
proc leg_edge {description pin edge} {
    if {[dict get $description sense $pin] eq "positive"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Return the lines of one transient deck: the input pair switching once, from the operating point of its start state
# Chain is empty for a point of the tables, or the load cell, the input of it that each output leg drives,
# and the fanout. Load is the capacitance on each output leg.
proc deck {title settings paths cell description levels edge slew load chain stop} {
    global cells fixture_ports ramp_start_ps step_ps drift_window_ps chain_load_output_ff
    set vdd [dict get $settings vdd]
    set models [dict get $paths models]
    set lines [list "* $title" ""]

    # Read the corner's models and the extracted netlists
    lappend lines "* models and netlists"
    lappend lines ".lib $models/cornerMOSlv.lib mos_[dict get $settings process]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $settings hbt]"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $settings res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $settings cap]"
    set fixture_cell [dict get $description fixture]
    set netlists [list $cell $fixture_cell]
    if {[llength $chain] > 0} {
        lappend netlists [dict get $chain load_cell]
    }
    foreach netlist [lsort -unique $netlists] {
        lappend lines ".include [file join [dict get $paths extracted] $netlist.spice]"
    }
    lappend lines ".temp [dict get $settings temp]" ".option seed=1" ".option method=gear reltol=1e-4" ""

    # Write the supplies and the fixture, whose VCC source is its own
    lappend lines "* supplies and the fixture"
    lappend lines "Vcc vcc 0 $vdd" "Vee vee 0 0" "Vfixture vcc_fixture 0 $vdd"
    set nodes {}
    foreach port [dict get $fixture_ports $fixture_cell] {
        lappend nodes [expr {$port eq "VCC" ? "vcc_fixture" : [node "" $port]}]
    }
    lappend lines "xbias $nodes $fixture_cell" ""

    # Write one straight ramp on each leg of the input pair, 20 % to 80 % in the slew
    set ramp_end [expr {$ramp_start_ps + $slew / 0.6}]
    lappend lines "* input pair, [expr {$edge eq "rise" ? "rising" : "falling"}]"
    foreach pair [dict get $description pairs] {
        foreach input $pair rises_with_pair {1 0} {
            lassign [dict get $levels $input] low high
            if {($edge eq "rise") == $rises_with_pair} {
                lassign [list $low $high] from to
            } else {
                lassign [list $high $low] from to
            }
            lappend lines "V[string tolower $input] [node "" $input] 0 pwl(0 $from [ps $ramp_start_ps] $from [ps $ramp_end] $to)"
        }
    }
    lappend lines ""

    # Write the cell under test and its loads
    lappend lines "* cell under test and loads"
    lappend lines "xdut [lmap port [dict get $description ports] {node "" $port}] $cell"
    set outputs [concat {*}[dict get $description outputs]]
    foreach output $outputs {
        lappend lines "Cload_[string tolower $output] [node "" $output] 0 [key $load]f"
    }
    if {[llength $chain] > 0} {
        set load_cell [dict get $chain load_cell]
        set load_description [dict get $cells $load_cell]
        set load_outputs [concat {*}[dict get $load_description outputs]]
        set driven {}
        foreach {output input} [dict get $chain drives] {
            dict set driven $input $output
        }
        for {set i 1} {$i <= [dict get $chain fanout]} {incr i} {
            set nodes {}
            foreach port [dict get $load_description ports] {
                if {[dict exists $driven $port]} {
                    lappend nodes [node "" [dict get $driven $port]]
                } elseif {$port in $load_outputs} {
                    lappend nodes [node load${i}_ $port]
                } else {
                    lappend nodes [node "" $port]
                }
            }
            lappend lines "xload$i $nodes $load_cell"
            foreach output $load_outputs {
                lappend lines "Cload${i}_[string tolower $output] [node load${i}_ $output] 0 [key $chain_load_output_ff]f"
            }
        }
    }
    lappend lines ""

    # Take each output leg's settled levels before the ramp and at the end, and its crossings of its own swing
    lassign [lindex [dict get $description pairs] 0] true
    lassign [dict get $levels $true] low high
    set end [expr {$stop - 1.0}]
    set late [expr {$end - $drift_window_ps}]
    lappend lines ".control" "set num_threads=1" "tran [ps $step_ps] [ps $stop] 0 [ps $step_ps]"
    lappend lines "meas tran input_t50 when v([node "" $true])=[expr {($low + $high) / 2.0}] $edge=1"
    lappend lines "echo \"input \$&input_t50\""
    foreach output $outputs {
        set v [node "" $output]
        set direction [leg_edge $description $output $edge]
        lappend lines "let ${v}_zero = v($v)\[0\]"
        lappend lines "meas tran ${v}_start find v($v) at=[ps $ramp_start_ps]"
        lappend lines "meas tran ${v}_late find v($v) at=[ps $late]"
        lappend lines "meas tran ${v}_end find v($v) at=[ps $end]"
        foreach share {20 50 80} {
            lappend lines "let ${v}_$share = ${v}_start + 0.$share * (${v}_end - ${v}_start)"
            lappend lines "meas tran ${v}_t$share when v($v)=\$&${v}_$share $direction=1 from=[ps $ramp_start_ps]"
        }

        # Take the differences in ngspice, because echo prints six digits
        lappend lines "let ${v}_delay = (${v}_t50 - input_t50) * 1e12" "let ${v}_slew = (${v}_t80 - ${v}_t20) * 1e12"
        lappend lines "echo \"leg $output \$&${v}_zero \$&${v}_start \$&${v}_late \$&${v}_end \$&${v}_delay \$&${v}_slew\""
    }
    lappend lines "echo \"points done\"" ".endc" ".end"
    return $lines
}

# Run ngspice on a deck in the current folder and return its output
# ngspice exits 0 after many errors, so its output is searched for them as well.
proc run_ngspice {name} {
    if {[catch {exec timeout 1800 ngspice -b $name.sp > $name.log 2> $name.err} message]} {
        fail "ngspice failed on [file join [pwd] $name.sp]: $message"
    }
    set output [slurp $name.log]
    foreach line [split "$output\n[slurp $name.err]" \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|doanalyses|failed|no such} $line]} {
            fail "ngspice reported on [file join [pwd] $name.sp]: [string trim $line]"
        }
    }
    if {[lsearch -exact [split $output \n] "points done"] < 0} {
        fail "[file join [pwd] $name.sp] did not run to its end"
    }
    return $output
}

# Simulate one transient and return each output leg's edge, delay and slew in ps
proc transient {name title settings paths cell description levels edge slew load chain settle_load} {
    global ramp_start_ps settle_ps settle_ps_per_ff drift_v drift_window_ps
    set stop [expr {$ramp_start_ps + $slew / 0.6 + $settle_ps + $settle_ps_per_ff * $settle_load}]
    set lines [deck $title $settings $paths $cell $description $levels $edge $slew $load $chain $stop]
    write_file $name.sp [join $lines \n]\n
    puts "  ngspice $name.sp: $title"
    set output [run_ngspice $name]

    # Read the input crossing and each leg's levels and crossings
    set input ""
    set legs {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "input"} {
            if {[llength $words] != 2 || ![is_number [lindex $words 1]]} {
                fail "$name.log: the input has no 50 % crossing: $line"
            }
            set input [lindex $words 1]
        } elseif {[lindex $words 0] eq "leg"} {
            if {[llength $words] != 8} {
                fail "$name.log: a crossing or level of a leg is missing: $line"
            }
            foreach word [lrange $words 2 end] {
                if {![is_number $word]} {
                    fail "$name.log: '$word' is not a number: $line"
                }
            }
            dict set legs [lindex $words 1] [lrange $words 2 end]
        }
    }
    if {$input eq ""} {
        fail "$name.log has no input crossing"
    }
    set figures {}
    foreach output [concat {*}[dict get $description outputs]] {
        if {![dict exists $legs $output]} {
            fail "$name.log has no figures of $output"
        }
        lassign [dict get $legs $output] zero start late end delay transition
        set direction [leg_edge $description $output $edge]
        set swing [expr {$end - $start}]
        lassign [dict get $levels $output] low high
        if {($direction eq "rise") != ($swing > 0) || abs($swing) < 0.5 * ($high - $low)} {
            fail "$name: $output moves by [format %.1f [expr {$swing * 1e3}]] mV, and it must $direction\
                by at least [format %.0f [expr {500.0 * ($high - $low)}]] mV"
        }
        if {abs($start - $zero) > $drift_v} {
            fail "$name: $output moves by [format %.2f [expr {($start - $zero) * 1e3}]] mV before the ramp"
        }
        if {abs($end - $late) > $drift_v} {
            fail "$name: $output moves by [format %.2f [expr {($end - $late) * 1e3}]] mV in the last\
                [key $drift_window_ps] ps, so it has not settled"
        }
        if {$transition <= 0} {
            fail "$name: $output has a slew of $transition ps"
        }
        dict set figures $output [list $direction $delay $transition]
    }
    return $figures
}

# Simulate every point and the chain case of a corner, write the measured figures and compare them
proc simulate {corner} {
    global root corners cells fixture_ports chain_fanout chain_wire_ff
    if {$corner ni $corners} {
        fail "unknown corner '$corner' (known: [join $corners {, }])"
    }
    if {![info exists ::env(PDK)] || $::env(PDK) ne "ihp-sg13g2"} {
        fail "PDK must be ihp-sg13g2"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set paths [dict create models [file join $kit models] extracted [file join $root build extracted]]
    foreach file {cornerMOSlv.lib cornerHBT.lib cornerRES.lib cornerCAP.lib} {
        if {![file readable [file join $kit models $file]]} {
            fail "the kit has no [file join $kit models $file]"
        }
    }
    cd $root
    set settings [corner_settings $corner]
    set vdd [dict get $settings vdd]
    set liberty_path build/lib/weft_cml_$corner.lib
    set verilog build/verilog
    set measured_path build/points/$corner.measured
    set library [read_liberty $liberty_path]
    if {[dict get $library name] ne "weft_cml_$corner"} {
        fail "$liberty_path holds library [dict get $library name], not weft_cml_$corner"
    }
    set plan [plan $library $verilog]

    # Check each netlist's ports against the cells the check knows
    dict for {cell entry} $plan {
        set description [dict get $cells $cell]
        set netlists [list $cell [dict get $description ports]]
        set fixture_cell [dict get $description fixture]
        lappend netlists $fixture_cell [dict get $fixture_ports $fixture_cell]
        if {[dict exists $entry chain]} {
            set load_cell [dict get $entry chain load_cell]
            lappend netlists $load_cell [dict get $cells $load_cell ports]
        }
        foreach {netlist ports} $netlists {
            set path [file join [dict get $paths extracted] $netlist.spice]
            if {[subcircuit_ports $path $netlist] ne $ports} {
                fail "$path: $netlist has ports [subcircuit_ports $path $netlist], and the check knows $ports"
            }
        }
    }

    # Start a fresh run folder beside the kit's ngspice settings
    set folder [file join $root build run points_$corner]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit .spiceinit] $folder
    puts "points $corner: $vdd V, [dict get $settings temp] degC, in $folder"

    set records [list "# ngspice figures of char/points.tcl at $corner, delays and slews in ps" "corner $corner"]
    dict for {cell entry} $plan {
        set description [dict get $cells $cell]
        set levels [cell_levels $cell $vdd]
        foreach pin [concat {*}[dict get $description pairs] {*}[dict get $description outputs]] {
            if {![dict exists $levels $pin]} {
                fail "signoff/weft_cml.toml states no levels for $cell pin $pin"
            }
        }

        # Simulate the index corners, the specify point and every cell centre once for each edge of the pair
        # Every edge is a transient of its own from the operating point of its start state, because the
        # npn13G2 self-heating time constant is about 4.9 ns and a second edge would start from a warmer device.
        set index 0
        foreach point [distinct_points [concat [dict get $entry points] [dict get $entry centres]]] {
            lassign $point slew load
            incr index
            foreach edge {rise fall} {
                set title "$cell $corner, pair ${edge}s, [key $slew] ps input slew, [key $load] fF on each output leg"
                cd $folder
                set figures [transient ${cell}_${index}_$edge $title $settings $paths $cell $description $levels \
                    $edge $slew $load {} $load]
                cd $root
                dict for {pin figure} $figures {
                    lassign $figure direction delay transition
                    lappend records [format "point %s %s %s %s %s %.4f %.4f" $cell $pin $direction [key $slew] \
                        [key $load] $delay $transition]
                }
            }
        }

        # Simulate the chain case at the specify point's slew
        if {![dict exists $entry chain]} {
            continue
        }
        lassign [dict get $entry specify] slew
        set chain [dict create load_cell [dict get $entry chain load_cell] \
            drives [lindex [dict get $description chain] 1] fanout $chain_fanout]
        set largest 0.0
        dict for {pin legs} [dict get $entry chain legs] {
            dict for {edge leg} $legs {
                set largest [expr {max($largest, [lindex $leg 1])}]
            }
        }
        set settle_load [expr {$chain_fanout * $largest + $chain_wire_ff}]
        foreach edge {rise fall} {
            set title "$cell $corner chain case, pair ${edge}s, [key $slew] ps input slew, each output leg on\
                $chain_fanout [dict get $chain load_cell] inputs and [key $chain_wire_ff] fF"
            cd $folder
            set figures [transient ${cell}_chain_$edge $title $settings $paths $cell $description $levels \
                $edge $slew $chain_wire_ff $chain $settle_load]
            cd $root
            dict for {pin figure} $figures {
                lassign $figure direction delay transition
                lappend records [format "chain %s %s %s %s %d %s %.4f %.4f" $cell $pin $direction [key $slew] \
                    $chain_fanout [key $chain_wire_ff] $delay $transition]
            }
        }
    }
    write_file $measured_path [join $records \n]\n
    puts "points $corner: wrote $measured_path"
    exit [compare $liberty_path $verilog $measured_path]
}

# Simulate a corner, or compare a Liberty file with measured figures
proc main {arguments} {
    global usage
    if {[lindex $arguments 0] eq "-compare"} {
        if {[llength $arguments] != 4} {
            fail $usage
        }
        exit [compare {*}[lrange $arguments 1 end]]
    }
    if {[llength $arguments] != 1} {
        fail $usage
    }
    simulate [lindex $arguments 0]
}

# Report a Tcl error as a failure of the check, with its trace after the message
if {[catch {main $argv} message]} {
    puts stderr "points: $message\n$::errorInfo"
    exit 1
}
