# cml_buf layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::begin cml_buf 19.20
set load [dict get $weft::size load]
set drop [dict get $weft::size drop]
set tail [dict get $weft::size tail]
set sites [expr {int(round($weft::width / $template::pitch))}]

# Wire widths for 1 mA
# Metal2 may carry 1 mA per um and Metal1 0.5 mA per um at 125 degC.
if {[dict get $weft::size tail_ma] > 1.0} {
    weft::fail "the wires are drawn for 1.0 mA, and the sizes ask for [dict get $weft::size tail_ma] mA"
}
set wire 1.4
set collector_width 2.4

if {[dict get $weft::size nx] != 1} {
    weft::fail "the layout draws Nx = 1 only, and the sizes ask for Nx = [dict get $weft::size nx]"
}

# Floor plan
# The pair shares its middle ring side, and its centre line is the cell's.
# The load body ends 18.13 um up, so its EXTBlock stays 0.155 um under the top edge, and the pair
# hangs 4.22 um below the body so the rppd poly keeps 0.9 um from TRANS.
# RD stands right of Q2 with its pSD 0.25 um inside the edge, which leaves its EXTBlock 0.38 um from the ring's pSD.
# Its body starts 3.95 um up, clear of the bias rail's Metal2.
set centre [expr {$weft::width / 2.0}]
set q1x [expr {$centre - [weft::npn_pitch] / 2.0}]
set q2x [expr {$centre + [weft::npn_pitch] / 2.0}]
set rly [expr {18.13 - [weft::rppd_half $load]}]
set qy [expr {$rly - [weft::rppd_half $load] - 4.22}]
set rdx [expr {$weft::width - 1.60}]
set rdy [expr {3.95 + [weft::rppd_half $drop]}]
set mtx [expr {0.30 + [weft::nmos_half $tail]}]
set mty 5.36
set jog_y [expr {$qy - 3.97}]
set bus_y 3.85

# Draw rails
weft::rails

# Place the pair, mirrored so both legs are wired alike
weft::npn Q1 $q1x $qy
weft::npn Q2 $q2x $qy h
set tie1 [weft::npn_tie $q1x $qy]
set tie2 [weft::npn_tie $q2x $qy]
weft::say "npn13G2 rings tied with [expr {[dict get $tie1 contacts] + [dict get $tie2 contacts]}] contacts"

# Place the loads above the collectors
weft::rppd RL1 $q1x $rly $load
weft::rppd RL2 $q2x $rly $load

# Place the tail, sources on the even strips
set mt [weft::nmos MT $mtx $mty $tail]
set sources [dict get $mt sources]
set drains [dict get $mt drains]
set metal [dict get $mt metal]

# Place RD upright beside Q2, T head down and E head up, with two via rows in each head
weft::rppd RD $rdx $rdy $drop 0 1
lassign [weft::rppd_heads $drop $rdy] t_head e_head
set head_across [expr {[dict get $drop w] / 2.0 - 0.02}]

# Wire collectors to the loads
# The wire is wider than the kit's 1.85 um collector bar and covers the load's whole head.
set collector_bottom [expr {$qy + [lindex $weft::npn_collector 1]}]
set collector_top [expr {[lindex [weft::rppd_heads $load $rly] 0] + 0.08}]
foreach x [list $q1x $q2x] {
    weft::vwire m1 $x $collector_bottom $collector_top $collector_width
}

# Keep the emitter jog clear of the tail's drain strips
if {$jog_y - $wire / 2.0 - [dict get $mt metal_top] < 0.21} {
    weft::fail "the emitter jog at $jog_y um comes within 0.21 um of the tail's Metal2"
}

# Join the emitters and take the node from the centre line over to RD
# The jog runs under the A_N pin and clear of the tail's drain strips.
weft::hwire m2 $q1x $q2x $qy $wire
weft::vwire m2 $centre [expr {$jog_y - $wire / 2.0}] $qy $wire
weft::hwire m2 [expr {$centre - $wire / 2.0}] [expr {$rdx + $wire / 2.0}] $jog_y $wire
weft::vwire m2 $rdx [expr {$jog_y - $wire / 2.0}] [expr {$e_head + $weft::rppd_via_reach}] $wire

# Take the tail drains over to RD
weft::hwire m2 [expr {[lindex $drains 0] - $metal / 2.0}] [expr {$rdx + $head_across}] $bus_y $wire

# Join the tail gates and strap them down to VBN
set strap_x [expr {[lindex $sources end] + $metal / 2.0 + 0.24 + 0.15}]
lassign [weft::join_gates $mt [expr {$strap_x + 0.15}]] gate_left gate_bottom gate_right gate_top
weft::vwire m1 $strap_x [expr {$template::vbn_centre - 0.24}] $gate_top 0.30
weft::centred via1 $strap_x $template::vbn_centre $weft::via_cut $weft::via_cut

# Run the tail sources down into VEE
weft::strips_to_vee $mt

# Run the Q2 ring's outer side down into VEE
weft::vwire m1 [dict get $tie2 right] 0 [dict get $tie2 bottom] [dict get $tie2 metal]

# Draw the input pins on the bases
set ring_y [dict get $tie2 bottom]
set base_y [expr {$qy + $weft::npn_base_y}]
set pin_low [expr {$ring_y - 0.07}]
set pin_high [expr {$base_y + $weft::via_cut / 2.0 + 0.045}]
set input_track [expr {int(floor($q1x / $template::pitch))}]
foreach {net track} [list A $input_track A_N [expr {$sites - $input_track}]] {
    set x [weft::signal_pin $net $track $pin_low $pin_high]
    weft::centred via1 $x $base_y $weft::via_cut $weft::via_cut
}

# Draw the output pins on the input pins' tracks, Y on the left
# The output pair then has the input pair's spacing, so a link between two cells of one orientation
# is two equal routes. Q2's collector is Y, so each leg crosses the cell on Metal3 to the pin on the
# other side. Both legs rise from their collector through Via1 and Via2, 0.50 um in from the
# transistor's centre to clear the pin above it, and drop to their pin through Via2, over the same
# Metal3 length, at two heights.
set out_high [expr {$collector_top - 0.04}]
set y_x [weft::signal_pin Y $input_track $collector_bottom $out_high]
set y_n_x [weft::signal_pin Y_N [expr {$sites - $input_track}] $collector_bottom $out_high]
set cross_width 0.30
set leg_y [expr {$collector_bottom + 1.00}]
set leg_y_n [expr {$leg_y + 1.00}]
set tap 0.50
foreach {from to y} [list [expr {$q2x - $tap}] $y_x $leg_y [expr {$q1x + $tap}] $y_n_x $leg_y_n] {
    weft::centred m2 $from $y $weft::stack_pad $weft::stack_pad
    weft::centred via1 $from $y $weft::via_cut $weft::via_cut
    weft::centred via2 $from $y $weft::via_cut $weft::via_cut
    weft::centred m3 $from $y $weft::stack_pad $weft::stack_pad
    weft::hwire m3 $from $to $y $cross_width
    weft::centred m3 $to $y $weft::stack_pad $weft::stack_pad
    weft::centred via2 $to $y $weft::via_cut $weft::via_cut
    weft::centred m2 $to $y $weft::stack_pad $weft::stack_pad
}
weft::say [format "output legs cross on Metal3, %.2f um each" [expr {abs($q2x - $tap - $y_x)}]]

# Write the views, with no gate area claimed for the npn13G2 bases
weft::finish {A A_N}
