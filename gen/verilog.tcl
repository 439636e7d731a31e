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

# Return the middle value of a delay table, in ps
proc verilog::middle {table what} {
    set values [attribute [lindex $table 3] values]
    set rows [lmap row [split [string map {", " ","} $values] " "] {split $row ,}]
    set rows [lsearch -all -inline -not $rows {}]
    if {[llength $rows] == 0} {
        error "$what has no values"
    }
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    set value [lindex $row [expr {[llength $row] / 2}]]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what holds '$value'"
    }
    return [format %.3f [expr {$value * 1000.0}]]
}

# Return the Verilog module of a cell from its Liberty group and its ports
proc verilog::module {cell group ports} {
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
            set rise [middle [lindex [groups [lindex $timing 3] cell_rise] 0] "$cell $related to $name cell_rise"]
            set fall [middle [lindex [groups [lindex $timing 3] cell_fall] 0] "$cell $related to $name cell_fall"]
            lappend paths "    ($related => $name) = ($rise, $fall);"
        }
    }
    if {[llength $paths] > 0} {
        append text "  specify\n[join $paths \n]\n  endspecify\n"
    }
    append text "endmodule\n"
    return $text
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
        if {[catch {module $cell $group [set ::cells::${cell}::ports]} module]} {
            fail $module
        }
        dict set texts $cell "// Written by gen/verilog.tcl from $library\n`timescale 1ps / 1fs\n\n$module"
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
