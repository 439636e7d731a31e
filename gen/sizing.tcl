# Cell sizing

namespace eval sizing {
    # design point of every CML gate
    variable swing_mv     300.0
    variable ft_share     0.8

    # tail mirror, at this overdrive over the extrapolated threshold
    variable overdrive    0.58
    variable tail_length  1.0
    variable unit_ma      1.0

    # bandgap reference of cml_bias: emitter ratio of the core, and the temperatures
    # at which its current is held equal
    variable ratio        8
    variable flat_temps   {-40 125}

    # drop across each core collector resistor, and the loop's fixed resistors in ohm
    variable collector_v  0.25
    variable loop_load    5500.0
    variable follower     2700.0
    variable bleed        18000.0
    variable isolation    10000.0
    variable latch        500.0

    # loop pair tail as a share of the master, and the gate capacitor on VBN
    variable loop_share   0.2
    variable cap          {w 40.0 l 6.0 ng 8}

    # widths of the loop's resistors, whose matching sets only the loop's offset
    # The bleed and the isolating resistor carry no more than 0.1 mA, so they take the narrowest rppd.
    variable loop_width   1.0
    variable narrow_width 0.5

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

# Return the mirror's master, the unit tail at the chosen overdrive
proc sizing::master {} {
    variable unit_ma
    return [dict create nmos [tail_nmos $unit_ma]]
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

# Return the drop that puts a single-level tail's drain where the master's drain sits
# The master's drain is two VBE under VCC (QD at the reference current, Q2 at a core branch),
# and the tail's drain is one VBE of the pair at the tail current and the drop under VCC.
proc sizing::drop_v {current_ma} {
    set core [bandgap]
    set temp [device::get tt temp]
    set ref_ma [expr {[dict get $core vbe] / [dict get $core ref_ohm] * 1000.0}]
    return [expr {[device::vbe tt 1 $temp $ref_ma] + [dict get $core vbe] - [device::vbe tt 1 $temp $current_ma]}]
}

# Size a single-level gate for a grid current
proc sizing::single_level {current_ma} {
    variable swing_mv
    set tail [tail_nmos $current_ma]
    set corners {}
    foreach corner $device::corners {
        dict set corners $corner [mirrored_ma $tail $corner]
    }
    set actual [dict get $corners tt]
    set nx [npn_nx $corners]
    set load [rppd [expr {$swing_mv / $actual}] [format %.4f $actual]]
    set drop [rppd [expr {[drop_v $actual] * 1000.0 / $actual}] [format %.4f $actual]]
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

# Return an rppd of a fixed width for a resistance
proc sizing::rppd_fixed {ohm width current_ma} {
    set width [template::snap $width]
    set length [rppd_length $ohm $width]
    return [dict create w $width l $length contacts [width_contacts $width] ohm [format %.1f $ohm] ma $current_ma]
}

# Return the ΔVBE of the core, Q2 at a branch current against one of the N devices of Q1
proc sizing::delta_vbe {celsius branch_ma} {
    variable ratio
    return [expr {[device::vbe tt 1 $celsius $branch_ma] - [device::vbe tt 1 $celsius [expr {$branch_ma / $ratio}]]}]
}

# Solve the bandgap core at tt for R_ref and R_1
# The master carries VBE2 / R_ref + 2 ΔVBE / R_1: the core's two branches at equal currents
# of ΔVBE / R_1, and R_ref across the VBE of the single transistor Q2. ΔVBE comes from the
# table, because the kit's npn13G2 gives about 1.1 times VT ln N at these currents. Both
# resistors are rppd of one sheet, so each term scales with the sheet at its temperature.
# The sums are held at the unit current at the table's temperature and equal at the two
# flat temperatures.
proc sizing::bandgap {} {
    variable unit_ma
    variable ratio
    variable flat_temps
    set nominal [device::get tt temp]
    set sheet0 [dict get [rppd_model tt $nominal] sheet]

    # Start from an eighth of the unit current in each branch, and refine ΔVBE at the solved branch
    set branch [expr {$unit_ma / 8.0}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set rows {}
        foreach celsius [list $nominal {*}$flat_temps] {
            set scale [expr {[dict get [rppd_model tt $celsius] sheet] / $sheet0}]
            set a [expr {[device::vbe tt 1 $celsius $branch] / $scale}]
            set b [expr {2.0 * [delta_vbe $celsius $branch] / $scale}]
            lappend rows [list $a $b]
        }
        lassign $rows r0 r1 r2
        lassign $r0 a0 b0
        set a1 [expr {[lindex $r1 0] - [lindex $r2 0]}]
        set b1 [expr {[lindex $r1 1] - [lindex $r2 1]}]
        set det [expr {$a0 * $b1 - $b0 * $a1}]
        if {abs($det) < 1e-12} {
            error "sizing: the bandgap core has no solution at a ratio of $ratio"
        }
        set g_ref [expr {$unit_ma * $b1 / $det}]
        set g_1 [expr {-$unit_ma * $a1 / $det}]
        if {$g_ref <= 0 || $g_1 <= 0} {
            error "sizing: the bandgap core needs a negative resistor at a ratio of $ratio"
        }
        set branch [expr {[delta_vbe $nominal $branch] * $g_1}]
    }
    set ref_ohm [expr {1000.0 / $g_ref}]
    set r1_ohm [expr {1000.0 / $g_1}]
    set vbe [device::vbe tt 1 $nominal $branch]
    set delta [delta_vbe $nominal $branch]
    set vref [expr {$vbe + 2.0 * $ref_ohm / $r1_ohm * $delta}]
    return [dict create ref_ohm $ref_ohm r1_ohm $r1_ohm branch_ma $branch vbe $vbe delta $delta vref $vref]
}

# Size cml_bias: a bandgap core whose current sets the master of the tail mirror
proc sizing::cml_bias {target} {
    variable unit_ma
    variable ratio
    variable collector_v
    variable loop_load
    variable follower
    variable bleed
    variable isolation
    variable latch
    variable loop_share
    variable cap
    variable loop_width
    variable narrow_width
    variable tail_length
    set core [bandgap]
    set branch [dict get $core branch_ma]
    set ref_ma [format %.4f [expr {$unit_ma - 2.0 * $branch}]]
    set branch_ma [format %.4f $branch]
    set master [dict get [master] nmos]

    # loop pair tail, a share of the master on the same pitch
    set step $::template::pitch
    set width [expr {max(2, int(round($loop_share * [dict get $master w] / $step / 2.0)) * 2) * $step}]
    set loop_tail [dict create w [format %.2f $width] l $tail_length ng 2]
    set loop_ma [expr {$unit_ma * $width / [dict get $master w]}]

    return [dict create cell cml_bias tail_ma $unit_ma ratio $ratio \
        vref_v [format %.4f [dict get $core vref]] vbe_v [format %.4f [dict get $core vbe]] \
        delta_v [format %.4f [dict get $core delta]] \
        branch_ma $branch_ma \
        ref [rppd [dict get $core ref_ohm] $ref_ma] \
        delta [rppd [dict get $core r1_ohm] $branch_ma] \
        collector [rppd [expr {$collector_v / $branch * 1000.0}] $branch_ma] \
        load [rppd_fixed $loop_load $loop_width [format %.4f [expr {$loop_ma / 2.0}]]] \
        follower [rppd_fixed $follower $loop_width [format %.4f [expr {0.9 / $follower * 1000.0}]]] \
        bleed [rppd_fixed $bleed $narrow_width [format %.4f [expr {1.0 / $bleed * 1000.0}]]] \
        isolation [rppd_fixed $isolation $narrow_width 0.0] \
        latch [rppd $latch 0.1] \
        master $master loop_tail $loop_tail cap $cap]
}
