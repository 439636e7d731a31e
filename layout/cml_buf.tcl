# cml_buf layout

set here [file dirname [file normalize [info script]]]
foreach part {setup routes rails devices output} {
    source [file join $here lib $part.tcl]
}
weft::begin cml_buf 15.84
weft::ports $cells::cml_buf::ports
set load [dict get $weft::size load]
set drop [dict get $weft::size drop]
set tail [dict get $weft::size tail]
set sites [expr {int(round($weft::width / $template::pitch))}]

# Give each 1 mA wire 1 um of metal
set wire 1.0

# Floor plan
# The pair shares its middle ring side, and its centre line is the cell's.
# The rppd poly keeps 0.9 um from TRANS, and the load's EXTBlock stays 0.155 um under the top edge.
set centre [expr {$weft::width / 2.0}]
set q1x [expr {$centre - [weft::npn_pitch] / 2.0}]
set q2x [expr {$centre + [weft::npn_pitch] / 2.0}]
set qy 11.47
set rly 16.91
set rdy 6.45
set mtx 4.06
set mty 5.36
set jog_y 8.60
set bus_y 3.80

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

# Place the tail with two contact columns, so each strip carries its current
set mt [weft::nmos MT $mtx $mty $tail {ccols 2 viadrn 0 viasrc -90}]
lassign [dict get $mt strips] vee_left t_left vee_middle t_right vee_right
set strip [dict get $mt strip]

# Place RD beside the tail, its E head clear of the gate strap
set strap_x [expr {[dict get $mt right] + 0.37}]
set e_head [expr {$strap_x + 0.15 + 0.20 + $weft::rppd_outer + 0.025}]
set rdx [expr {$e_head + [weft::rppd_half $drop] + $weft::rppd_contact}]
weft::rppd RD $rdx $rdy $drop 90 1
lassign [weft::rppd_heads $drop $rdx] e_head t_head
set head_bottom [expr {$rdy - 1.10}]
set head_top [expr {$rdy + 1.10}]

# Wire collectors to the loads
lassign $weft::npn_collector collector_left collector_bottom collector_right
set collector_width [expr {$collector_right - $collector_left}]
set collector_bottom [expr {$qy + $collector_bottom}]
set collector_top [expr {[lindex [weft::rppd_heads $load $rly] 0] + 0.08}]
foreach x [list $q1x $q2x] {
    weft::vwire m1 $x $collector_bottom $collector_top $collector_width
}

# Join the emitters and take the node from the centre line down to RD
weft::hwire m2 $q1x $q2x $qy $wire
weft::vwire m2 $centre [expr {$jog_y - $wire / 2.0}] $qy $wire
weft::hwire m2 [expr {$centre - $wire / 2.0}] [expr {$e_head + $wire / 2.0}] $jog_y $wire
weft::vwire m2 $e_head $head_bottom [expr {$jog_y + $wire / 2.0}] $wire

# Take the tail drain over to RD
weft::hwire m2 [expr {$t_left - $strip / 2.0}] [expr {$t_head + $wire / 2.0}] $bus_y $wire
weft::vwire m2 $t_head [expr {$bus_y - $wire / 2.0}] $head_top $wire

# Join the tail gates and strap them down to VBN
lassign [weft::join_gates $mt [expr {$strap_x + 0.15}]] gate_left gate_bottom gate_right gate_top
weft::vwire m1 $strap_x [expr {$template::vbn_centre - 0.24}] $gate_top 0.30
weft::centred via1 $strap_x $template::vbn_centre $weft::via_cut $weft::via_cut

# Run the tail sources down into VEE
weft::strips_to_vee $mt [list $vee_left $vee_middle $vee_right]

# Tie the ring metal to VEE beside RD
set ring_y [dict get $tie2 bottom]
set ring_half [expr {[dict get $tie2 metal] / 2.0}]
set tie_left [expr {$t_head + $weft::rppd_outer + 0.22}]
set tie_right [expr {$tie_left + 0.60}]
weft::rect m1 $tie_left 0 $tie_right [expr {$ring_y + $ring_half}]
weft::rect m1 [dict get $tie2 right] [expr {$ring_y - $ring_half}] $tie_right [expr {$ring_y + $ring_half}]

# Draw the input pins on the bases
set base_y [expr {$qy + $weft::npn_base_y}]
set pin_low [expr {$ring_y - 0.07}]
set pin_high [expr {$base_y + $weft::via_cut / 2.0 + 0.045}]
foreach {net track} [list A 10 A_N [expr {$sites - 10}]] {
    set x [weft::signal_pin $net $track $pin_low $pin_high]
    weft::centred via1 $x $base_y $weft::via_cut $weft::via_cut
}

# Draw the output pins on the collector wires
set out_high [expr {$collector_top - 0.04}]
foreach {net track} [list Y_N 11 Y [expr {$sites - 11}]] {
    set x [weft::signal_pin $net $track $collector_bottom $out_high]
    weft::via1_column $x [expr {$collector_bottom + 0.05}] [expr {$out_high - 0.05}]
}

# Write the views, with no gate area claimed for the npn13G2 bases
weft::finish {A A_N}
