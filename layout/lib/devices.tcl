# Device placement

namespace eval weft {
    variable kit_read 0

    # npn13G2 cell of the kit, relative to its emitter centre
    variable npn_ring_outer {-3.15 -3.13 3.15 3.58}
    variable npn_ring_width 0.50
    variable npn_base_y     -1.14
    variable npn_collector  {-0.925 1.01 0.925 1.25}
    variable npn_emitter_m2 {-0.925 -0.785 0.925 0.77}

    # rppd as Magic's generator draws it with bar 0 and guard 0
    variable rppd_head      0.43
    variable rppd_contact   0.28
    variable rppd_enclosure 0.18
    variable rppd_salblock  0.20

    # With vias, a head's Metal1 reaches this far past its contacts towards the body.
    variable rppd_inner     0.185

    # second Via1 row outside a head, and how far its Metal1 and Metal2 reach past the contacts
    variable rppd_via_step  0.37
    variable rppd_via_reach 0.515

    # Metal1 over every nmos strip, wider than the single contact column under it
    variable strip_metal    0.60
}

# Return the pitch of two npn13G2 that share one side of their rings
proc weft::npn_pitch {} {
    variable npn_ring_outer
    variable npn_ring_width
    return [expr {[lindex $npn_ring_outer 2] - [lindex $npn_ring_outer 0] - $npn_ring_width}]
}

# Read the kit's device cells as they are
proc weft::read_kit {} {
    variable kit_read
    if {$kit_read} return
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]

    # Keep their layers as drawn; Magic's own npn13G2 writes a buried layer the deck refuses
    gds readonly true
    gds read $library
    set kit_read 1
}

# Place a cell with its origin at x y and give the instance a name
proc weft::place {definition name x y {orient 0}} {
    box values 0 0 0 0
    getcell $definition $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Place the kit's npn13G2 with its emitter centre at x y
proc weft::npn {name x y {orient 0}} {
    variable cell
    read_kit
    load $cell
    place npn13G2 $name $x $y $orient
    say [format "%s npn13G2 at (%.3f, %.3f)" $name $x $y]
}

# Generate a kit device with Magic's generator and return the cell
proc weft::generate {device parameters} {
    set parameters [magic::gencell_defaults $device sg13g2 $parameters]
    set parameters [sg13g2::${device}_check $parameters]
    return [magic::gencell_makecell sg13g2::$device {*}$parameters]
}

# Count the contacts along one head of a generated rppd
proc weft::head_contacts {definition} {
    variable cell
    load $definition
    select top cell
    box values [um -50] [um -50] [um 50] [um 50]
    select clear
    select area pc
    set bounds [select bbox]
    select clear
    load $cell
    set across [expr {min([lindex $bounds 2] - [lindex $bounds 0], [lindex $bounds 3] - [lindex $bounds 1])}]
    return [cut_count $across $weft::cont_cut $weft::cont_pitch]
}

# Place an rppd centred at x y, its length along y (orient 0) or x (orient 90)
proc weft::rppd {name x y sized {orient 0} {vias 0}} {
    variable extblock
    variable rppd_head
    variable rppd_enclosure
    variable rppd_salblock
    set w [dict get $sized w]
    set l [dict get $sized l]
    set definition [generate rppd [list w $w l $l bar 0 guard 0 vias $vias]]
    set count [head_contacts $definition]
    set wanted [dict get $sized contacts]
    if {$count < $wanted} {
        fail "$name head holds $count contacts, the sizing needs $wanted"
    }
    place $definition $name $x $y $orient
    if {$vias} {
        set vias [head_vias $sized $x $y $orient]
    }

    # Add EXTBlock over pSD and SalBlock, as the kit's rppd draws it
    set along [expr {[rppd_half $sized] + $rppd_head + $rppd_enclosure}]
    set across [expr {$w / 2.0 + $rppd_salblock}]
    if {$orient in {90 270}} {
        lappend extblock [list [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]]
    } else {
        lappend extblock [list [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]]
    }
    say [format "%s rppd w %s l %s at (%.3f, %.3f), %d contacts and %d vias in each head" \
        $name $w $l $x $y $count $vias]
    return $count
}

# Add a second Via1 row outside each head of an rppd drawn with vias, and return the vias in a head
proc weft::head_vias {sized x y orient} {
    variable rppd_via_step
    variable rppd_via_reach
    variable rppd_inner
    set across [expr {[dict get $sized w] / 2.0 - 0.02}]
    set along [expr {$orient in {90 270} ? $x : $y}]
    set side [expr {$orient in {90 270} ? $y : $x}]
    foreach head [rppd_heads $sized $along] outward {-1 1} {
        set row [expr {$head + $outward * $rppd_via_step}]
        set inner [expr {$head - $outward * $rppd_inner}]
        set outer [expr {$head + $outward * $rppd_via_reach}]
        set low [expr {min($inner, $outer)}]
        set high [expr {max($inner, $outer)}]

        # Paint the outer row beside the generator's own, which sits over the contacts
        if {$orient in {90 270}} {
            rect m1 $low [expr {$side - $across}] $high [expr {$side + $across}]
            rect m2 $low [expr {$side - $across}] $high [expr {$side + $across}]
            set count [via1_column $row [expr {$side - $across + 0.05}] [expr {$side + $across - 0.05}]]
        } else {
            rect m1 [expr {$side - $across}] $low [expr {$side + $across}] $high
            rect m2 [expr {$side - $across}] $low [expr {$side + $across}] $high
            set count [via1_row [expr {$side - $across + 0.05}] [expr {$side + $across - 0.05}] $row]
        }
    }
    return [expr {2 * $count}]
}

# Return half the body of an rppd as the generator draws it, on the grid
proc weft::rppd_half {sized} {
    set grid $template::grid
    return [expr {ceil([dict get $sized l] / 2.0 / $grid - 1e-6) * $grid}]
}

# Return the position of an rppd's head contacts along its length
proc weft::rppd_heads {sized centre} {
    variable rppd_contact
    set half [expr {[rppd_half $sized] + $rppd_contact}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# Return the finger pitch of an sg13_lv_nmos with one contact column
# The generator sets the contacts 0.11 from the gate and 0.07 inside Activ.
proc weft::nmos_pitch {sized} {
    variable cont_cut
    return [expr {[dict get $sized l] + $cont_cut + 2 * 0.11}]
}

# Return half the Activ width of an sg13_lv_nmos
proc weft::nmos_half {sized} {
    variable cont_cut
    return [expr {[dict get $sized ng] * [nmos_pitch $sized] / 2.0 + $cont_cut / 2.0 + 0.07}]
}

# Place an sg13_lv_nmos at x y with gate contacts on top or bottom, widen its strips, and return its geometry
proc weft::nmos {name x y sized {gate_side top}} {
    variable strip_metal
    set fingers [dict get $sized ng]
    if {$fingers % 2 != 0} {
        fail "$name has $fingers fingers, and the layout needs an even count to end in source strips"
    }
    if {$gate_side ni {top bottom}} {
        fail "$name asks for gate contacts on the $gate_side side"
    }
    set finger [expr {[dict get $sized w] / $fingers}]
    set l [dict get $sized l]
    set top_contacts [expr {$gate_side eq "top"}]
    set parameters [list w $finger l $l nf $fingers guard 0 topc $top_contacts botc [expr {!$top_contacts}] \
        viagate 0 viasrc 0 viadrn 0 full_metal 1 ccols 1]
    set definition [generate sg13_lv_nmos $parameters]
    place $definition $name $x $y
    say [format "%s sg13_lv_nmos, %d fingers of w %g l %g at (%.3f, %.3f)" $name $fingers $finger $l $x $y]

    # Work out where the generator put the strips, every other one a source from the first
    # It moves Activ 0.095 away from the gate contacts and puts them 0.22 beyond it.
    set pitch [nmos_pitch $sized]
    set half [nmos_half $sized]
    set strips {}
    set sources {}
    set drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set strip [expr {$x + ($i - $fingers / 2.0) * $pitch}]
        lappend strips $strip
        if {$i % 2 == 0} {
            lappend sources $strip
        } else {
            lappend drains $strip
        }
    }
    set shift [expr {$top_contacts ? -0.095 : 0.095}]
    set bottom [expr {$y - $finger / 2.0 + $shift}]
    set top [expr {$bottom + $finger}]
    set metal_bottom [expr {$bottom + 0.07}]
    set metal_top [expr {$top - 0.07}]

    # Widen every strip's Metal1 over the gate edges, since one contact column leaves it 0.26 um
    foreach strip $strips {
        vwire m1 $strip $metal_bottom $metal_top $strip_metal
    }

    # Carry every drain strip on Metal2 as well, joined along its length
    set vias 0
    foreach strip $drains {
        vwire m2 $strip $metal_bottom $metal_top $strip_metal
        set vias [via1_column $strip [expr {$metal_bottom + 0.05}] [expr {$metal_top - 0.05}]]
    }
    say [format "%s has %d source and %d drain strips, %g um of Metal1 each, %d vias into each drain" \
        $name [llength $sources] [llength $drains] $strip_metal $vias]
    set geometry [dict create left [expr {$x - $half}] right [expr {$x + $half}] \
        bottom $bottom top $top strips $strips sources $sources drains $drains pitch $pitch \
        metal $strip_metal metal_bottom $metal_bottom metal_top $metal_top \
        gate [expr {$top + 0.22}] gate_half [expr {($l - 0.04) / 2.0}] poly_top [expr {$top + 0.37}]]
    if {!$top_contacts} {
        dict set geometry gate [expr {$bottom - 0.22}]
        dict set geometry gate_side bottom
        dict set geometry poly_top [expr {$top + 0.18}]
        dict set geometry poly_bottom [expr {$bottom - 0.37}]
    }
    return $geometry
}

# Tie an npn13G2 ring to Metal1 on three sides and return the tie
# The bare side faces the collector wire: the top for an upright cell, the bottom for one placed upside down.
proc weft::npn_tie {x y {bare top}} {
    variable npn_ring_outer
    variable npn_ring_width
    lassign $npn_ring_outer left bottom right top
    if {$bare eq "bottom"} {
        lassign [list [expr {-$top}] [expr {-$bottom}]] bottom top
    } elseif {$bare ne "top"} {
        fail "an npn13G2 ring has no $bare side to leave bare"
    }
    set inset [expr {$npn_ring_width / 2.0}]
    set metal [expr {$npn_ring_width - 0.10}]
    set x1 [expr {$x + $left + $inset}]
    set x2 [expr {$x + $right - $inset}]
    set y1 [expr {$y + $bottom + $inset}]
    set y2 [expr {$y + $top - $inset}]
    set tied [expr {$bare eq "top" ? $y1 : $y2}]

    # Tie both columns and the side opposite the collector wire
    set count [tie_column $x1 $y1 $y2]
    incr count [tie_column $x2 $y1 $y2]
    incr count [tie_row [expr {$x1 + $weft::cont_pitch}] [expr {$x2 - $weft::cont_pitch}] $tied]
    vwire m1 $x1 [expr {$y1 - $metal / 2.0}] [expr {$y2 + $metal / 2.0}] $metal
    vwire m1 $x2 [expr {$y1 - $metal / 2.0}] [expr {$y2 + $metal / 2.0}] $metal
    hwire m1 [expr {$x1 - $metal / 2.0}] [expr {$x2 + $metal / 2.0}] $tied $metal
    return [dict create contacts $count left $x1 right $x2 bottom $y1 top $y2 metal $metal]
}
