# Device placement

namespace eval weft {
    variable kit_read 0

    # npn13G2 cell of the kit, relative to its emitter centre
    variable npn_ring_outer {-3.15 -3.13 3.15 3.58}
    variable npn_ring_width 0.50
    variable npn_base_y     -1.14
    variable npn_collector  {-0.925 1.01 0.925 1.25}

    # rppd as Magic's generator draws it with bar 0 and guard 0
    variable rppd_head      0.43
    variable rppd_contact   0.28
    variable rppd_enclosure 0.18
    variable rppd_salblock  0.20

    # With vias, a head's Metal1 reaches this far past its contacts, away from the body.
    variable rppd_outer     0.105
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

    # Add EXTBlock over pSD and SalBlock, as the kit's rppd draws it
    set along [expr {[rppd_half $sized] + $rppd_head + $rppd_enclosure}]
    set across [expr {$w / 2.0 + $rppd_salblock}]
    if {$orient in {90 270}} {
        lappend extblock [list [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]]
    } else {
        lappend extblock [list [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]]
    }
    say [format "%s rppd w %s l %s at (%.3f, %.3f), %d contacts in each head" $name $w $l $x $y $count]
    return $count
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

# Place an sg13_lv_nmos at x y with gate contacts on top, and return its geometry
proc weft::nmos {name x y sized parameters} {
    variable cont_cut
    set fingers [dict get $sized ng]
    set finger [expr {[dict get $sized w] / $fingers}]
    set l [dict get $sized l]
    set parameters [dict merge [list w $finger l $l nf $fingers guard 0 topc 1 botc 0 \
        viagate 0 full_metal 1 ccols 1] $parameters]
    set definition [generate sg13_lv_nmos $parameters]
    place $definition $name $x $y
    say [format "%s sg13_lv_nmos, %d fingers of w %g l %g at (%.3f, %.3f)" $name $fingers $finger $l $x $y]

    # Work out where the generator put the strips and gate contacts
    # It sets contacts 0.18 apart, 0.07 inside Activ and 0.11 from the gate, and pulls Activ down 0.095.
    set columns [dict get $parameters ccols]
    set region [expr {$columns * $cont_cut + ($columns - 1) * 0.18 + 0.14}]
    set pitch [expr {$l + $region - 0.14 + 0.22}]
    set half [expr {$fingers * $pitch / 2.0 + $region / 2.0}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    set bottom [expr {$y - $finger / 2.0 - 0.095}]
    set top [expr {$bottom + $finger}]
    return [dict create left [expr {$x - $half}] right [expr {$x + $half}] \
        bottom $bottom top $top strips $strips pitch $pitch strip [expr {$region - 0.04}] \
        metal_bottom [expr {$bottom + 0.07}] metal_top [expr {$top - 0.07}] \
        gate [expr {$top + 0.22}] gate_half [expr {($l - 0.04) / 2.0}] poly_top [expr {$top + 0.37}]]
}

# Tie an npn13G2 ring to Metal1 on three sides and return the tie
proc weft::npn_tie {x y} {
    variable npn_ring_outer
    variable npn_ring_width
    lassign $npn_ring_outer left bottom right top
    set inset [expr {$npn_ring_width / 2.0}]
    set metal [expr {$npn_ring_width - 0.10}]
    set x1 [expr {$x + $left + $inset}]
    set x2 [expr {$x + $right - $inset}]
    set y1 [expr {$y + $bottom + $inset}]
    set y2 [expr {$y + $top - $inset}]

    # Leave the top side bare for the collector wire
    set count [tie_column $x1 $y1 $y2]
    incr count [tie_column $x2 $y1 $y2]
    incr count [tie_row [expr {$x1 + $weft::cont_pitch}] [expr {$x2 - $weft::cont_pitch}] $y1]
    vwire m1 $x1 [expr {$y1 - $metal / 2.0}] [expr {$y2 + $metal / 2.0}] $metal
    vwire m1 $x2 [expr {$y1 - $metal / 2.0}] [expr {$y2 + $metal / 2.0}] $metal
    hwire m1 [expr {$x1 - $metal / 2.0}] [expr {$x2 + $metal / 2.0}] $y1 $metal
    return [dict create contacts $count left $x1 right $x2 bottom $y1 metal $metal]
}
