#!/usr/bin/env tclsh
# Verilog writer, with specify delays from the tt Liberty

set gen_dir [file dirname [file normalize [info script]]]

namespace eval verilog {
    variable build build
    variable library build/lib/weft_cml_tt.lib
}

# Stop with a message and a non-zero exit
proc verilog::fail {message} {
    puts stderr "verilog: $message"
    exit 1
}

# Split Liberty text into words, strings and punctuation
proc verilog::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    return [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
}

# Parse groups and attributes from a token list, from an index, into a list of nodes
# A node is {group NAME ARGS CHILDREN} or {attribute NAME VALUE}.
proc verilog::parse {tokens indexVar} {
    upvar $indexVar i
    set nodes {}
    while {$i < [llength $tokens]} {
        set token [lindex $tokens $i]
        if {$token eq "\}"} {
            incr i
            return $nodes
        }
        set name $token
        incr i
        set next [lindex $tokens $i]
        if {$next eq ":"} {
            incr i
            set value {}
            while {$i < [llength $tokens] && [lindex $tokens $i] ni {; \}}} {
                lappend value [string trim [lindex $tokens $i] \"]
                incr i
            }
            if {[lindex $tokens $i] eq ";"} {
                incr i
            }
            lappend nodes [list attribute $name [join $value " "]]
        } elseif {$next eq "("} {
            incr i
            set arguments {}
            while {$i < [llength $tokens] && [lindex $tokens $i] ne ")"} {
                if {[lindex $tokens $i] in {( \{ \} ; :}} {
                    error "the Liberty file has '[lindex $tokens $i]' inside the arguments of $name"
                }
                if {[lindex $tokens $i] ne ","} {
                    lappend arguments [string trim [lindex $tokens $i] \"]
                }
                incr i
            }
            if {$i >= [llength $tokens]} {
                error "the Liberty file ends inside $name ()"
            }
            incr i
            if {[lindex $tokens $i] eq "\{"} {
                incr i
                lappend nodes [list group $name $arguments [parse $tokens i]]
            } else {
                if {[lindex $tokens $i] eq ";"} {
                    incr i
                }
                lappend nodes [list attribute $name $arguments]
            }
        } else {
            error "the Liberty file has '$name' followed by '$next'"
        }
    }
    return $nodes
}

# Return the child groups of a node with a name
proc verilog::groups {nodes name} {
    return [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $nodes group] $name]
}

# Return an attribute of a node list, or an empty string
proc verilog::attribute {nodes name} {
    foreach node $nodes {
        if {[lindex $node 0] eq "attribute" && [lindex $node 1] eq $name} {
            return [lindex $node 2]
        }
    }
    return {}
}

# Return the numbers of a Liberty list attribute
proc verilog::numbers {nodes name what} {
    set values {}
    foreach value [lmap item [split [join [attribute $nodes $name] ,] ,] {string trim $item}] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$what holds '$value' in $name"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "$what has no $name"
    }
    return $values
}

# Return the interval of an index that holds a value, with the value's share of it
proc verilog::interval {index value what} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {$value >= $low && $value <= $high} {
            return [list $i [expr {($value - $low) / ($high - $low)}]]
        }
    }
    error "$what has the index $index, which does not hold $value"
}

# Return a delay table's value at an input slew and a load, interpolated between its points, in ps
proc verilog::lookup {table slew_ps load_ff what} {
    set children [lindex $table 3]
    set slews [numbers $children index_1 $what]
    set loads [numbers $children index_2 $what]
    set rows [lmap row [attribute $children values] {lmap value [split $row ,] {string trim $value}}]
    if {[llength $rows] != [llength $slews]} {
        error "$what has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$what has a row of [llength $row] values for [llength $loads] loads"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$what holds '$value'"
            }
        }
    }
    lassign [interval $slews [expr {$slew_ps * 1e-3}] $what] i u
    lassign [interval $loads [expr {$load_ff * 1e-3}] $what] j v
    set value 0.0
    foreach {di dj weight} [list 0 0 [expr {(1 - $u) * (1 - $v)}] 0 1 [expr {(1 - $u) * $v}] \
            1 0 [expr {$u * (1 - $v)}] 1 1 [expr {$u * $v}]] {
        if {$weight != 0} {
            set value [expr {$value + $weight * [lindex $rows $i+$di $j+$dj]}]
        }
    }
    return [format %.3f [expr {$value * 1000.0}]]
}

# Return the Verilog module of a cell from its Liberty group and its ports
proc verilog::module {cell group ports point} {
    set children [lindex $group 3]
    set text "module $cell ([join [dict keys $ports] {, }]);\n"
    foreach {direction keyword} {in input out output inout inout} {
        set names [lmap {port kind} $ports {expr {$kind eq $direction ? $port : [continue]}}]
        if {[llength $names] > 0} {
            append text "  $keyword [join $names {, }];\n"
        }
    }
    set paths {}
    foreach pin [groups $children pin] {
        set name [lindex $pin 2 0]
        set function [attribute [lindex $pin 3] function]
        if {$function eq {}} {
            continue
        }
        if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*$} $function]} {
            error "$cell $name has the function '$function', which the writer does not map"
        }
        append text "  assign $name = [string map {! ~} $function];\n"
        foreach timing [groups [lindex $pin 3] timing] {
            set related [attribute [lindex $timing 3] related_pin]
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set table [lindex [groups [lindex $timing 3] $kind] 0]
                if {$table eq {}} {
                    error "$cell $related to $name has no $kind"
                }
                lappend delays [lookup $table {*}$point "$cell $related to $name $kind"]
            }
            lassign $delays rise fall
            lappend paths "    ($related => $name) = ($rise, $fall);"
        }
    }
    if {[llength $paths] > 0} {
        append text "  specify\n[join $paths \n]\n  endspecify\n"
    }
    append text "endmodule\n"
    return $text
}

# Return the input slew and the load of a cell's specify delays, or nothing for a cell with no arcs
# The load is the delay row's, its fan-out of the cell's own first input plus the stated capacitance,
# and the slew is the characteriser's nominal slew.
proc verilog::specify_point {cell group} {
    variable build
    set arcs 0
    foreach pin [groups [lindex $group 3] pin] {
        incr arcs [llength [groups [lindex $pin 3] timing]]
    }
    if {$arcs == 0} {
        return {}
    }
    if {![info exists ::cells::${cell}::target]} {
        error "$cell has timing arcs but states no delay row target"
    }
    set target [set ::cells::${cell}::target]
    set path [file join $build char tt $cell.tcl]
    if {![file readable $path]} {
        error "no characterisation $path, which states the nominal slew"
    }
    namespace eval ::verilog::reading [list source $path]
    set data [set ::verilog::reading::char]
    namespace delete ::verilog::reading
    if {![dict exists $data nominal slew_ps]} {
        error "$path states no nominal slew"
    }
    set first [lindex [dict get $data pairs] 0 0]
    set pin [lsearch -inline -index 2 [groups [lindex $group 3] pin] $first]
    set capacitance [attribute [lindex $pin 3] capacitance]
    if {![string is double -strict $capacitance]} {
        error "$cell $first has no capacitance in the Liberty"
    }
    set load [expr {[dict get $target load_ff] + [dict get $target fanout] * $capacitance * 1e3}]
    return [list [dict get $data nominal slew_ps] [format %.2f $load]]
}

# Write the model of each cell
proc verilog::main {cells} {
    variable library
    variable build
    global gen_dir
    if {[llength $cells] == 0} {
        fail "usage: verilog.tcl CELL ..."
    }
    if {![file readable $library]} {
        fail "no Liberty file $library (run 'make lib' first)"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {[catch {
        set i 0
        set nodes [parse [tokens $text] i]
    } message]} {
        fail "$library cannot be read: $message"
    }
    set top [lindex [groups $nodes library] 0]
    if {$top eq {}} {
        fail "$library holds no library group"
    }
    set texts {}
    foreach cell $cells {
        set path [file join $gen_dir cells $cell.tcl]
        if {![file readable $path]} {
            fail "unknown cell '$cell'"
        }
        uplevel #0 [list source $path]
        set group [lsearch -inline -index 2 [groups [lindex $top 3] cell] $cell]
        if {$group eq {}} {
            fail "$library has no cell $cell"
        }
        if {[catch {
            set point [specify_point $cell $group]
            set module [module $cell $group [set ::cells::${cell}::ports] $point]
        } message]} {
            fail $message
        }
        set title "// Written by gen/verilog.tcl from $library"
        if {$point ne {}} {
            lassign $point slew load
            append title ", specify delays at $slew ps input slew and $load fF load"
        }
        dict set texts $cell "$title\n`timescale 1ps / 1fs\n\n$module"
    }
    file mkdir [file join $build verilog]
    dict for {cell text} $texts {
        set path [file join $build verilog $cell.v]
        set channel [open $path.partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.partial $path
        puts "verilog: wrote $path"
    }
}

verilog::main $argv
