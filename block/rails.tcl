# Rail-current check
# Usage: PDK=ihp-sg13g2 WEFT_BLOCK=build/block/chain.def openroad -exit -no_init block/rails.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set rating_ma 2.77
set metal1_rating_ma 1.2
set rail_width_um 2.40

source [file join [file dirname [file normalize [info script]]] load.tcl]

proc number {value what} {
    if {![string is double -strict $value] || $value <= 0} { error "$what is not a positive number ($value)" }
    return $value
}


# Evaluate a data file in a safe interpreter and return one variable
proc read_data {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    try {
        $child eval $text
        return [$child eval [list set $name]]
    } finally {
        interp delete $child
    }
}

# Find a master's supply current in mA, from the characterisation or the size file
proc cell_current {master} {
    set char_folder [setting WEFT_CHAR $::root/build/char]
    set size_folder [setting WEFT_SIZE $::root/build/size]
    set current 0.0
    set sources {}
    foreach corner {tt ss} {
        set path $char_folder/$corner/$master.tcl
        if {![file exists $path]} { continue }

        # Take the largest input state, because a gate's static power can differ between states
        if {[catch {
            set char [read_data $path char]
            set vdd [number [dict get $char vdd] "vdd"]
            set powers [dict get $char static_uw]
            if {[llength $powers] > 1} { set powers [dict values $powers] }
            set power 0.0
            foreach value $powers { set power [expr {max($power, [number $value "static_uw"])}] }
        } message]} { error "unreadable $path ($message)" }
        set current [expr {max($current, $power / $vdd / 1000.0)}]
        lappend sources "$corner $power uW at $vdd V"
    }
    if {$sources ne ""} {
        puts [format "rails: %s draws %.4f mA (%s)" $master $current [join $sources ", "]]
        return $current
    }
    set path $size_folder/$master.tcl
    if {![file exists $path]} { error "no supply current for $master (no $char_folder/tt/$master.tcl, ss or $path)" }
    if {[catch {number [dict get [read_data $path size] tail_ma] "tail_ma"} current]} {
        error "unreadable $path ($current)"
    }
    puts [format "rails: %s draws %.4f mA from the size file's tail current" $master $current]
    return $current
}

# Walk a rail piece from xl to xr, with the current flowing left at xl, and return its largest current
proc largest_current {xl xr left loads} {
    set running $left
    set largest 0.0
    foreach load [lsort -real -index 0 $loads] {
        lassign $load x current
        if {$x >= $xr} { break }
        if {$x > $xl} { set largest [expr {max($largest, abs($running))}] }
        set running [expr {$running - $current}]
    }
    return [expr {max($largest, abs($running))}]
}

# Find a Metal3 to Metal4 and a Metal4 to Metal5 via of the net at a point
proc landed {vias net x y} {
    set found {}
    foreach via $vias {
        lassign $via via_net layers x0 y0 x1 y1
        if {$via_net eq $net && $x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} { lappend found $layers }
    }
    return [expr {{Metal3 Metal4} in $found && {Metal4 Metal5} in $found}]
}

proc check {} {
    set block [load_block $::root rails]
    set tech [[ord::get_db] getTech]
    set dbu [$block getDbUnitsPerMicron]

    # Rate the stacked rail from the sheet resistances of Metal1 and Metal3
    set metal1 [expr {1.0 / [[$tech findLayer Metal1] getResistance]}]
    set metal3 [expr {1.0 / [[$tech findLayer Metal3] getResistance]}]
    set share [expr {$metal1 / ($metal1 + $metal3)}]
    puts [format "rails: Metal1 carries %.1f %% of a stacked rail, rating %.2f mA" [expr {100 * $share}] $::rating_ma]
    if {$::metal1_rating_ma / $share < $::rating_ma} { error "the technology LEF rates the rail below $::rating_ma mA" }

    # Collect row edges and their extent
    set edges [dict create]
    foreach row [$block getRows] {
        set box [$row getBBox]
        foreach y [list [$box yMin] [$box yMax]] {
            lassign [expr {[dict exists $edges $y] ? [dict get $edges $y] : [list [$box xMin] [$box xMax]]}] x0 x1
            dict set edges $y [list [expr {min($x0, [$box xMin])}] [expr {max($x1, [$box xMax])}]]
        }
    }
    if {[dict size $edges] == 0} { error "no rows in the block" }

    # Collect followpin lines, Metal5 straps and vias of the supply nets
    set lines {}
    set straps {}
    set vias {}
    set rail_width [expr {round($::rail_width_um * $dbu)}]
    foreach net [$block getNets] {
        if {[$net getSigType] ni {POWER GROUND}} { continue }
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia]} {
                    set via [expr {[$box getTechVia] ne "NULL" ? [$box getTechVia] : [$box getBlockVia]}]
                    set layers [list [[$via getBottomLayer] getName] [[$via getTopLayer] getName]]
                    lappend vias [list [$net getName] $layers [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                    continue
                }
                set layer [[$box getTechLayer] getName]
                if {$layer in {Metal1 Metal3} && [$box getDX] > [$box getDY] && [$box getDY] >= $rail_width} {
                    lappend lines [list [$net getName] $layer [expr {([$box yMin] + [$box yMax]) / 2}]]
                } elseif {$layer eq "Metal5" && [$box getDY] > [$box getDX]} {
                    lappend straps [list [$net getName] [expr {([$box xMin] + [$box xMax]) / 2}] [$box yMin] [$box yMax]]
                }
            }
        }
    }
    if {$straps eq ""} { error "no Metal5 straps on the supply nets" }

    # Name each row edge's rail and find the straps that cross it
    set rails [dict create]
    foreach y [lsort -integer [dict keys $edges]] {
        set nets {}
        set at [expr {double($y) / $dbu}]
        foreach line $lines {
            lassign $line net layer line_y
            if {$line_y == $y && $layer eq "Metal1" && [list $net Metal3 $y] in $lines} { lappend nets $net }
        }
        set nets [lsort -unique $nets]
        if {[llength $nets] != 1} {
            error "row edge at y = $at um needs one stacked Metal1 and Metal3 rail of $::rail_width_um um, found {$nets}"
        }
        lassign [dict get $edges $y] x0 x1
        set crossing {}
        foreach strap $straps {
            lassign $strap net x y0 y1
            if {$net ne $nets || $y < $y0 || $y > $y1 || $x < $x0 || $x > $x1} { continue }
            if {![landed $vias $net $x $y]} { error "the $net strap at x = [expr {double($x) / $dbu}] um does not land on the rail at y = $at um" }
            lappend crossing $x
        }
        if {$crossing eq ""} { error "no Metal5 strap crosses the $nets rail at y = $at um" }
        dict set rails $y [dict create net $nets straps [lsort -integer -unique $crossing] extent [dict get $edges $y]]
        set rail_loads($y) {}
    }
    puts "rails: [dict size $rails] rails, [llength $straps] Metal5 straps, [llength [$block getInsts]] cells"

    # Draw each cell's current at its centre from the rails under its VCC and VEE pins
    set currents [dict create]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] eq "CORE_SPACER"} { continue }
        if {[$inst getPlacementStatus] in {NONE UNPLACED}} { error "[$inst getName] is not placed" }
        set name [$master getName]
        if {![dict exists $currents $name]} { dict set currents $name [cell_current $name] }
        set box [$inst getBBox]
        set x [expr {([$box xMin] + [$box xMax]) / 2.0}]
        foreach pin {VCC VEE} {
            set iterm [$inst findITerm $pin]
            if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} { error "[$inst getName] has no connected $pin pin" }
            set pin_box [$iterm getBBox]
            set pin_y [expr {([$pin_box yMin] + [$pin_box yMax]) / 2.0}]
            set y [expr {abs($pin_y - [$box yMin]) < abs($pin_y - [$box yMax]) ? [$box yMin] : [$box yMax]}]
            set net [[$iterm getNet] getName]
            if {![dict exists $rails $y] || [dict get $rails $y net] ne $net} {
                error "[$inst getName] $pin ($net) does not sit on a $net rail"
            }
            lappend rail_loads($y) [list $x [dict get $currents $name]]
        }
    }

    # Split each rail at its straps and share each cell's current between the straps beside it
    set segments {}
    dict for {y rail} $rails {
        set xs [dict get $rail straps]
        lassign [dict get $rail extent] x0 x1
        set bounds $xs
        if {$x0 < [lindex $xs 0]} { set bounds [linsert $bounds 0 $x0] }
        if {$x1 > [lindex $xs end]} { lappend bounds $x1 }
        array unset left
        array unset loads
        for {set i 0} {$i < [llength $bounds] - 1} {incr i} { lassign {0.0 {}} left($i) loads($i) }
        foreach load $rail_loads($y) {
            lassign $load x current
            if {$x < $x0 || $x > $x1} { error "a cell at x = [expr {$x / $dbu}] um lies outside its rail" }
            set i 0
            while {$i < [llength $bounds] - 2 && [lindex $bounds $i+1] <= $x} { incr i }
            lassign [lrange $bounds $i $i+1] xl xr
            if {$x < [lindex $xs 0]} {
                set share 0.0
            } elseif {$xl == [lindex $xs end]} {
                set share 1.0
            } else {
                set share [expr {double($xr - $x) / ($xr - $xl)}]
            }
            lappend loads($i) $load
            set left($i) [expr {$left($i) + $current * $share}]
        }
        for {set i 0} {$i < [llength $bounds] - 1} {incr i} {
            lassign [lrange $bounds $i $i+1] xl xr
            set current [largest_current $xl $xr $left($i) $loads($i)]
            lappend segments [list [dict get $rail net] [expr {double($y) / $dbu}] \
                [expr {double($xl) / $dbu}] [expr {double($xr) / $dbu}] $current]
        }
    }

    # Report every segment, worst first
    set over 0
    set segments [lsort -real -decreasing -index 4 $segments]
    foreach segment $segments {
        lassign $segment net y xl xr current
        puts [format "rails: segment %s y %.3f x %.3f %.3f current %.4f mA margin %.4f mA" \
            $net $y $xl $xr $current [expr {$::rating_ma - $current}]]
        if {$current > $::rating_ma} { incr over }
    }
    lassign [lindex $segments 0] net y xl xr current
    set worst [format "worst %s at y = %.2f um from x = %.2f to %.2f um, %.4f mA of %.2f mA" \
        $net $y $xl $xr $current $::rating_ma]
    if {$over > 0} { error "$over of [llength $segments] segments above $::rating_ma mA, $worst" }
    puts "rails: PASS [llength $segments] segments, $worst"
}

if {[catch check message]} {
    puts "rails: FAIL $message"
    exit 1
}
