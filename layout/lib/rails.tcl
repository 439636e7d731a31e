# Supply rails, substrate strip and bias rail

namespace eval weft {
    # Via1 and Via2 stacks that join the Metal1 and Metal3 rails
    variable stack_pitch  0.96
    variable stack_margin 0.72
    variable stack_pad    0.40
    variable stack_inset  0.85

    # ptap1 strip, centred on the bottom edge
    variable ptap_half    0.39
    variable ptap_row     0.21
    variable ptap_margin  0.30
}

# Draw a supply rail of Metal1 and Metal3 centred on an edge
proc weft::supply_rail {net edge use} {
    variable width
    variable stack_pitch
    variable stack_margin
    variable stack_pad
    variable stack_inset
    set half [expr {$template::rail_width / 2.0}]
    set bottom [expr {$edge - $half}]
    set top [expr {$edge + $half}]
    rect m1 0 $bottom $width $top
    rect m3 0 $bottom $width $top

    # Keep the stacks inside the cell, where a mirrored row cannot meet them
    set inward [expr {$edge > 0 ? -1 : 1}]
    set y [expr {$edge + $inward * $stack_inset}]
    set count 0
    for {set x $stack_margin} {$x <= $width - $stack_margin + 1e-6} {set x [expr {$x + $stack_pitch}]} {
        centred m2 $x $y $stack_pad $stack_pad
        centred via1 $x $y $weft::via_cut $weft::via_cut
        centred via2 $x $y $weft::via_cut $weft::via_cut
        incr count
    }

    # Label Metal3 over the whole rail, then Metal1 over its part inside the cell
    # The pin-only LEF takes each port's shapes from its labels, and a Metal1 label that enclosed the Metal3 one turned that Metal3 into an obstruction.
    label_port $net metal3 0 $bottom $width $top $use
    if {$edge > 0} {
        label_port $net metal1 0 $bottom $width $edge $use
    } else {
        label_port $net metal1 0 $edge $width $top $use
    }
    say "$net rail on Metal1 and Metal3, $count via stacks"
}

# Draw the ptap1 strip under the VEE rail
proc weft::ptap_strip {} {
    variable width
    variable ptap_half
    variable ptap_row
    variable ptap_margin
    rect psd 0 -$ptap_half $width $ptap_half

    # Keep the contacts inside the cell, clear of the side edges and of the mirrored row
    # A cell of one site has room for a single contact only, at its centre.
    set left $ptap_margin
    set right [expr {$width - $ptap_margin}]
    if {$right < $left} {
        set left [set right [expr {$width / 2.0}]]
    }
    set count [tie_row $left $right $ptap_row]
    say "ptap1 strip with $count contacts"
}

# Draw the VBN bias rail on Metal2
proc weft::bias_rail {} {
    variable width
    set half [expr {$template::vbn_width / 2.0}]
    set bottom [expr {$template::vbn_centre - $half}]
    set top [expr {$template::vbn_centre + $half}]
    rect m2 0 $bottom $width $top
    label_port VBN metal2 0 $bottom $width $top
    say "VBN rail on Metal2"
}

# Draw the rails that every cell shares
proc weft::rails {} {
    variable height
    ptap_strip
    supply_rail VEE 0 ground
    supply_rail VCC $height power
    bias_rail
}
