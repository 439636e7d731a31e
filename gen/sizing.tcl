# Cell sizing

namespace eval sizing {
    # first-cut design point, replaced by the delay model
    variable tail_ma     1.0
    variable swing_mv    300.0
    variable drop_mv     600.0
    variable tail_nmos   {w 20.0 l 1.0 ng 8}
    variable npn_nx      1

    # rppd as the kit's model writes it: sheet, width bias and head resistance
    variable rppd_sheet  260.0
    variable rppd_dw     0.006
    variable rppd_head   35.0

    # the master's VGS at the tail current, tt and 27 degC (operating-point run)
    variable master_vgs  0.76
    variable vcc         2.5
    variable ref_segments 2
}

# Return the number of head contacts that carry a current at the derated limit
proc sizing::head_contacts {current_ma} {
    set limit $::template::contact_max_ma
    return [expr {max(1, int(ceil($current_ma / $limit - 1e-9)))}]
}

# Return the rppd width whose head holds that many contacts in one row
proc sizing::head_width {contacts} {
    set size $::template::contact_size
    set space $::template::contact_space
    set enclose $::template::contact_enclose
    return [template::snap [expr {$contacts * ($size + $space) - $space + 2 * $enclose}]]
}

# Return the rppd body length for a resistance at a width, both heads included
proc sizing::rppd_length {ohm width} {
    variable rppd_sheet
    variable rppd_dw
    variable rppd_head
    set body [expr {$ohm - 2.0 * $rppd_head / $width}]
    if {$body <= 0} {
        error "sizing: $ohm ohm is below the head resistance of a $width um rppd"
    }

    # Round to two grid steps, because the body is drawn about its centre on the grid
    set step [expr {2.0 * $::template::grid}]
    set length [expr {round($body * ($width + $rppd_dw) / $rppd_sheet / $step) * $step}]
    return [format %.3f $length]
}

# Return the resistance of a drawn rppd, both heads included
proc sizing::rppd_ohm {width length} {
    variable rppd_sheet
    variable rppd_dw
    variable rppd_head
    return [expr {$rppd_sheet * $length / ($width + $rppd_dw) + 2.0 * $rppd_head / $width}]
}

# Return an rppd sized for a resistance and the current it carries
proc sizing::rppd {ohm current_ma} {
    set contacts [head_contacts $current_ma]
    set width [head_width $contacts]
    set length [rppd_length $ohm $width]
    return [dict create w $width l $length contacts $contacts ohm $ohm ma $current_ma]
}

# Size cml_buf at the first-cut design point
proc sizing::cml_buf {} {
    variable tail_ma
    variable swing_mv
    variable drop_mv
    variable tail_nmos
    variable npn_nx
    set load [rppd [expr {$swing_mv / $tail_ma}] $tail_ma]
    set drop [rppd [expr {$drop_mv / $tail_ma}] $tail_ma]
    return [dict create cell cml_buf tail_ma $tail_ma swing_mv $swing_mv \
        nx $npn_nx load $load drop $drop tail $tail_nmos]
}

# Size cml_bias with the simple reference, a resistor from VCC into the master
proc sizing::cml_bias {} {
    variable tail_ma
    variable tail_nmos
    variable master_vgs
    variable vcc
    variable ref_segments
    set total [expr {($vcc - $master_vgs) / $tail_ma * 1000.0}]
    set segment [rppd [expr {$total / $ref_segments}] $tail_ma]
    return [dict create cell cml_bias tail_ma $tail_ma ref_ohm $total \
        segments $ref_segments ref $segment master $tail_nmos]
}
