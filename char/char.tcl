#!/usr/bin/env tclsh
# Characterisation of a CML cell on its extracted netlist

set root [file dirname [file dirname [file normalize [info script]]]]
set limits_file [file join $root signoff weft_cml.limits.toml]
set config_file [file join $root signoff weft_cml.toml]
set extracted [file join $root build extracted]
set header "# Written by char/char.tcl from ngspice runs on build/extracted, for"

# table grid, with room for points added where a table bends
set slews_ps {10 20 40}
set loads_ff {5 20 50}
set bend_share 0.02
set bend_floor_ps 0.2

# cells that the characteriser knows: input pairs, output pairs and the fixture
set cells {
    cml_bias {
        kind bias
        ports {VBN VCC VEE}
    }
    cml_buf {
        kind gate
        pairs {{A A_N}}
        outputs {{Y Y_N}}
        function {Y A Y_N !A}
        ports {A A_N Y Y_N VBN VCC VEE}
        fixture cml_bias
    }
}

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

# Tell whether a text is a finite number
proc finite {text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text] || abs($text) > 1e200} {
        return 0
    }
    return 1
}

# Read the [[NAME]] blocks of a TOML file whose key names a value, as a dict of dicts
proc toml_blocks {path section key wanted} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set blocks {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside && [dict exists $current $key]} {
                dict set blocks [string trim [dict get $current $key] \"] $current
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> name value]} {
            dict set current $name [string trim $value]
        }
    }
    if {$inside && [dict exists $current $key]} {
        dict set blocks [string trim [dict get $current $key] \"] $current
    }
    if {![dict exists $blocks $wanted]} {
        fail "$path has no \[\[$section\]\] with $key = \"$wanted\""
    }
    return [dict get $blocks $wanted]
}

# Return the settings of a corner from the specification's limits
proc corner_settings {corner} {
    global limits_file
    set block [toml_blocks $limits_file corner name $corner]
    set settings {}
    foreach name {process hbt res cap vdd temp} {
        if {![dict exists $block $name]} {
            fail "corner $corner in $limits_file has no $name"
        }
        dict set settings $name [string trim [dict get $block $name] \"]
    }
    foreach name {vdd temp} {
        if {![finite [dict get $settings $name]]} {
            fail "corner $corner has $name = [dict get $settings $name]"
        }
    }
    return $settings
}

# Return the low and high voltage of each pin's levels in the sign-off configuration
proc pin_levels {cell vdd} {
    global config_file
    set block [toml_blocks $config_file cell name $cell]
    if {![dict exists $block levels]} {
        fail "$cell in $config_file states no levels"
    }
    set text [dict get $block levels]
    set levels {}
    foreach {all pin low high} [regexp -all -inline {(\w+)\s*=\s*\[\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\]} $text] {
        set pair {}
        foreach expression [list $low $high] {
            if {![regexp {^vdd(\s*-\s*[0-9.]+)?$} $expression]} {
                fail "$cell levels: '$expression' is not vdd or vdd less a number"
            }
            lappend pair [expr [string map [list vdd $vdd] $expression]]
        }
        dict set levels $pin $pair
    }
    return $levels
}

# Write a deck, run ngspice on it in the run folder, and return its echoed records
proc simulate {name text} {
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel
    puts "  ngspice $name.sp"
    if {[catch {exec timeout 1200 ngspice -b $name.sp > $name.log 2> $name.err} message]} {
        fail "ngspice failed on $name.sp in [pwd]: $message"
    }
    set channel [open $name.log]
    set output [read $channel]
    close $channel
    set channel [open $name.err]
    set notes [read $channel]
    close $channel
    foreach line [split "$output\n$notes" \n] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|timestep too small|doAnalyses|meas.*failed} $line]} {
            fail "ngspice reported on $name.sp in [pwd]: $line"
        }
    }
    if {[lsearch -exact [split $output \n] done] < 0} {
        fail "$name.sp did not run to its end ([pwd]/$name.log)"
    }
    return $output
}

# Return the deck header: models, options and the extracted netlists of some cells
proc deck_header {name settings netlists} {
    global extracted
    set vdd [dict get $settings vdd]
    set lines [list "* $name, [dict get $settings process], $vdd V, [dict get $settings temp] degC"]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    lappend lines ".lib $models/cornerMOSlv.lib mos_[dict get $settings process]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $settings hbt]"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $settings res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $settings cap]"
    lappend lines ".temp [dict get $settings temp]" ".option seed=1 method=gear reltol=1e-4"
    foreach netlist $netlists {
        set path [file join $extracted $netlist.spice]
        if {![file readable $path]} {
            fail "no extracted netlist $path (run 'make extract' first)"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Return the supplies and the fixture on VBN
# The cell and its fixture have their own sources, so the cell's supply current is its own.
proc supplies {settings description} {
    set vdd [dict get $settings vdd]
    return [list "Vcc vcc 0 $vdd" "Vbias vccb 0 $vdd" "Vee vee 0 0" "xbias vbn vccb vee [dict get $description fixture]"]
}

# Return the PWL points of a straight ramp between two levels, starting at a time
proc ramp {from to start duration} {
    return [format "0 %.6g %.6g %.6g %.6g %.6g 1 %.6g" $from [expr {$start * 1e-12}] $from \
        [expr {($start + $duration) * 1e-12}] $to $to]
}

# Characterise every point of a grid in one deck, both edges of each
proc run_points {name settings cell description levels points} {
    set lines [deck_header $name $settings [list $cell [dict get $description fixture]]]
    lappend lines {*}[supplies $settings $description]
    lassign [lindex [dict get $description pairs] 0] true complement
    lassign [lindex [dict get $description outputs] 0] out out_n
    lassign [dict get $levels $true] in_low in_high
    set in_mid [expr {($in_low + $in_high) / 2.0}]
    set ports [dict get $description ports]
    set nodes [string tolower $ports]
    lappend lines "Va [string tolower $true] 0 pwl(0 $in_low 1 $in_low)" "Van [string tolower $complement] 0 pwl(0 $in_high 1 $in_high)"
    lappend lines "xdut $nodes $cell" "Cy [string tolower $out] 0 1f" "Cyn [string tolower $out_n] 0 1f"
    lappend lines ".control" "set num_threads=1"

    # Run each point as one transient from the state with the true input low, rising and then falling
    # A fresh operating point with the true input high failed to converge at ss on one layout.
    set start 100.0
    set index 0
    set y [string tolower $out]
    set y_n [string tolower $out_n]
    foreach point $points {
        lassign $point slew load
        set duration [expr {$slew / 0.6}]
        set settle [expr {$duration + 600.0 + 8.0 * $load}]
        set t0 [format %.6g [expr {$start * 1e-12}]]
        set t1 [format %.6g [expr {($start + $settle) * 1e-12}]]
        set t2 [format %.6g [expr {($start + 2.0 * $settle) * 1e-12}]]
        set a [format "0 %.6g %s %.6g %.6g %.6g %s %.6g %.6g %.6g 1 %.6g" $in_low $t0 $in_low \
            [expr {($start + $duration) * 1e-12}] $in_high $t1 $in_high \
            [expr {($start + $settle + $duration) * 1e-12}] $in_low $in_low]
        set a_n [format "0 %.6g %s %.6g %.6g %.6g %s %.6g %.6g %.6g 1 %.6g" $in_high $t0 $in_high \
            [expr {($start + $duration) * 1e-12}] $in_low $t1 $in_low \
            [expr {($start + $settle + $duration) * 1e-12}] $in_high $in_high]
        lappend lines "alter @va\[pwl\] = \[ $a \]" "alter @van\[pwl\] = \[ $a_n \]"
        lappend lines "alter cy = [expr {$load * 1e-15}]" "alter cyn = [expr {$load * 1e-15}]"
        lappend lines "tran 0.2p $t2"
        lappend lines "meas tran static_low find i(vcc) at=$t0" "meas tran bias find v(vbn) at=$t0"
        foreach {edge from to} [list rise $t0 $t1 fall $t1 $t2] {
            set settled [format %.6g [expr {$to - 1e-12}]]
            lappend lines "meas tran t_in when v([string tolower $true])=$in_mid cross=1 from=$from to=$to"

            # Take delays at 50 % and slews between 20 % and 80 % of each leg's own settled swing
            foreach {pin node} [list y $y yn $y_n] {
                lappend lines "meas tran s0_$pin find v($node) at=$from"
                lappend lines "meas tran s1_$pin find v($node) at=$settled"
                lappend lines "let th50 = s0_$pin + 0.5 * (s1_$pin - s0_$pin)"
                lappend lines "meas tran t_$pin when v($node)=\$&th50 cross=1 from=$from to=$to"
                lappend lines "let th20 = s0_$pin + 0.2 * (s1_$pin - s0_$pin)"
                lappend lines "let th80 = s0_$pin + 0.8 * (s1_$pin - s0_$pin)"
                lappend lines "meas tran l_$pin when v($node)=\$&th20 cross=1 from=$from to=$to"
                lappend lines "meas tran h_$pin when v($node)=\$&th80 cross=1 from=$from to=$to"
            }

            # Take the input charge less the base current that flows once the pair has switched
            lappend lines "meas tran q_in integ i(va) from=$from to=$to"
            lappend lines "meas tran i_base find i(va) at=$settled"
            lappend lines "meas tran i_supply find i(vcc) at=$settled"
            lappend lines "meas tran q_vcc integ i(vcc) from=$from to=$to"
            lappend lines "echo \"point $index $edge \$&t_in \$&t_y \$&l_y \$&h_y \$&t_yn \$&l_yn \$&h_yn \$&q_in \$&q_vcc \$&i_base \$&i_supply\""
        }
        lappend lines "echo \"static 0 \$&static_low \$&bias\""
        lappend lines "destroy all"
        incr index
    }
    lappend lines "echo done" ".endc" ".end"
    set output [simulate $name [join $lines \n]\n]

    # Parse each point and edge
    set results {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "point"} {
            if {[llength $words] != 14} {
                fail "$name.log has a garbled point line: $line"
            }
            foreach word [lrange $words 3 end] {
                if {![finite $word]} {
                    fail "$name.log: a crossing or integral is missing or not a number: $line"
                }
            }
            lassign $words tag index edge t_in t_y l_y h_y t_yn l_yn h_yn q_in q_vcc i_base i_supply
            lassign [lindex $points $index] slew load
            set window [expr {($slew / 0.6 + 600.0 + 8.0 * $load) * 1e-12}]
            set swing [expr {$in_high - $in_low}]
            dict set results $index $edge [dict create \
                delay_y [expr {($t_y - $t_in) * 1e12}] slew_y [expr {abs($h_y - $l_y) * 1e12}] \
                delay_yn [expr {($t_yn - $t_in) * 1e12}] slew_yn [expr {abs($h_yn - $l_yn) * 1e12}] \
                charge_ff [expr {abs($q_in - $i_base * $window) / $swing * 1e15}] \
                supply_fc [expr {-($q_vcc - $i_supply * $window) * 1e15}] settled_a [expr {-$i_supply}]]
        } elseif {[lindex $words 0] eq "static"} {
            if {[llength $words] != 4 || ![finite [lindex $words 3]]} {
                fail "$name.log has a garbled static line: $line"
            }
            if {[lindex $words 1] eq "0"} {
                if {![finite [lindex $words 2]]} {
                    fail "$name.log has a garbled static line: $line"
                }
                dict set results static 0 [expr {-[lindex $words 2] * 1e3}]
            }
            dict set results vbn [lindex $words 3]
        }
    }
    for {set i 0} {$i < [llength $points]} {incr i} {
        foreach edge {rise fall} {
            if {![dict exists $results $i $edge]} {
                fail "$name.log has no result for point $i ([lindex $points $i]), $edge edge"
            }
        }
    }

    # Take the true-input-high state's current where the rising edge of the first point settled
    if {![dict exists $results static 0]} {
        fail "$name.log has no static current"
    }
    dict set results static 1 [expr {[dict get $results 0 rise settled_a] * 1e3}]
    return $results
}

# Return the small-signal capacitance of the bias pin at its operating point, in fF
proc bias_capacitance {settings cell description levels vbn} {
    set lines [deck_header vbn $settings [list $cell]]
    lappend lines "Vcc vcc 0 [dict get $settings vdd]" "Vee vee 0 0"
    lassign [lindex [dict get $description pairs] 0] true complement
    lassign [dict get $levels $true] in_low in_high
    set nodes [string map {vbn vbnd} [string tolower [dict get $description ports]]]
    lappend lines "Va [string tolower $true] 0 $in_low" "Van [string tolower $complement] 0 $in_high"
    lappend lines "Vbn vbnd 0 dc $vbn ac 1" "xdut $nodes $cell"
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e9 1e9"
    lappend lines "let cbias = imag(-i(vbn)) / (2 * 3.14159265358979 * 1e9)" "echo \"bias \$&cbias\"" \
        "echo done" ".endc" ".end"
    set output [simulate vbn [join $lines \n]\n]
    set found [regexp -all -inline -line {^bias (\S+)$} $output]
    if {[llength $found] != 2 || ![finite [lindex $found 1]] || [lindex $found 1] <= 0} {
        fail "vbn.log gives no bias pin capacitance"
    }
    return [expr {[lindex $found 1] * 1e15}]
}

# Characterise the static supply current of a cell that has no logic
proc characterise_bias {cell corner settings} {
    set vdd [dict get $settings vdd]
    set lines [deck_header static $settings [list $cell]]
    lappend lines "Vcc vcc 0 $vdd" "Vee vee 0 0" "xdut vbn vcc vee $cell"
    lappend lines ".control" "set num_threads=1" "op" "let static = -i(vcc)" "let bias = v(vbn)" \
        "echo \"static \$&static \$&bias\"" "echo done" ".endc" ".end"
    set output [simulate static [join $lines \n]\n]
    set found [regexp -all -inline -line {^static (\S+) (\S+)$} $output]
    if {[llength $found] != 3 || ![finite [lindex $found 1]] || ![finite [lindex $found 2]]} {
        fail "static.log gives no supply current"
    }
    return [list static_uw [format %.1f [expr {$vdd * [lindex $found 1] * 1e6}]] \
        vbn_v [format %.4f [lindex $found 2]]]
}

# Return a linear interpolation at x between two points
proc between {x x0 y0 x1 y1} {
    return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

# Tell whether a probe lies off the straight line between its neighbours
proc bends {probe low high x x0 x1} {
    global bend_share bend_floor_ps
    foreach key {delay_y slew_y delay_yn slew_yn} {
        foreach edge {rise fall} {
            set line [between $x $x0 [dict get $low $edge $key] $x1 [dict get $high $edge $key]]
            set value [dict get $probe $edge $key]
            if {abs($value - $line) > max($bend_share * abs($value), $bend_floor_ps)} {
                return 1
            }
        }
    }
    return 0
}

# Characterise a cell at a corner
proc characterise {cell corner} {
    global cells slews_ps loads_ff root header
    if {![dict exists $cells $cell]} {
        fail "unknown cell '$cell' (known: [join [dict keys $cells] {, }])"
    }
    if {$corner ni {tt ss}} {
        fail "unknown corner '$corner' (known: tt, ss)"
    }
    set description [dict get $cells $cell]
    set settings [corner_settings $corner]
    set vdd [dict get $settings vdd]
    set folder [file join $root build run char_${cell}_$corner]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    cd $folder
    puts "char $cell $corner: $vdd V, [dict get $settings temp] degC, in $folder"
    set text "$header $cell $corner\nset char \{\n"
    append text "    cell $cell\n    kind [dict get $description kind]\n    corner $corner\n"
    append text "    vdd $vdd\n    temp [dict get $settings temp]\n"
    if {[dict get $description kind] eq "bias"} {
        dict for {key value} [characterise_bias $cell $corner $settings] {
            append text "    $key $value\n"
        }
        write_char $cell $corner "$text\}\n"
        return
    }
    set levels [pin_levels $cell $vdd]
    foreach pair [concat [dict get $description pairs] [dict get $description outputs]] {
        foreach pin $pair {
            if {![dict exists $levels $pin]} {
                fail "$cell states no levels for $pin"
            }
        }
    }

    # Run the grid and one probe in each interval of each axis, through the middle of the other
    set points {}
    foreach slew $slews_ps {
        foreach load $loads_ff {
            lappend points [list $slew $load]
        }
    }
    set middle_slew [lindex $slews_ps 1]
    set middle_load [lindex $loads_ff 1]
    set probes {}
    for {set i 1} {$i < [llength $loads_ff]} {incr i} {
        set x0 [lindex $loads_ff $i-1]
        set x1 [lindex $loads_ff $i]
        lappend probes [list load [expr {($x0 + $x1) / 2.0}] $x0 $x1]
        lappend points [list $middle_slew [expr {($x0 + $x1) / 2.0}]]
    }
    for {set i 1} {$i < [llength $slews_ps]} {incr i} {
        set x0 [lindex $slews_ps $i-1]
        set x1 [lindex $slews_ps $i]
        lappend probes [list slew [expr {($x0 + $x1) / 2.0}] $x0 $x1]
        lappend points [list [expr {($x0 + $x1) / 2.0}] $middle_load]
    }
    set results [run_points grid $settings $cell $description $levels $points]
    set found {}
    foreach point $points {
        dict set found $point [dict get $results [llength [dict keys $found]]]
    }

    # Add each probe that lies off the line as a new index point
    set slews $slews_ps
    set loads $loads_ff
    foreach probe $probes {
        lassign $probe axis x x0 x1
        if {$axis eq "load"} {
            set keys [list [list $middle_slew $x0] [list $middle_slew $x1] [list $middle_slew $x]]
        } else {
            set keys [list [list $x0 $middle_load] [list $x1 $middle_load] [list $x $middle_load]]
        }
        lassign $keys low high here
        if {[bends [dict get $found $here] [dict get $found $low] [dict get $found $high] $x $x0 $x1]} {
            puts "  the $axis axis bends between $x0 and $x1; adding $x"
            if {$axis eq "load"} {
                lappend loads $x
            } else {
                lappend slews $x
            }
        }
    }
    set slews [lsort -real $slews]
    set loads [lsort -real $loads]

    # Run the points that the added index values need
    set missing {}
    foreach slew $slews {
        foreach load $loads {
            if {![dict exists $found [list $slew $load]]} {
                lappend missing [list $slew $load]
            }
        }
    }
    if {[llength $missing] > 0} {
        set more [run_points added $settings $cell $description $levels $missing]
        set i 0
        foreach point $missing {
            dict set found $point [dict get $more $i]
            incr i
        }
        dict set results static [dict get $more static]
    }

    # Collect the tables, slews by rows and loads by columns
    lassign [lindex [dict get $description outputs] 0] out out_n
    set tables {}
    foreach {pin key} [list $out y $out_n yn] {
        foreach edge {rise fall} {
            set delays {}
            set transitions {}
            foreach slew $slews {
                set delay_row {}
                set slew_row {}
                foreach load $loads {
                    set result [dict get $found [list $slew $load]]
                    lappend delay_row [format %.3f [dict get $result $edge delay_$key]]
                    lappend slew_row [format %.3f [dict get $result $edge slew_$key]]
                }
                lappend delays $delay_row
                lappend transitions $slew_row
            }
            set output_edge [expr {$pin eq $out ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
            dict set tables $pin ${output_edge}_delay_ps $delays
            dict set tables $pin ${output_edge}_slew_ps $transitions
        }
    }

    # Take the pin capacitance, static power and switching energy at the middle point
    set middle [dict get $found [list $middle_slew $middle_load]]
    set capacitance [expr {([dict get $middle rise charge_ff] + [dict get $middle fall charge_ff]) / 2.0}]
    set static_state {}
    foreach state {1 0} {
        dict set static_state $state [expr {$vdd * [dict get $results static $state] * 1000.0}]
    }
    set leakage [expr {([dict get $static_state 1] + [dict get $static_state 0]) / 2.0}]
    # Take the switching energy as the supply charge above the settled current, times VCC
    set energy {}
    foreach edge {rise fall} {
        dict set energy $edge [format %.3f [expr {$vdd * [dict get $middle $edge supply_fc]}]]
    }

    # Write the characterisation
    append text "    slews_ps [list $slews]\n    loads_ff [list $loads]\n"
    append text "    pairs [list [dict get $description pairs]]\n    function [list [dict get $description function]]\n"
    dict for {pin entry} $tables {
        append text "    table_$pin {\n"
        dict for {key rows} $entry {
            append text "        $key [list $rows]\n"
        }
        append text "    }\n"
    }
    lassign [lindex [dict get $description pairs] 0] true complement
    append text [format "    capacitance_ff {%s %.3f %s %.3f VBN %.3f}\n" $true $capacitance $complement \
        $capacitance [bias_capacitance $settings $cell $description $levels [dict get $results vbn]]]
    append text [format "    static_uw {%s %.1f %s %.1f}\n" "$true&!$complement" [dict get $static_state 1] \
        "!$true&$complement" [dict get $static_state 0]]
    append text "    energy_fj [list $energy]\n"
    write_char $cell $corner "$text\}\n"
}

# Write a characterisation file through a temporary name
proc write_char {cell corner text} {
    global root
    set path [file join $root build char $corner $cell.tcl]
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
    puts "char $cell $corner: wrote $path"
}

# Run one cell at one corner
if {![info exists ::env(PDK)] || $::env(PDK) ne "ihp-sg13g2"} {
    fail "PDK must be ihp-sg13g2"
}
if {[llength $argv] != 2} {
    fail "usage: char.tcl CELL CORNER"
}
characterise {*}$argv
