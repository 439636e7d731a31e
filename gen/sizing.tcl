# Cell sizing

namespace eval sizing {
    # design point of every CML gate
    variable swing_mv     300.0
    variable drop_mv      600.0
    variable ft_share     0.8

    # tail mirror, at this overdrive over the extrapolated threshold
    variable overdrive    0.58
    variable tail_length  1.0
    variable unit_ma      1.0
    variable ref_segments 2

    # share of a delay target that the estimate may use
    # The estimate read 5.4 % fast against the extracted cml_buf at ss, so the pick keeps 6 % in hand.
    variable target_share 0.94

    # tail current grid of the pick
    variable grid_first   0.30
    variable grid_last    3.00
    variable grid_step    0.05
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

# Return how many head contacts fit in one row across an rppd width
proc sizing::width_contacts {width} {
    set size $::template::contact_size
    set space $::template::contact_space
    set enclose $::template::contact_enclose
    return [expr {int(floor(($width - 2 * $enclose + $space) / ($size + $space) + 1e-9))}]
}

# Return the rppd model of the table at a corner and temperature
proc sizing::rppd_model {{corner tt} {temp {}}} {
    if {$temp eq {}} {
        set temp [device::get $corner temp]
    }
    return [device::resistor rppd $corner $temp]
}

# Return the rppd body length for a resistance at a width, both heads included
proc sizing::rppd_length {ohm width} {
    set model [rppd_model]
    set body [expr {$ohm - 2.0 * [dict get $model head] / $width}]
    if {$body <= 0} {
        error "sizing: $ohm ohm is below the head resistance of a $width um rppd"
    }

    # Round to two grid steps, because the body is drawn about its centre on the grid
    set step [expr {2.0 * $::template::grid}]
    set length [expr {round($body * ($width + [dict get $model dw]) / [dict get $model sheet] / $step) * $step}]
    return [format %.3f $length]
}

# Return the resistance of a drawn rppd, both heads included
proc sizing::rppd_ohm {width length {corner tt} {temp {}}} {
    set model [rppd_model $corner $temp]
    set sheet [dict get $model sheet]
    set dw [dict get $model dw]
    set head [dict get $model head]
    return [expr {$sheet * $length / ($width + $dw) + 2.0 * $head / $width}]
}

# Return an rppd sized for a resistance and the current it carries
# The width holds the head contacts, the body current and the matching minimum.
proc sizing::rppd {ohm current_ma} {
    set width [head_width [head_contacts $current_ma]]
    set width [expr {max($width, $current_ma / $::template::rppd_ma_per_um, $::template::rppd_min_width)}]
    set width [template::snap [expr {ceil($width / $::template::grid - 1e-6) * $::template::grid}]]
    set length [rppd_length $ohm $width]
    return [dict create w $width l $length contacts [width_contacts $width] ohm [format %.1f $ohm] ma $current_ma]
}

# Return the sg13_lv_nmos current per um at the chosen overdrive
proc sizing::tail_density {} {
    variable overdrive
    variable tail_length
    set vt [device::get tt nmos $tail_length vt]
    return [device::nmos_current tt $tail_length [expr {$vt + $overdrive}]]
}

# Return an sg13_lv_nmos for a current at the chosen overdrive
# W is a whole number of 0.48 um steps, in an even count of fingers no taller than the row allows.
proc sizing::tail_nmos {current_ma} {
    variable tail_length
    set step $::template::pitch
    set grid $::template::grid
    set width [expr {int(ceil($current_ma * 1000.0 / [tail_density] / $step - 1e-9)) * $step}]
    for {set fingers 2} {$fingers <= 32} {incr fingers 2} {
        set finger [expr {$width / $fingers}]
        set steps [expr {$finger / $grid}]
        if {$finger <= $::template::tail_finger_max + 1e-9 && abs($steps - round($steps)) < 1e-6} {
            return [dict create w [format %.2f $width] l $tail_length ng $fingers]
        }
    }
    error "sizing: no even finger count draws a $width um tail on the grid"
}

# Return the mirror's master, the simple reference's VGS and its resistance
proc sizing::master {} {
    variable unit_ma
    variable tail_length
    set master [tail_nmos $unit_ma]
    set vgs [device::nmos_vgs tt $tail_length [expr {$unit_ma * 1000.0 / [dict get $master w]}]]
    set vcc [device::get tt vcc]
    return [dict create nmos $master vgs $vgs ref_ohm [expr {($vcc - $vgs) / $unit_ma * 1000.0}]]
}

# Return the tail current that a tail of this width draws at a corner
# The table's unit tail is the master's own geometry on the committed cml_bias.
proc sizing::mirrored_ma {tail corner} {
    set unit [device::get $corner tail]
    set master [dict get [master] nmos]
    foreach key {w l ng} {
        if {abs([dict get $unit $key] - [dict get $master $key]) > 1e-6} {
            error "sizing: the device table's unit tail was measured on a master of\
                $key [dict get $unit $key], and cml_bias is now sized with [dict get $master $key]\
                (make views, then make device again)"
        }
    }
    return [expr {[dict get $unit ma] * [dict get $tail w] / [dict get $master w]}]
}

# Return the smallest Nx whose peak-fT current holds a current at both corners
proc sizing::npn_nx {currents} {
    variable ft_share
    foreach nx $device::nx_range {
        set fits 1
        dict for {corner current} $currents {
            if {$current > $ft_share * [device::get $corner npn $nx ic_peak_ma]} {
                set fits 0
            }
        }
        if {$fits} {
            return $nx
        }
    }
    error "sizing: [dict get $currents tt] mA is above $ft_share of the peak-fT current of Nx = 10"
}

# Return the base-emitter charge over a change of VBE by the swing, in fC
# VBE follows ln(Ic) below the operating current, so the integral runs in ln(Ic).
proc sizing::be_charge {corner nx current_ma swing_v} {
    set kelvin [expr {[device::get $corner temp] + 273.15}]
    set thermal [expr {8.617333e-5 * $kelvin}]
    set curve [device::get $corner npn $nx curve]
    set first [lindex $curve 0 0]
    set low [expr {max($first, $current_ma * exp(-$swing_v / $thermal))}]
    set points [list $low]
    foreach row $curve {
        set current [lindex $row 0]
        if {$current > $low && $current < $current_ma} {
            lappend points $current
        }
    }
    lappend points $current_ma
    set charge 0.0
    set below [expr {$swing_v - $thermal * log($current_ma / $low)}]
    if {$below > 0} {
        set charge [expr {[device::npn $corner $nx $low cbe_ff] * $below}]
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        set i0 [lindex $points [expr {$i - 1}]]
        set i1 [lindex $points $i]
        set c0 [device::npn $corner $nx $i0 cbe_ff]
        set c1 [device::npn $corner $nx $i1 cbe_ff]
        set charge [expr {$charge + 0.5 * ($c0 + $c1) * $thermal * log($i1 / $i0)}]
    }
    return $charge
}

# Estimate the differential delay of a single-level gate at a corner, in ps
# Each output leg is R_L charging its load, the pair's own collector and the inputs of the
# fan-out, which take their base-emitter charge and a Miller-doubled Cbc over one swing.
# The pair's own base lags its pin by the input resistance into Cbe and the doubled Cbc.
proc sizing::estimate {sizes corner load_ff fanout} {
    set temp [device::get $corner temp]
    set nx [dict get $sizes nx]
    set current [dict get $sizes corner_ma $corner]
    set load [dict get $sizes load]
    set ohm [rppd_ohm [dict get $load w] [dict get $load l] $corner $temp]
    set swing [expr {$current * $ohm / 1000.0}]
    set half [expr {$current / 2.0}]
    set cbc [device::npn $corner $nx $half cbc_ff]
    set ccs [device::npn $corner $nx $half ccs_ff]
    set input [expr {[be_charge $corner $nx $current $swing] / $swing + 2.0 * $cbc}]
    set area [expr {[dict get $load w] * [dict get $load l]}]
    set perimeter [expr {2.0 * ([dict get $load w] + [dict get $load l])}]
    set resistor [expr {[device::get $corner rppd ca_ff_per_um2] * $area \
        + [device::get $corner rppd cp_ff_per_um] * $perimeter}]
    set own [expr {2.0 * $cbc + $ccs + $resistor / 2.0 + $::template::output_wire_ff}]
    set total [expr {$load_ff + $fanout * $input + $own}]
    set base [expr {[device::npn $corner $nx $half rin_ohm] \
        * ([device::npn $corner $nx $half cbe_ff] + 2.0 * $cbc) / 1000.0}]
    set transit [expr {1000.0 / (2.0 * 3.14159265358979 * [device::npn $corner $nx $half ft_ghz])}]
    set output [expr {$ohm * $total / 1000.0}]
    set delay [expr {0.69 * ($output + $base) + $transit}]
    return [dict create delay_ps $delay ohm $ohm swing_mv [expr {1000.0 * $swing}] \
        input_ff $input own_ff $own total_ff $total output_ps $output base_ps $base transit_ps $transit]
}

# Size a single-level gate for a grid current
proc sizing::single_level {current_ma} {
    variable swing_mv
    variable drop_mv
    set tail [tail_nmos $current_ma]
    set corners {}
    foreach corner $device::corners {
        dict set corners $corner [mirrored_ma $tail $corner]
    }
    set actual [dict get $corners tt]
    set nx [npn_nx $corners]
    set load [rppd [expr {$swing_mv / $actual}] $actual]
    set drop [rppd [expr {$drop_mv / $actual}] $actual]
    return [dict create grid_ma $current_ma tail_ma [format %.4f $actual] \
        corner_ma [dict map {corner value} $corners {format %.4f $value}] \
        swing_mv $swing_mv nx $nx load $load drop $drop tail $tail]
}

# Pick the lowest current whose estimate meets the target at both corners
# Each candidate is a dict with grid_ma and estimate_ps for each corner, in any order.
proc sizing::pick {candidates target_ps} {
    set best {}
    foreach candidate $candidates {
        set worst [tcl::mathfunc::max {*}[dict values [dict get $candidate estimate_ps]]]
        if {$worst > $target_ps} {
            continue
        }
        if {$best eq {} || [dict get $candidate grid_ma] < [dict get $best grid_ma]} {
            set best $candidate
        }
    }
    return $best
}

# Size a single-level gate for a load and a delay target
proc sizing::gate {load_ff fanout target_ps} {
    variable grid_first
    variable grid_last
    variable grid_step
    set count [expr {int(round(($grid_last - $grid_first) / $grid_step))}]
    set candidates {}
    set fastest {}
    for {set i 0} {$i <= $count} {incr i} {
        set current [format %.2f [expr {$grid_first + $i * $grid_step}]]
        set sizes [single_level $current]
        foreach corner $device::corners {
            set estimate [estimate $sizes $corner $load_ff $fanout]
            dict set sizes estimate_ps $corner [format %.3f [dict get $estimate delay_ps]]
            dict set sizes estimate $corner $estimate
        }
        set worst [tcl::mathfunc::max {*}[dict values [dict get $sizes estimate_ps]]]
        if {$fastest eq {} || $worst < [lindex $fastest 1]} {
            set fastest [list $current $worst]
        }
        lappend candidates $sizes
    }
    set best [pick $candidates $target_ps]
    if {$best eq {}} {
        error [format "sizing: no tail current from %.2f mA to %.2f mA meets %g ps at both corners\
            with %g fF and a fan-out of %d (the fastest is %.2f ps at %s mA)" \
            $grid_first $grid_last $target_ps $load_ff $fanout [lindex $fastest 1] [lindex $fastest 0]]
    }
    dict unset best estimate
    return $best
}

# Size cml_buf for its load and delay target
proc sizing::cml_buf {target} {
    variable target_share
    set goal [expr {$target_share * [dict get $target delay_ps]}]
    set sizes [gate [dict get $target load_ff] [dict get $target fanout] $goal]
    return [dict merge [dict create cell cml_buf] $target [dict create goal_ps [format %.3f $goal]] $sizes]
}

# Size cml_bias with the simple reference, a resistor from VCC into the master
proc sizing::cml_bias {target} {
    variable unit_ma
    variable ref_segments
    set master [master]
    set total [dict get $master ref_ohm]
    set segment [rppd [expr {$total / $ref_segments}] $unit_ma]
    return [dict create cell cml_bias tail_ma $unit_ma ref_ohm [format %.1f $total] \
        master_vgs [format %.4f [dict get $master vgs]] segments $ref_segments ref $segment \
        master [dict get $master nmos]]
}
