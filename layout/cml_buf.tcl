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
# The tail sits low enough to leave room for its Metal1 drain bar under the rings' ties.
set centre [expr {$weft::width / 2.0}]
set q1x [expr {$centre - [weft::npn_pitch] / 2.0}]
set q2x [expr {$centre + [weft::npn_pitch] / 2.0}]
set rly [expr {18.13 - [weft::rppd_half $load]}]
set qy [expr {$rly - [weft::rppd_half $load] - 4.22}]
set rdx [expr {$weft::width - 1.60}]
set rdy [expr {3.95 + [weft::rppd_half $drop]}]
set mtx [expr {0.30 + [weft::nmos_half $tail]}]
set mty 4.62

# Pin tracks
set input_track [expr {int(floor($q1x / $template::pitch))}]
set a_n_x [expr {($sites - $input_track) * $template::pitch}]
set pin_half [expr {$template::pin_width / 2.0}]

# Metal1 and Metal2 spaces beside wide wires
set m1_space 0.25
set m2_space 0.24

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

# Join the emitters and run the bar on to RD's E head
# The bar takes the full height of the kit's emitter Metal2, so it crosses both pin columns as one
# rectangle, and RD's E head lies inside it.
lassign $weft::npn_emitter_m2 emitter_left emitter_bottom emitter_right emitter_top
set bar_low [expr {$qy + $emitter_bottom}]
set bar_high [expr {$qy + $emitter_top}]
if {$bar_high - $bar_low < $wire || $e_head - $weft::rppd_inner < $bar_low
        || $e_head + $weft::rppd_via_reach > $bar_high} {
    weft::fail "RD's E head at $e_head um does not sit inside the emitter bar"
}
weft::rect m2 [expr {$q1x + $emitter_left}] $bar_low [expr {$rdx + $head_across}] $bar_high

# Join the tail gates and strap them down to VBN
set strap_x [expr {[lindex $sources end] + $metal / 2.0 + 0.24 + 0.15}]
lassign [weft::join_gates $mt [expr {$strap_x + 0.15}]] gate_left gate_bottom gate_right gate_top
weft::vwire m1 $strap_x [expr {$template::vbn_centre - 0.24}] $gate_top 0.30
weft::centred via1 $strap_x $template::vbn_centre $weft::via_cut $weft::via_cut

# Place the drain bar between the gate join and the rings' ties
# No Metal2 may cross a pin column below the input pins, so the drains cross both columns on Metal1,
# 2.0 um wide for 1 mA, and the bar stops short of the Q2 ring's tie to VEE.
set drain_bar 2.0
set ring_bottom [expr {[dict get $tie1 bottom] - [dict get $tie1 metal] / 2.0}]
set drain_top [expr {$ring_bottom - $m1_space}]
set drain_bottom [expr {$drain_top - $drain_bar}]
set drain_left [expr {[lindex $drains 0] - $metal / 2.0}]
set drain_right [expr {[dict get $tie2 right] - [dict get $tie2 metal] / 2.0 - $m1_space}]
if {$drain_bottom - $gate_top < $m1_space - 1e-6} {
    weft::fail [format "the drain bar comes within %.3f um of the gate join" [expr {$drain_bottom - $gate_top}]]
}
weft::rect m1 $drain_left $drain_bottom $drain_right $drain_top

# Carry each drain strip's Metal2 over the gate join and down onto the bar
set drain_vias 0
foreach x $drains {
    weft::vwire m2 $x [dict get $mt metal_top] $drain_top $metal
    incr drain_vias [weft::via1_column $x [expr {$drain_bottom + 0.05}] [expr {$drain_top - 0.05}]]
}

# Rise from the bar right of A_N's column and run down to RD's T head on Metal2
set down_left [expr {$a_n_x + $pin_half + $m2_space}]
set down_x [expr {$down_left + $wire / 2.0}]
if {$down_left + $wire > $drain_right - 0.05} {
    weft::fail "the drain bar ends at $drain_right um, short of the Metal2 down to RD"
}
set rise [weft::stack $down_x [expr {($drain_bottom + $drain_top) / 2.0}] {m1 m2} 3 4]
set run_bottom [expr {$t_head - $weft::rppd_via_reach}]
if {$run_bottom - ($template::vbn_centre + $template::vbn_width / 2.0) < $m2_space - 1e-6} {
    weft::fail "the drain run at $run_bottom um comes too close to the VBN rail"
}
weft::vwire m2 $down_x $run_bottom $drain_top $wire
weft::rect m2 $down_left $run_bottom [expr {$rdx + $head_across}] [expr {$run_bottom + $wire}]
weft::say "tail drains join on Metal1 through $drain_vias vias and rise through $rise vias right of A_N"

# Run the tail sources down into VEE
weft::strips_to_vee $mt

# Run the Q2 ring's outer side down into VEE
weft::vwire m1 [dict get $tie2 right] 0 [dict get $tie2 bottom] [dict get $tie2 metal]

# Draw the input pins on the bases
set ring_y [dict get $tie2 bottom]
set base_y [expr {$qy + $weft::npn_base_y}]
set pin_low [expr {$ring_y - 0.07}]
set pin_high [expr {$base_y + $weft::via_cut / 2.0 + 0.045}]
foreach {net track} [list A $input_track A_N [expr {$sites - $input_track}]] {
    set x [weft::signal_pin $net $track $pin_low $pin_high]
    weft::centred via1 $x $base_y $weft::via_cut $weft::via_cut
}

# Draw the output pins on the input pins' tracks, Y on the left
# The output pair then has the input pair's spacing, so a link between two cells of one orientation
# is two equal routes.
set out_high [expr {$collector_top - 0.04}]
set y_x [weft::signal_pin Y $input_track $collector_bottom $out_high]
set y_n_x [weft::signal_pin Y_N [expr {$sites - $input_track}] $collector_bottom $out_high]

# Run each collector across to its pin on Metal2
# Q2's collector is Y, so the legs cross. Each leg leaves its collector wire through one Via1,
# 0.50 um in from the transistor's centre to clear the other pin, and ends at the near edge of its
# own pin, so no part of a leg lies over a pin column. The legs overlap in x and run 1.00 um apart.
# They run high on the collector wires and at the narrowest Metal2, which holds each output's
# wiring near the 2.5 fF that the sizing allows for it.
set leg_width 0.20
set leg_y [expr {$collector_bottom + 1.50}]
set leg_y_n [expr {$leg_y + 1.00}]
set tap 0.50
set reach [expr {$weft::via_cut / 2.0 + 0.10}]
foreach {from to y} [list [expr {$q2x - $tap}] [expr {$y_x + $pin_half}] $leg_y \
        [expr {$q1x + $tap}] [expr {$y_n_x - $pin_half}] $leg_y_n] {
    weft::centred via1 $from $y $weft::via_cut $weft::via_cut
    set far [expr {$from > $to ? $from + $reach : $from - $reach}]
    weft::hwire m2 [expr {min($to, $far)}] [expr {max($to, $far)}] $y $leg_width
}
weft::say [format "output legs cross on Metal2, %.2f um each" [expr {abs($q2x - $tap + $reach - $y_x - $pin_half)}]]

# Write the views, with no gate area claimed for the npn13G2 bases
weft::finish {A A_N}
