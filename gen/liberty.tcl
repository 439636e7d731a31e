#!/usr/bin/env tclsh
# Liberty writer

set gen_dir [file dirname [file normalize [info script]]]

namespace eval liberty {
    variable corners {tt ss}
    variable build build
    variable library weft_cml

    # VBN rail to VEE per um of row, as Magic extracts it from the fill cells
    # A lone cell adds 0.033 fF of fringe at the rail's ends, which abutment removes.
    variable vbn_ff_per_um 0.0935
}

# Stop with a message and a non-zero exit
proc liberty::fail {message} {
    puts stderr "liberty: $message"
    exit 1
}

# Return a value that must be a finite number
proc liberty::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

# Read one characterisation file and check its shape
proc liberty::read_char {corner cell} {
    variable build
    set path [file join $build char $corner $cell.tcl]
    if {![file readable $path]} {
        error "no characterisation $path (run 'make char' first)"
    }
    if {[catch {
        namespace eval ::liberty::reading [list source $path]
        set data [set ::liberty::reading::char]
    } message]} {
        catch {namespace delete ::liberty::reading}
        error "$path cannot be read: $message"
    }
    namespace delete ::liberty::reading
    foreach key {cell kind corner vdd temp static_uw} {
        if {[catch {dict exists $data $key} present] || !$present} {
            error "$path has no '$key'"
        }
    }
    if {[dict get $data cell] ne $cell || [dict get $data corner] ne $corner} {
        error "$path holds [dict get $data cell] at [dict get $data corner]"
    }
    if {[dict get $data kind] eq "gate"} {
        check_gate $path $data
    }
    return $data
}

# Check the tables of a gate: every output, both edges, one row a slew and one column a load
proc liberty::check_gate {path data} {
    foreach key {slews_ps loads_ff pairs function capacitance_ff rise_capacitance_ff fall_capacitance_ff energy_fj} {
        if {![dict exists $data $key]} {
            error "$path has no '$key'"
        }
    }
    set slews [dict get $data slews_ps]
    set loads [dict get $data loads_ff]
    foreach axis [list $slews $loads] {
        if {[llength $axis] < 3} {
            error "$path has an index of [llength $axis] points, and a table needs at least 3"
        }
        set last {}
        foreach value $axis {
            number $value "an index value in $path"
            if {$value <= 0 || ($last ne {} && $value <= $last)} {
                error "$path has an index that does not rise: $axis"
            }
            set last $value
        }
    }
    foreach {pin function} [dict get $data function] {
        if {![dict exists $data table_$pin]} {
            error "$path has no tables for $pin"
        }
        foreach edge {rise fall} {
            foreach kind {delay slew} {
                set key ${edge}_${kind}_ps
                if {![dict exists $data table_$pin $key]} {
                    error "$path has no $key for $pin"
                }
                set rows [dict get $data table_$pin $key]
                if {[llength $rows] != [llength $slews]} {
                    error "$path: $pin $key has [llength $rows] rows for [llength $slews] slews"
                }
                foreach row $rows {
                    if {[llength $row] != [llength $loads]} {
                        error "$path: $pin $key has a row of [llength $row] for [llength $loads] loads"
                    }
                    foreach value $row {
                        number $value "$pin $key in $path"
                        if {$value <= 0} {
                            error "$path: $pin $key holds $value ps"
                        }
                    }
                }
            }
        }
    }
    dict for {pin value} [dict get $data capacitance_ff] {
        number $value "the capacitance of $pin in $path"
    }
    foreach pin [concat {*}[dict get $data pairs]] {
        foreach key {rise_capacitance_ff fall_capacitance_ff} {
            if {![dict exists $data $key $pin]} {
                error "$path has no $key for $pin"
            }
            number [dict get $data $key $pin] "the $key of $pin in $path"
        }
        foreach edge {rise fall} {
            if {![dict exists $data energy_fj $pin $edge]} {
                error "$path has no $edge energy for $pin"
            }
            number [dict get $data energy_fj $pin $edge] "the $edge energy of $pin in $path"
        }
    }
    dict for {state value} [dict get $data static_uw] {
        number $value "the static power in $path"
    }
}

# Return whether a cell is a fill cell, from its topology
proc liberty::is_fill {cell} {
    global gen_dir
    set path [file join $gen_dir cells $cell.tcl]
    if {![file readable $path]} {
        error "unknown cell '$cell'"
    }
    uplevel #0 [list source $path]
    return [expr {[info exists ::cells::${cell}::kind] && [set ::cells::${cell}::kind] eq "fill"}]
}

# Return a cell's width and height from its LEF view
proc liberty::size {cell} {
    variable build
    set path [file join $build lef $cell.lef]
    if {![file readable $path]} {
        error "no LEF view $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path has no SIZE"
    }
    return [list [number $width "width in $path"] [number $height "height in $path"]]
}

# Return a cell's area from its LEF view
proc liberty::area {cell} {
    lassign [size $cell] width height
    return [format %.4f [expr {$width * $height}]]
}

# Return values in ns or pF, as a quoted Liberty list
proc liberty::quoted {values scale} {
    return "\"[join [lmap value $values {format %.6g [expr {$value * $scale}]}] {, }]\""
}

# Return one Liberty table of ps values, slews by rows and loads by columns
proc liberty::table {name template slews loads rows indent} {
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) {\n"
    append text "$pad  index_1 ([quoted $slews 1e-3]) ;\n"
    append text "$pad  index_2 ([quoted $loads 1e-3]) ;\n"
    append text "$pad  values ( \\\n"
    set lines {}
    foreach row $rows {
        lappend lines "$pad    [quoted $row 1e-3]"
    }
    append text "[join $lines ", \\\n"] ) ;\n"
    append text "$pad}\n"
    return $text
}

# Return the timing sense of an arc from one pin of an input pair to an output function
proc liberty::sense {pin pair function} {
    set inverted [string match !* $function]
    set variable [string trimleft $function !]
    if {$variable ni $pair || $pin ni $pair} {
        error "the function $function does not use the pair $pair"
    }
    set positive [expr {($pin eq $variable) != $inverted}]
    return [expr {$positive ? "positive_unate" : "negative_unate"}]
}

# Return the Liberty group of a gate
proc liberty::gate {data area} {
    set cell [dict get $data cell]
    set slews [dict get $data slews_ps]
    set loads [dict get $data loads_ff]
    set template delay_[llength $slews]x[llength $loads]
    set static [dict get $data static_uw]
    set leakage [expr {([tcl::mathop::+ {*}[dict values $static]]) / [dict size $static]}]
    set text "  cell ($cell) {\n    area : $area ;\n"
    append text [format "    cell_leakage_power : %.1f ;\n" $leakage]
    dict for {state value} $static {
        append text "    leakage_power () {\n      when : \"$state\" ;\n      value : $value ;\n    }\n"
    }
    append text "    pg_pin (VCC) {\n      voltage_name : VCC ;\n      pg_type : primary_power ;\n    }\n"
    append text "    pg_pin (VEE) {\n      voltage_name : VEE ;\n      pg_type : primary_ground ;\n    }\n"
    set pair_pins [concat {*}[dict get $data pairs]]
    dict for {pin value} [dict get $data capacitance_ff] {
        append text "    pin ($pin) {\n      direction : input ;\n"
        append text [format "      capacitance : %.6g ;\n" [expr {$value * 1e-3}]]
        if {$pin in $pair_pins} {
            foreach edge {rise fall} {
                append text [format "      %s_capacitance : %.6g ;\n" $edge \
                    [expr {[dict get $data ${edge}_capacitance_ff $pin] * 1e-3}]]
            }
        }
        append text "      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n"
        if {$pin in $pair_pins} {
            append text "      internal_power () {\n"
            foreach edge {rise fall} {
                set energy [dict get $data energy_fj $pin $edge]
                append text [format "        %s_power (scalar) {\n          values (\"%.6g\") ;\n        }\n" \
                    $edge [expr {$energy * 1e-3}]]
            }
            append text "      }\n"
        }
        append text "    }\n"
    }
    foreach {output function} [dict get $data function] {
        append text "    pin ($output) {\n      direction : output ;\n      function : \"$function\" ;\n"
        append text "      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n"
        foreach pair [dict get $data pairs] {
            foreach pin $pair {
                append text "      timing () {\n        related_pin : \"$pin\" ;\n"
                append text "        timing_sense : [sense $pin $pair $function] ;\n"
                append text "        timing_type : combinational ;\n"
                foreach {group key} {cell_rise rise_delay_ps cell_fall fall_delay_ps
                        rise_transition rise_slew_ps fall_transition fall_slew_ps} {
                    append text [table $group $template $slews $loads [dict get $data table_$output $key] 8]
                }
                append text "      }\n"
            }
        }
        append text "    }\n"
    }
    append text "  }\n"
    return [list $text $template [llength $slews] [llength $loads]]
}

# Return the Liberty group of a cell with no logic
proc liberty::bias {data area} {
    set cell [dict get $data cell]
    set text "  cell ($cell) {\n    area : $area ;\n"
    append text [format "    cell_leakage_power : %.1f ;\n" [dict get $data static_uw]]
    append text "    pg_pin (VCC) {\n      voltage_name : VCC ;\n      pg_type : primary_power ;\n    }\n"
    append text "    pg_pin (VEE) {\n      voltage_name : VEE ;\n      pg_type : primary_ground ;\n    }\n"
    append text "    pin (VBN) {\n      direction : output ;\n"
    append text "      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n    }\n  }\n"
    return [list $text {} 0 0]
}

# Return the Liberty group of a fill cell, which no placer may use in place of logic
proc liberty::fill {cell} {
    variable vbn_ff_per_um
    set width [lindex [size $cell] 0]
    set text "  cell ($cell) {\n    area : [area $cell] ;\n"
    append text "    dont_use : true ;\n    is_filler_cell : true ;\n    cell_leakage_power : 0 ;\n"
    append text "    pg_pin (VCC) {\n      voltage_name : VCC ;\n      pg_type : primary_power ;\n    }\n"
    append text "    pg_pin (VEE) {\n      voltage_name : VEE ;\n      pg_type : primary_ground ;\n    }\n"
    append text "    pin (VBN) {\n      direction : input ;\n"
    append text [format "      capacitance : %.6g ;\n" [expr {$width * $vbn_ff_per_um * 1e-3}]]
    append text "      related_power_pin : VCC ;\n      related_ground_pin : VEE ;\n    }\n  }\n"
    return $text
}

# Return the whole library of one corner
proc liberty::library {corner cells} {
    variable library
    set groups {}
    set templates {}
    set conditions {}
    foreach cell $cells {
        if {[is_fill $cell]} {
            append groups [fill $cell]
            continue
        }
        set data [read_char $corner $cell]
        set here [list [dict get $data vdd] [dict get $data temp]]
        if {$conditions ne {} && $here ne $conditions} {
            error "$cell was characterised at $here, and another cell at $conditions"
        }
        set conditions $here
        lassign [[dict get $data kind] $data [area $cell]] text template rows columns
        append groups $text
        if {$template ne {}} {
            dict set templates $template [list $rows $columns]
        }
    }
    if {$conditions eq {}} {
        error "no characterised cell gives the conditions of corner $corner"
    }
    lassign $conditions vdd temp
    set text "/* Written by gen/liberty.tcl from build/char/$corner */\n"
    append text "library (${library}_$corner) {\n"
    append text "  technology (cmos) ;\n  delay_model : table_lookup ;\n"
    append text "  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1mA\" ;\n"
    append text "  pulling_resistance_unit : \"1kohm\" ;\n  leakage_power_unit : \"1uW\" ;\n"
    append text "  capacitive_load_unit (1, pf) ;\n"
    foreach edge {rise fall} {
        append text "  input_threshold_pct_$edge : 50 ;\n  output_threshold_pct_$edge : 50 ;\n"
        append text "  slew_lower_threshold_pct_$edge : 20 ;\n  slew_upper_threshold_pct_$edge : 80 ;\n"
    }
    append text "  slew_derate_from_library : 1.0 ;\n"
    append text "  nom_process : 1 ;\n  nom_voltage : $vdd ;\n  nom_temperature : $temp ;\n"
    append text "  operating_conditions ($corner) {\n    process : 1 ;\n    voltage : $vdd ;\n    temperature : $temp ;\n  }\n"
    append text "  default_operating_conditions : $corner ;\n"
    append text "  voltage_map (VCC, $vdd) ;\n  voltage_map (VEE, 0) ;\n"
    dict for {template size} $templates {
        append text "  lu_table_template ($template) {\n"
        append text "    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n"
        append text "  }\n"
    }
    append text $groups
    append text "}\n"
    return $text
}

# Write both corners, or neither
proc liberty::main {cells} {
    variable corners
    variable build
    variable library
    if {[llength $cells] == 0} {
        fail "usage: liberty.tcl CELL ..."
    }
    set texts {}
    foreach corner $corners {
        if {[catch {library $corner $cells} text]} {
            fail $text
        }
        dict set texts $corner $text
    }
    set folder [file join $build lib]
    file mkdir $folder
    dict for {corner text} $texts {
        set channel [open [file join $folder ${library}_$corner.lib.partial] w]
        puts -nonewline $channel $text
        close $channel
    }
    foreach corner $corners {
        set path [file join $folder ${library}_$corner.lib]
        file rename -force $path.partial $path
        puts "liberty: wrote $path"
    }
}

liberty::main $argv
