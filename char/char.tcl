#!/usr/bin/env tclsh
# Characterisation of a CML cell on its extracted netlist

set root [file dirname [file dirname [file normalize [info script]]]]
set limits_file [file join $root signoff weft_cml.limits.toml]
set config_file [file join $root signoff weft_cml.toml]
set extracted [file join $root build extracted]
set header "# Written by char/char.tcl from ngspice runs on build/extracted, for"

# table grid, with room for points added where a table bends
# The loads reach past a cml_buf's own FO4 input load plus 40 fF, and the slews past the
# slowest output edge of any table and the divider clock's 60 ps bound.
set slews_ps {10 30 70}
set loads_ff {5 20 50 100}

# point of the pin capacitance and the switching energy
set nominal_slew_ps 20
set nominal_load_ff 20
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

# Return the length of an edge's run after the ramp starts, in ps, for its input slew and load
proc settle_ps {slew load} {
    return [expr {$slew / 0.6 + 600.0 + 8.0 * $load}]
}

# Characterise every point of a list, each edge its own transient from the operating point of its start state
# An edge run shortly after another starts from a warmer npn13G2, whose self-heating settles over
# about 4.9 ns, so no transient holds two edges.
proc run_points {name settings cell description levels points} {
    set lines [deck_header $name $settings [list $cell [dict get $description fixture]]]
    lappend lines {*}[supplies $settings $description]
    lassign [lindex [dict get $description pairs] 0] true complement
    lassign [lindex [dict get $description outputs] 0] out out_n
    lassign [dict get $levels $true] in_low in_high
    set in_mid [expr {($in_low + $in_high) / 2.0}]
    set a [string tolower $true]
    set a_n [string tolower $complement]
    set y [string tolower $out]
    set y_n [string tolower $out_n]
    lappend lines "Va $a 0 pwl(0 $in_low 1 $in_low)" "Van $a_n 0 pwl(0 $in_high 1 $in_high)"
    lappend lines "xdut [string tolower [dict get $description ports]] $cell" "Cy $y 0 1f" "Cyn $y_n 0 1f"
    lappend lines ".control" "set num_threads=1"
    set start 100.0
    set index 0
    foreach point $points {
        lassign $point slew load
        set duration [expr {$slew / 0.6}]
        set settle [settle_ps $slew $load]
        set t0 [format %.6g [expr {$start * 1e-12}]]
        set t1 [format %.6g [expr {($start + $settle) * 1e-12}]]
        set settled [format %.6g [expr {($start + $settle - 1.0) * 1e-12}]]
        lappend lines "alter cy = [expr {$load * 1e-15}]" "alter cyn = [expr {$load * 1e-15}]"
        foreach {edge from to} [list rise $in_low $in_high fall $in_high $in_low] {
            lappend lines "alter @va\[pwl\] = \[ [ramp $from $to $start $duration] \]"
            lappend lines "alter @van\[pwl\] = \[ [ramp $to $from $start $duration] \]"

            # Cap the time step at 0.5 ps, which ngspice would otherwise hold at the 0.2 ps print step
            lappend lines "tran 0.2p $t1 0 0.5p"
            lappend lines "meas tran t_in when v($a)=$in_mid cross=1 from=$t0 to=$t1"

            # Take delays at 50 % and slews between 20 % and 80 % of each leg's own settled swing
            foreach {pin node} [list y $y yn $y_n] {
                lappend lines "meas tran s0_$pin find v($node) at=$t0"
                lappend lines "meas tran s1_$pin find v($node) at=$settled"
                lappend lines "let th50 = s0_$pin + 0.5 * (s1_$pin - s0_$pin)"
                lappend lines "meas tran t_$pin when v($node)=\$&th50 cross=1 from=$t0 to=$t1"
                lappend lines "let th20 = s0_$pin + 0.2 * (s1_$pin - s0_$pin)"
                lappend lines "let th80 = s0_$pin + 0.8 * (s1_$pin - s0_$pin)"
                lappend lines "meas tran l_$pin when v($node)=\$&th20 cross=1 from=$t0 to=$t1"
                lappend lines "meas tran h_$pin when v($node)=\$&th80 cross=1 from=$t0 to=$t1"
            }

            # Take the charge of each input and of the supply with the settled currents before and after
            foreach source {va van vcc} {
                lappend lines "meas tran q_$source integ i($source) from=$t0 to=$t1"
                lappend lines "meas tran i0_$source find i($source) at=$t0"
                lappend lines "meas tran i1_$source find i($source) at=$settled"
            }
            lappend lines "meas tran bias find v(vbn) at=$t0"
            set record "edge $index $edge \$&t_in"
            foreach word {t_y l_y h_y t_yn l_yn h_yn q_va i0_va i1_va q_van i0_van i1_van q_vcc i0_vcc i1_vcc bias} {
                append record " \$&$word"
            }
            lappend lines "echo \"$record\"" "destroy all"
        }
        incr index
    }
    lappend lines "echo done" ".endc" ".end"
    set output [simulate $name [join $lines \n]\n]

    # Parse each point and edge
    set results {}
    set swing [expr {$in_high - $in_low}]
    set vdd [dict get $settings vdd]
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "edge"} {
            continue
        }
        if {[llength $words] != 20} {
            fail "$name.log has a garbled edge line: $line"
        }
        foreach word [lrange $words 3 end] {
            if {![finite $word]} {
                fail "$name.log: a crossing or integral is missing or not a number: $line"
            }
        }
        lassign $words tag index edge t_in t_y l_y h_y t_yn l_yn h_yn q_va i0_va i1_va q_van i0_van i1_van \
            q_vcc i0_vcc i1_vcc bias
        lassign [lindex $points $index] slew load
        set t0 [expr {$start * 1e-12}]
        set t1 [expr {($start + [settle_ps $slew $load]) * 1e-12}]
        set before [expr {$t_in - $t0}]
        set after [expr {$t1 - $t_in}]
        set result [dict create \
            delay_y [expr {($t_y - $t_in) * 1e12}] slew_y [expr {abs($h_y - $l_y) * 1e12}] \
            delay_yn [expr {($t_yn - $t_in) * 1e12}] slew_yn [expr {abs($h_yn - $l_yn) * 1e12}] \
            charge_true_ff [expr {abs($q_va - $i0_va * $before - $i1_va * $after) / $swing * 1e15}] \
            charge_complement_ff [expr {abs($q_van - $i0_van * $before - $i1_van * $after) / $swing * 1e15}] \
            energy_fj [expr {-$vdd * ($q_vcc - $i0_vcc * $before - $i1_vcc * $after) * 1e15}] \
            start_uw [expr {-$vdd * $i0_vcc * 1e6}] bias $bias]
        dict set results $index $edge $result
    }
    for {set i 0} {$i < [llength $points]} {incr i} {
        foreach edge {rise fall} {
            if {![dict exists $results $i $edge]} {
                fail "$name.log has no result for point $i ([lindex $points $i]), $edge edge"
            }
        }
    }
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

# Return the middle of two index values, in the form that a key of the found points takes
proc middle {x0 x1} {
    return [format %g [expr {($x0 + $x1) / 2.0}]]
}

# Tell whether a probe in the middle of its neighbours lies off the line or surface that they span
# The neighbours are two ends of an interval or four corners of a cell, which weigh the same at the middle.
proc bends {probe neighbours} {
    global bend_share bend_floor_ps
    foreach key {delay_y slew_y delay_yn slew_yn} {
        foreach edge {rise fall} {
            set sum 0.0
            foreach neighbour $neighbours {
                set sum [expr {$sum + [dict get $neighbour $edge $key]}]
            }
            set line [expr {$sum / [llength $neighbours]}]
            set value [dict get $probe $edge $key]
            if {abs($value - $line) > max($bend_share * abs($value), $bend_floor_ps)} {
                return 1
            }
        }
    }
    return 0
}

# Return the probes of a grid, each its kind, its point and the points that it lies between
# An axis probe lies in the middle of an interval of one axis, through the second value of the other.
# A centre probe lies in the middle of a cell of the grid.
proc grid_probes {slews loads} {
    set middle_slew [lindex $slews 1]
    set middle_load [lindex $loads 1]
    set probes {}
    for {set j 1} {$j < [llength $loads]} {incr j} {
        set l0 [lindex $loads $j-1]
        set l1 [lindex $loads $j]
        lappend probes [list load [list $middle_slew [middle $l0 $l1]] [list [list $middle_slew $l0] [list $middle_slew $l1]]]
    }
    for {set i 1} {$i < [llength $slews]} {incr i} {
        set s0 [lindex $slews $i-1]
        set s1 [lindex $slews $i]
        lappend probes [list slew [list [middle $s0 $s1] $middle_load] [list [list $s0 $middle_load] [list $s1 $middle_load]]]
    }
    for {set i 1} {$i < [llength $slews]} {incr i} {
        for {set j 1} {$j < [llength $loads]} {incr j} {
            set s0 [lindex $slews $i-1]
            set s1 [lindex $slews $i]
            set l0 [lindex $loads $j-1]
            set l1 [lindex $loads $j]
            lappend probes [list centre [list [middle $s0 $s1] [middle $l0 $l1]] \
                [list [list $s0 $l0] [list $s0 $l1] [list $s1 $l0] [list $s1 $l1]]]
        }
    }
    return $probes
}

# Return the slews and loads of a grid with the index values that its bending probes add
# An axis probe that bends adds its own value, and a centre probe that bends adds both of its values.
proc refine {slews loads probes found} {
    foreach probe $probes {
        lassign $probe kind here neighbours
        set around [lmap point $neighbours {dict get $found $point}]
        if {![bends [dict get $found $here] $around]} {
            continue
        }
        lassign $here slew load
        switch -- $kind {
            load {
                puts "  the load axis bends at $load fF; adding $load fF"
                lappend loads $load
            }
            slew {
                puts "  the slew axis bends at $slew ps; adding $slew ps"
                lappend slews $slew
            }
            centre {
                puts "  the cell around $slew ps and $load fF bends at its centre; adding $slew ps and $load fF"
                lappend slews $slew
                lappend loads $load
            }
        }
    }
    return [list [lsort -real -unique $slews] [lsort -real -unique $loads]]
}

# Characterise a cell at a corner
proc characterise {cell corner} {
    global cells slews_ps loads_ff nominal_slew_ps nominal_load_ff root header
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

    # Run the grid, its probes and the nominal point
    set points {}
    foreach slew $slews_ps {
        foreach load $loads_ff {
            lappend points [list $slew $load]
        }
    }
    set probes [grid_probes $slews_ps $loads_ff]
    foreach probe $probes {
        lappend points [lindex $probe 1]
    }
    set nominal [list $nominal_slew_ps $nominal_load_ff]
    lappend points $nominal
    set unique {}
    foreach point $points {
        dict set unique $point {}
    }
    set points [lsort -real -index 0 [lsort -real -index 1 [dict keys $unique]]]
    set results [run_points grid $settings $cell $description $levels $points]
    set found {}
    foreach point $points {
        dict set found $point [dict get $results [dict size $found]]
    }

    # Add the index values of the probes that bend
    lassign [refine $slews_ps $loads_ff $probes $found] slews loads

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

    # Take the pin capacitance, static power and switching energy at the nominal point
    # The pair's rising edge raises the true pin and lowers its complement, and its falling edge the reverse.
    set middle [dict get $found $nominal]
    lassign [lindex [dict get $description pairs] 0] true complement
    set rising [dict get $middle rise]
    set falling [dict get $middle fall]
    set rise_capacitance [dict create $true [dict get $rising charge_true_ff] $complement [dict get $falling charge_complement_ff]]
    set fall_capacitance [dict create $true [dict get $falling charge_true_ff] $complement [dict get $rising charge_complement_ff]]
    set energy [dict create \
        $true [list rise [format %.3f [dict get $rising energy_fj]] fall [format %.3f [dict get $falling energy_fj]]] \
        $complement [list rise [format %.3f [dict get $falling energy_fj]] fall [format %.3f [dict get $rising energy_fj]]]]

    # Write the characterisation
    append text "    slews_ps [list $slews]\n    loads_ff [list $loads]\n"
    append text "    nominal {slew_ps $nominal_slew_ps load_ff $nominal_load_ff}\n"
    append text "    pairs [list [dict get $description pairs]]\n    function [list [dict get $description function]]\n"
    dict for {pin entry} $tables {
        append text "    table_$pin {\n"
        dict for {key rows} $entry {
            append text "        $key [list $rows]\n"
        }
        append text "    }\n"
    }
    set vbn_ff [bias_capacitance $settings $cell $description $levels [dict get $rising bias]]
    set means {}
    foreach pin [list $true $complement] {
        lappend means $pin [format %.3f [expr {([dict get $rise_capacitance $pin] + [dict get $fall_capacitance $pin]) / 2.0}]]
    }
    append text "    capacitance_ff {$means VBN [format %.3f $vbn_ff]}\n"
    foreach {key values} [list rise_capacitance_ff $rise_capacitance fall_capacitance_ff $fall_capacitance] {
        append text "    $key {[join [lmap {pin value} $values {format "%s %.3f" $pin $value}]]}\n"
    }
    append text [format "    static_uw {%s %.1f %s %.1f}\n" "$true&!$complement" [dict get $falling start_uw] \
        "!$true&$complement" [dict get $rising start_uw]]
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

# Run one cell at one corner, unless the file is read by another script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK)] || $::env(PDK) ne "ihp-sg13g2"} {
        fail "PDK must be ihp-sg13g2"
    }
    if {[llength $argv] != 2} {
        fail "usage: char.tcl CELL CORNER"
    }
    characterise {*}$argv
}
