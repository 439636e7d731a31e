# cml_bias layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::begin cml_bias 111.84
foreach key {ref delta collector load follower bleed isolation latch master loop_tail cap ratio} {
    set $key [dict get $weft::size $key]
}
if {$ratio != 8} {
    weft::fail "the core row draws eight Q1 about Q2, and the sizes ask for a ratio of $ratio"
}

# Floor plan
# All nineteen npn13G2 stand in one row under VCC and share ring sides. The core sits in the
# middle, QDUM1, four Q1, Q2, four Q1 and QDUM2, with the loop pairs and QX on its left and QF,
# QST and QD on its right. Cells whose collector is VCC or B stand upright, with the collector
# at the top, where it runs into the rail or onto lane B. The others stand upside down, so
# that their collectors face the channel under the row. Below the channel lie MT, RX and RL1
# on the left, MV under the core, and MM with RREF and R1 on the right. RB, RV and RF lie end
# to end on the bottom line beside the VEE rail, under RL1, MV and the right-hand end of the row.
set pitch [weft::npn_pitch]
lassign $weft::npn_ring_outer ring_left ring_low ring_right ring_high
set first_x [expr {($weft::width - 18 * $pitch) / 2.0}]
set column_offset [expr {$ring_right - $weft::npn_ring_width / 2.0}]
set tie_metal [expr {$weft::npn_ring_width - 0.10}]

# Row heights
# The rings end 0.22 um under the VCC rail, so the tie Metal1 of an upside-down ring keeps 0.27 um from it.
set vcc_bottom [expr {$template::height - $template::rail_width / 2.0}]
set ring_top [expr {$vcc_bottom - 0.22}]
set flipped_y [expr {$ring_top + $ring_low}]
set upright_y [expr {$ring_top - $ring_high}]
set ring_bottom [expr {$upright_y + $ring_low}]

# Lanes in the row
# Lane B covers the base cuts of the upside-down cells, 0.255 um over their emitter pads.
# From QF to QD it widens upwards to 1.40 um, enough for the whole 1.2 mA of QD's emitter, since
# the collectors of QF, QST and QL2 draw on it besides RREF.
# Lane P runs 0.70 um under their collector bars, inside the bare side of each ring.
set lane_b [expr {$flipped_y - $weft::npn_base_y - 0.10}]
set lane_b_width 0.62
set lane_b_wide 1.40
set lane_p [expr {$flipped_y - 2.45}]
set lane_p_width 0.50

# Channel tracks under the row, on a 0.70 um pitch
# C1 comes first, then C2 left of Q2 and D right of it, then O1 over MV, then T.
set track 0.40
set track_c1 [expr {$ring_bottom - 0.52}]
set track_c2 [expr {$track_c1 - 0.70}]
set track_d $track_c2
set track_o1 [expr {$track_c2 - 0.70}]
set track_t [expr {$track_o1 - 0.70}]

# Return the height of an rppd that sits as low as its heads allow beside the VEE rail
proc bottom_line {sized} {
    return [expr {$template::rail_width / 2.0 + 0.22 + [dict get $sized w] / 2.0 - 0.02}]
}

# Bottom rows
# RF, RB and RV sit on the bottom line, RL1 one EXTBlock space above the line of RF, the widest
# of them, and the RC line one more space above RL1. The tails keep their drain Metal2 0.29 um
# over the VBN rail. RREF, R1 and RX keep 0.30 um of pSD space to the gates of MM and MT below them.
# MV stands 0.20 um higher than the tails, so its gate poly keeps 0.33 um from the SalBlock of RF.
set rf_y [bottom_line $follower]
set rb_y [bottom_line $bleed]
set rv_y [bottom_line $isolation]
set rl1_y [expr {$rf_y + ([dict get $follower w] + [dict get $load w]) / 2.0 + 0.40 + 0.31}]
set rc_y [expr {$rl1_y + ([dict get $load w] + [dict get $collector w]) / 2.0 + 0.40 + 0.31}]
set tail_bottom [expr {$template::vbn_centre + $template::vbn_width / 2.0 + 0.22}]
set mm_finger [expr {[dict get $master w] / [dict get $master ng]}]
set ref_y [expr {$tail_bottom + $mm_finger + 0.37 + 0.30 + [dict get $ref w] / 2.0 + 0.18 + 0.10}]
set mv_bottom [expr {$tail_bottom + 0.20}]

# Wire widths
# RREF carries 0.7 mA from QD and the master 1 mA into its drains, at 1 mA per um of Metal2 or Metal3.
# The follower's emitter current of up to 0.33 mA runs on 0.50 um of Metal3.
set wide 1.00
set follower_wire 0.50
set narrow 0.30

# Kit cell terminals, relative to the emitter of an upright cell
# Side cuts sit on a bar drawn out past the emitter pad, clear of it.
set pad {-0.925 -0.785 0.925 0.77}
set base_reach 1.55
set side_via 1.35

# Return the orientation and the emitter height of a row cell
proc row_place {placement} {
    global upright_y flipped_y
    return [dict get [list \
        upright [list 0 $upright_y] upright_mirrored [list h $upright_y] \
        flipped [list v $flipped_y] flipped_mirrored [list 180 $flipped_y]] $placement]
}

# Return the height of a terminal bar or an edge of the emitter pad of a row cell
proc row_terminal {name part} {
    global placed y pad
    set sign [expr {[string match upright* $placed($name)] ? 1 : -1}]
    set centre $y($name)
    lassign $weft::npn_collector collector_left collector_low collector_right collector_high
    switch $part {
        base {return [expr {$centre + $sign * $weft::npn_base_y}]}
        collector {return [expr {$centre + $sign * ($collector_low + $collector_high) / 2.0}]}
        pad_low {return [expr {$centre + ($sign > 0 ? [lindex $pad 1] : -[lindex $pad 3])}]}
        pad_high {return [expr {$centre + ($sign > 0 ? [lindex $pad 3] : -[lindex $pad 1])}]}
    }
}

# Widen an rppd head's Metal1 along the row and return its contact position
# The Metal1 stops 0.03 um short of the body and reaches outwards.
proc head {sized x y side {outward 0.35}} {
    set contact [expr {$x + $side * ([weft::rppd_half $sized] + $weft::rppd_contact)}]
    set inner [expr {$contact - $side * ($weft::rppd_contact - 0.03)}]
    set outer [expr {$contact + $side * $outward}]
    weft::hwire m1 [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] $y [expr {[dict get $sized w] - 0.04}]
    return $contact
}

# Join a 0.24 um terminal bar to Metal3 through Via1 and Via2
# The Metal2 landing keeps the bar's height, 0.24 um from the emitter pad and lane B.
proc bar_stack {x y} {
    weft::centred m2 $x $y 0.64 0.24
    weft::centred via1 $x $y $weft::via_cut $weft::via_cut
    weft::centred via2 $x $y $weft::via_cut $weft::via_cut
    weft::centred m3 $x $y 0.40 0.40
}

# Stop the run where two parts come closer than a space
proc keep_apart {what low high space} {
    if {$high - $low < $space - 1e-6} {
        weft::fail [format "%s come within %.2f um of each other, short of %.2f um" $what [expr {$high - $low}] $space]
    }
}

# Draw rails
weft::rails

# Place the row, each ring tied on the side away from its collector wire
set row {
    QX flipped QL1 upright QL2 upright_mirrored QS1 upright QS2 upright_mirrored
    QDUM1 flipped Q1_1 flipped Q1_2 flipped Q1_3 flipped Q1_4 flipped Q2 flipped
    Q1_5 flipped_mirrored Q1_6 flipped_mirrored Q1_7 flipped_mirrored Q1_8 flipped_mirrored
    QDUM2 flipped_mirrored QF upright QST upright QD upright
}
set slot 0
set contacts 0
foreach {name placement} $row {
    set placed($name) $placement
    set x($name) [expr {$first_x + $slot * $pitch}]
    lassign [row_place $placement] orient y($name)
    weft::npn $name $x($name) $y($name) $orient
    set bare [expr {[string match upright* $placement] ? "top" : "bottom"}]
    set tie [weft::npn_tie $x($name) $y($name) $bare]
    incr contacts [dict get $tie contacts]
    incr slot
}
weft::say "row of $slot npn13G2, rings tied with $contacts contacts"
set core_q1 {Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7 Q1_8}

# Tie every terminal of the dummies to their rings
foreach name {QDUM1 QDUM2} {
    weft::rect m1 [expr {$x($name) - $column_offset}] [expr {[row_terminal $name collector] - 0.12}] \
        [expr {$x($name) + $column_offset}] [expr {[row_terminal $name base] + 0.12}]
}

# Run the VCC collectors straight up into the rail
# QD, QS1 and QS2 are diodes: a side strap joins the base bar to the collector bar.
foreach name {QD QS1 QS2} {
    set side [expr {$placed($name) eq "upright_mirrored" ? -1 : 1}]
    set collector_bar [row_terminal $name collector]
    weft::vwire m1 $x($name) [expr {$collector_bar - 0.12}] [expr {$vcc_bottom + 0.10}] \
        [expr {2 * [lindex $weft::npn_collector 2]}]
    set base_bar [row_terminal $name base]
    weft::hwire m1 $x($name) [expr {$x($name) + $side * $base_reach}] $base_bar 0.24
    weft::hwire m1 $x($name) [expr {$x($name) + $side * $base_reach}] $collector_bar 0.24
    weft::vwire m1 [expr {$x($name) + $side * $side_via}] [expr {$base_bar - 0.12}] [expr {$collector_bar + 0.12}] $narrow
}

# Join the bases on lane B and bring QD's emitter up onto it across the whole pad
set collector_half [lindex $weft::npn_collector 2]
weft::hwire m2 [expr {$x(QX) - 0.30}] [expr {$x(QD) + 0.40}] [expr {$lane_b + $lane_b_width / 2.0}] $lane_b_width
weft::rect m2 [expr {$x(QF) - $collector_half}] $lane_b [expr {$x(QD) + $collector_half}] [expr {$lane_b + $lane_b_wide}]
foreach name [concat QX $core_q1 Q2] {
    weft::centred via1 $x($name) [row_terminal $name base] $weft::via_cut $weft::via_cut
}
weft::vwire m2 $x(QD) [row_terminal QD pad_high] $lane_b [expr {[lindex $pad 2] - [lindex $pad 0]}]
weft::net_label B metal2 [expr {$x(QDUM1) - 0.50}] $lane_b [expr {$x(QDUM1) + 0.50}] [expr {$lane_b + $lane_b_width}]

# Raise the collectors of QF and QST onto the wide part of lane B, twelve cuts each
set b_join_y [expr {$lane_b + $lane_b_wide / 2.0}]
foreach name {QF QST} {
    weft::vwire m1 $x($name) [expr {[row_terminal $name collector] - 0.12}] [expr {$lane_b + $lane_b_wide}] \
        [expr {2 * $collector_half}]
    weft::stack $x($name) $b_join_y {m1 m2} 4 3
}

# Raise QL2's collector onto lane B with three cuts
weft::vwire m1 $x(QL2) [expr {[row_terminal QL2 collector] - 0.12}] [expr {$lane_b + $lane_b_width / 2.0 + 0.20}] \
    [expr {2 * $collector_half}]
weft::stack $x(QL2) [expr {$lane_b + $lane_b_width / 2.0}] {m1 m2} 3 1

# Join the Q1 emitters on lane P, which runs on past QDUM2
set lane_p_y [expr {$lane_p + $lane_p_width / 2.0}]
set p_exit [expr {$x(QDUM2) + $pitch / 2.0}]
weft::hwire m2 [expr {$x(Q1_1) - 0.20}] [expr {$p_exit + 0.20}] $lane_p_y $lane_p_width
foreach name $core_q1 {
    weft::vwire m2 $x($name) $lane_p [row_terminal $name pad_low] 0.40
}
weft::net_label P metal2 [expr {$x(Q1_1) - 0.20}] $lane_p [expr {$x(Q1_1) + 0.20}] [expr {$lane_p + $lane_p_width}]

# Drop the Q1 collectors onto the C1 track
foreach name $core_q1 {
    weft::vwire m1 $x($name) [expr {$track_c1 - $track / 2.0}] [expr {[row_terminal $name collector] + 0.12}] $track
    weft::centred via1 $x($name) $track_c1 $weft::via_cut $weft::via_cut
}

# Drop Q2's collector onto the C2 track and its emitter onto the D track on Metal3
weft::vwire m1 $x(Q2) [expr {$track_c2 - $track / 2.0}] [expr {[row_terminal Q2 collector] + 0.12}] $track
weft::centred via1 $x(Q2) $track_c2 $weft::via_cut $weft::via_cut
set d_drop [expr {$x(Q2) + 0.65}]
set d_top [expr {$flipped_y - 0.45}]
weft::stack $d_drop $d_top {m2 m3} 1 2
weft::vwire m3 $d_drop $track_d [expr {$d_top + 0.30}] $narrow
weft::stack $d_drop $track_d {m2 m3}

# Place the loop load with its O1 head under QL1
set o1_drop [expr {$x(QL1) - 0.20}]
set load_reach [expr {[weft::rppd_half $load] + $weft::rppd_contact}]
set rl1_x [expr {$o1_drop + $load_reach}]
weft::rppd RL1 $rl1_x $rl1_y $load 90

# Place RC1 and RC2 in one line, mirrored about the centre of QS1 and QS2
set qs_centre [expr {($x(QS1) + $x(QS2)) / 2.0}]
set rc_reach [expr {[weft::rppd_half $collector] + $weft::rppd_head + $weft::rppd_enclosure}]
set rc1_x [expr {$qs_centre - 0.155 - $rc_reach}]
set rc2_x [expr {$qs_centre + 0.155 + $rc_reach}]
weft::rppd RC1 $rc1_x $rc_y $collector 90
weft::rppd RC2 $rc2_x $rc_y $collector 90

# Place MV under the core, 0.65 um past RC2, gate contacts down over the VBN rail
set mv_finger [expr {[dict get $cap w] / [dict get $cap ng]}]
set mv_x [expr {$rc2_x + $rc_reach + 0.65 + [weft::nmos_half $cap]}]
set mv [weft::nmos MV $mv_x [expr {$mv_bottom + $mv_finger / 2.0 - 0.095}] $cap bottom]
lassign [weft::join_gates $mv] mv_gate_left mv_gate_bottom mv_gate_right mv_gate_top

# Place MT at the left edge, sources on the even strips
set mt_finger [expr {[dict get $loop_tail w] / [dict get $loop_tail ng]}]
set mt_x [expr {0.97 + [weft::nmos_half $loop_tail]}]
set mt [weft::nmos MT $mt_x [expr {$tail_bottom + $mt_finger / 2.0 + 0.095}] $loop_tail]

# Place RX above MT, its X head under QX
set rx_reach [expr {[weft::rppd_half $latch] + $weft::rppd_contact}]
set rx_x [expr {$x(QX) - 0.50 + $rx_reach}]
weft::rppd RX $rx_x $ref_y $latch 90

# Place MM at the right edge, its last source strip under the row's last ring column
set right_column [expr {$x(QD) + $column_offset}]
set mm_x [expr {$right_column - [dict get $master ng] / 2.0 * [weft::nmos_pitch $master]}]
set mm [weft::nmos MM $mm_x [expr {$tail_bottom + $mm_finger / 2.0 + 0.095}] $master]

# Place RREF above MM and R1 beside it, their D heads side by side
set ref_reach [expr {[weft::rppd_half $ref] + $weft::rppd_head + $weft::rppd_enclosure}]
set delta_reach [expr {[weft::rppd_half $delta] + $weft::rppd_head + $weft::rppd_enclosure}]
set ref_x [expr {$mm_x - 0.10}]
set r1_x [expr {$ref_x - $ref_reach - 0.36 - $delta_reach}]
weft::rppd RREF $ref_x $ref_y $ref 90
weft::rppd R1 $r1_x $ref_y $delta 90

# Place RF on the bottom line left of MM, its F head towards MM under QF's emitter
set follower_reach [expr {[weft::rppd_half $follower] + $weft::rppd_head + $weft::rppd_enclosure}]
set rf_x [expr {$mm_x - [weft::nmos_half $master] - 1.63 - $follower_reach}]
weft::rppd RF $rf_x $rf_y $follower 90

# Place RV and then RB to its left on the bottom line, their F heads facing each other
# RV's VBN head keeps its Metal1 0.36 um from the VEE head of RF.
set isolation_reach [expr {[weft::rppd_half $isolation] + $weft::rppd_head + $weft::rppd_enclosure}]
set bleed_reach [expr {[weft::rppd_half $bleed] + $weft::rppd_head + $weft::rppd_enclosure}]
set rv_x [expr {$rf_x - $follower_reach - 0.60 - $isolation_reach}]
set rb_x [expr {$rv_x - $isolation_reach - 0.45 - $bleed_reach}]
weft::rppd RV $rv_x $rv_y $isolation 90
weft::rppd RB $rb_x $rb_y $bleed 90
set rv_vbn [lindex [weft::rppd_heads $isolation $rv_x] 1]

# Check the gaps that move with the resistor lengths
keep_apart "RL1 and MV" [expr {$rl1_x + [weft::rppd_half $load] + $weft::rppd_head + $weft::rppd_enclosure}] \
    [expr {$mv_x - [weft::nmos_half $cap]}] 0.60
keep_apart "MV and R1" [expr {$mv_x + [weft::nmos_half $cap]}] [expr {$r1_x - $delta_reach}] 0.60
keep_apart "the gate contacts of MV and the SalBlock of RF" \
    [expr {$rf_y + [dict get $follower w] / 2.0 + $weft::rppd_salblock}] [expr {$mv_bottom - 0.37}] 0.20
keep_apart "the drain Metal2 of MV and the O1 track" \
    [expr {[dict get $mv metal_top]}] [expr {$track_o1 - $track / 2.0}] 0.21
keep_apart "the left end of the MV gate bar and RV's VBN head" $mv_gate_left $rv_vbn 0.41
keep_apart "RV's VBN head and the right end of the MV gate bar" [expr {$rv_vbn + 0.23}] $mv_gate_right 0.00
keep_apart "RB and RL1" [expr {$rb_y + [dict get $bleed w] / 2.0 + $weft::rppd_salblock}] \
    [expr {$rl1_y - [dict get $load w] / 2.0 - $weft::rppd_salblock}] 0.31
keep_apart "the O1 drop of RB and the VCC drop of RL1" \
    [expr {$rb_x - [weft::rppd_half $bleed] - $weft::rppd_contact + $narrow / 2.0}] \
    [expr {$rl1_x + $load_reach - 0.30}] 0.24
keep_apart "RX and RC1" [expr {$rx_x + $rx_reach + $weft::rppd_head + $weft::rppd_enclosure - $weft::rppd_contact}] \
    [expr {$rc1_x - $rc_reach}] 0.31
keep_apart "the B head of RREF and the VEE strap" [expr {$ref_x + $ref_reach - $weft::rppd_head - $weft::rppd_enclosure + $weft::rppd_contact + 0.55}] \
    [expr {$right_column + 0.12 - $narrow / 2.0}] 0.22

# Draw the channel tracks, each out to the last drop it serves
set rx_x_head [head $latch $rx_x $ref_y -1]
set rx_c2_head [head $latch $rx_x $ref_y 1]
weft::hwire m2 [expr {$x(QL1) - $side_via - 0.20}] [expr {$x(Q1_8) + 0.20}] $track_c1 $track
weft::hwire m2 [expr {$rx_c2_head - 0.23}] [expr {$x(Q2) + 0.15}] $track_c2 $track
weft::hwire m2 [expr {$d_drop - 0.25}] [expr {$x(QST) - $side_via + 0.20}] $track_d $track
weft::hwire m2 [expr {$x(QX) - 0.30}] [expr {$x(QF) - $side_via + 0.20}] $track_o1 $track
weft::net_label C1 metal2 [expr {$x(Q1_1) + 1.0}] [expr {$track_c1 - 0.2}] [expr {$x(Q1_1) + 2.0}] [expr {$track_c1 + 0.2}]
weft::net_label C2 metal2 [expr {$x(Q1_4) + 1.0}] [expr {$track_c2 - 0.2}] [expr {$x(Q1_4) + 2.0}] [expr {$track_c2 + 0.2}]
weft::net_label D metal2 [expr {$x(Q1_5) + 1.0}] [expr {$track_d - 0.2}] [expr {$x(Q1_5) + 2.0}] [expr {$track_d + 0.2}]
weft::net_label O1 metal2 [expr {$mv_x - 0.5}] [expr {$track_o1 - 0.2}] [expr {$mv_x + 0.5}] [expr {$track_o1 + 0.2}]

# Join the MV strips on a Metal1 bar along their tops and tie it to the ring columns at both ends
# The columns reach VEE through the ring ties and the end straps, and MV draws no current.
set mv_strips [dict get $mv strips]
set mv_top [dict get $mv metal_top]
weft::rect m1 [expr {[lindex $mv_strips 0] - [dict get $mv metal] / 2.0}] [expr {$mv_top - 0.20}] \
    [expr {[lindex $mv_strips end] + [dict get $mv metal] / 2.0}] [expr {$mv_top + 0.20}]
set mv_columns {}
foreach {name placement} $row {
    set column [expr {$x($name) + $column_offset}]
    if {$column > [lindex $mv_strips 0] && $column < [lindex $mv_strips end]} {
        lappend mv_columns $column
    }
}
foreach column [list [lindex $mv_columns 0] [lindex $mv_columns end]] {
    weft::vwire m1 $column [expr {$mv_top - 0.20}] [expr {$ring_bottom + 0.30}] $tie_metal
}

# Drop the MV gate bar onto the VBN rail through a Metal1 plate, out to RV's VBN head
# Centre the via row on the 5 nm grid, because Magic drops a cut whose square snaps one step narrow.
weft::rect m1 $mv_gate_left [expr {$template::vbn_centre - 0.24}] [expr {$rv_vbn + 0.23}] $mv_gate_top
set plate_centre [template::snap [expr {($mv_gate_left + $rv_vbn) / 2.0}]]
set plate_reach [expr {$plate_centre - $mv_gate_left - 0.10}]
set plate_vias [weft::via1_row [expr {$plate_centre - $plate_reach}] [expr {$plate_centre + $plate_reach}] \
    $template::vbn_centre]
weft::say "MV gate plate on VBN with $plate_vias vias"

# Run the end columns of the row down to the VEE strips of MT and MM
# Beside MM the strap runs 0.12 um outside the column to clear the last gate contact.
weft::vwire m1 [expr {$x(QX) - $column_offset}] [expr {[dict get $mt metal_top] - 0.10}] [expr {$ring_bottom + 0.30}] $tie_metal
weft::vwire m1 [expr {$right_column + 0.12}] [expr {[dict get $mm metal_top] - 0.10}] [expr {$ring_bottom + 0.30}] $narrow

# Join the MT gates and strap them down to VBN
set mt_strap [expr {[lindex [dict get $mt sources] end] + [dict get $mt metal] / 2.0 + 0.24 + 0.15}]
lassign [weft::join_gates $mt [expr {$mt_strap + 0.15}]] gate_left gate_bottom gate_right gate_top
weft::vwire m1 $mt_strap [expr {$template::vbn_centre - 0.24}] $gate_top $narrow
weft::centred via1 $mt_strap $template::vbn_centre $weft::via_cut $weft::via_cut
weft::strips_to_vee $mt

# Join the MM gates and strap them down to VBN on the left
set mm_strap [expr {[lindex [dict get $mm sources] 0] - [dict get $mm metal] / 2.0 - 0.24 - 0.15}]
lassign [weft::join_gates $mm] gate_left gate_bottom gate_right gate_top
weft::rect m1 [expr {$mm_strap - 0.15}] $gate_bottom $gate_left $gate_top
weft::vwire m1 $mm_strap [expr {$template::vbn_centre - 0.24}] $gate_top $narrow
weft::centred via1 $mm_strap $template::vbn_centre $weft::via_cut $weft::via_cut
weft::strips_to_vee $mm

# Join the MM drains on a 1 um Metal2 bus over the gate contacts
set d_bus_low [expr {$gate_top + 0.09}]
set d_bus_high [expr {$d_bus_low + $wide}]
foreach strip [dict get $mm drains] {
    weft::vwire m2 $strip [dict get $mm metal_top] $d_bus_high [dict get $mm metal]
}

# Join the D heads of R1 and RREF onto the bus and up to the D track
# Four cuts on the RREF head carry its 0.7 mA.
set r1_d [head $delta $r1_x $ref_y 1]
set ref_d [head $ref $ref_x $ref_y -1]
set d_block_left [expr {$r1_d - 0.25}]
weft::rect m2 $d_block_left $d_bus_low [expr {[lindex [dict get $mm drains] end] + [dict get $mm metal] / 2.0}] $d_bus_high
weft::rect m2 $d_block_left $d_bus_low [expr {$ref_d + 0.28}] [expr {$track_d + $track / 2.0}]
foreach contact [list [expr {$r1_d + 0.05}] [expr {$ref_d - 0.05}]] {
    weft::cut_line via1 $weft::via_cut $weft::via_pitch $contact [expr {$ref_y - 0.85}] $contact [expr {$ref_y + 0.85}]
}

# Bring B from QD's emitter down onto the far head of RREF
# Four cuts in each layer and a 1 um Metal3 drop carry its 0.7 mA.
set ref_b [head $ref $ref_x $ref_y 1 0.55]
set b_stack_x [expr {$ref_b - $weft::rppd_contact + 0.03 + 0.405}]
set b_stack_y [expr {$ref_y + 0.40}]
weft::stack $x(QD) $upright_y {m2 m3} 2 2
weft::stack $b_stack_x $b_stack_y {m1 m2 m3} 2 2
weft::vwire m3 $x(QD) $b_stack_y $upright_y $wide
weft::hwire m3 $x(QD) $b_stack_x $b_stack_y $wide

# Bring P from lane P down onto the P head of R1
set r1_p [head $delta $r1_x $ref_y -1]
weft::stack $p_exit $lane_p_y {m2 m3}
weft::vwire m3 $p_exit $ref_y $lane_p_y $narrow
weft::stack $p_exit $ref_y {m2 m3}
weft::hwire m2 $p_exit $r1_p $ref_y $track
weft::stack $r1_p $ref_y {m1 m2}

# Tie QST's base to the D track and its emitter to VBN
set qst_base [expr {$x(QST) - $side_via}]
weft::hwire m1 [expr {$x(QST) - $base_reach}] $x(QST) [row_terminal QST base] 0.24
weft::stack $qst_base [row_terminal QST base] {m1 m2}
weft::vwire m2 $qst_base [expr {$track_d - $track / 2.0}] [row_terminal QST base] $track
set qst_emitter [expr {$x(QST) + 0.50}]
weft::stack $qst_emitter $upright_y {m2 m3} 1 2
weft::vwire m3 $qst_emitter $template::vbn_centre $upright_y $narrow
weft::stack $qst_emitter $template::vbn_centre {m2 m3}

# Tie QF's base to the O1 track and bring its emitter down to the F head of RF
# Two cuts a layer and 0.50 um of Metal3 carry the follower's current.
set qf_base [expr {$x(QF) - $side_via}]
weft::hwire m1 [expr {$x(QF) - $base_reach}] $x(QF) [row_terminal QF base] 0.24
weft::stack $qf_base [row_terminal QF base] {m1 m2 m3}
weft::vwire m3 $qf_base $track_o1 [row_terminal QF base] $narrow
weft::stack $qf_base $track_o1 {m2 m3}
set qf_emitter [expr {$x(QF) + 0.50}]
set rf_f [head $follower $rf_x $rf_y 1 0.55]
set rf_stack [expr {$rf_f + 0.155}]
weft::stack $qf_emitter $upright_y {m2 m3} 1 2
weft::vwire m3 $qf_emitter [expr {$rf_y - $follower_wire / 2.0}] $upright_y $follower_wire
weft::hwire m3 $qf_emitter $rf_stack $rf_y $follower_wire
weft::stack $rf_stack $rf_y {m1 m2 m3} 2 1

# Run the VEE head of RF down into the rail on 0.8 um of Metal1
set rf_vee [head $follower $rf_x $rf_y -1 0.55]
weft::rect m1 [expr {$rf_vee - 0.55}] [expr {$template::rail_width / 2.0 - 0.10}] [expr {$rf_vee + 0.25}] $rf_y

# Join the F heads of RB and RV and run F along the bottom line to QF's emitter drop
# RB's 0.06 mA and RV's bias current take 0.30 um of Metal3 and two cuts.
lassign [weft::rppd_heads $bleed $rb_x] rb_o1 rb_f
set rv_f [lindex [weft::rppd_heads $isolation $rv_x] 0]
head $bleed $rb_x $rb_y -1
head $bleed $rb_x $rb_y 1
head $isolation $rv_x $rv_y -1
head $isolation $rv_x $rv_y 1
set f_join [expr {($rb_f + $rv_f) / 2.0}]
weft::rect m1 [expr {$rb_f - $weft::rppd_contact + 0.03}] [expr {$rb_y - ([dict get $bleed w] - 0.04) / 2.0}] \
    [expr {$rv_f + $weft::rppd_contact - 0.03}] [expr {$rv_y + ([dict get $isolation w] - 0.04) / 2.0}]
weft::stack $f_join $rb_y {m1 m2 m3} 2 1
weft::hwire m3 $f_join $qf_emitter $rb_y $narrow
weft::net_label F metal3 [expr {$f_join + 1.0}] [expr {$rb_y - 0.15}] [expr {$f_join + 2.0}] [expr {$rb_y + 0.15}]

# Raise RV's VBN head into the MV gate plate
weft::vwire m1 $rv_vbn $rv_y [expr {$template::vbn_centre + 0.24}] [expr {[dict get $isolation w] - 0.04}]

# Bring RB's O1 head up to the O1 track on Metal3
weft::stack $rb_o1 $rb_y {m1 m2 m3}
weft::vwire m3 $rb_o1 $rb_y $track_o1 $narrow
weft::stack $rb_o1 $track_o1 {m2 m3}

# Bring VCC straight down to the far head of RL1
set rl1_vcc [head $load $rl1_x $rl1_y 1]
weft::stack $rl1_vcc $rl1_y {m1 m2 m3}
weft::vwire m3 $rl1_vcc [expr {$rl1_y - 0.20}] [expr {$vcc_bottom + 0.20}] 0.60

# Tie QL1's collector to the O1 head of RL1 on Metal3
set collector_bar [row_terminal QL1 collector]
bar_stack $o1_drop $collector_bar
head $load $rl1_x $rl1_y -1
weft::stack $o1_drop $rl1_y {m1 m2 m3}
weft::vwire m3 $o1_drop $rl1_y $collector_bar $narrow
weft::stack $o1_drop $track_o1 {m2 m3}

# Raise the bases of QL1 and QL2 on Metal3 from their C tracks
foreach {name side track_y} [list QL1 -1 $track_c1 QL2 1 $track_c2] {
    set base_bar [row_terminal $name base]
    set base_via [expr {$x($name) + $side * $side_via}]
    weft::hwire m1 $x($name) [expr {$x($name) + $side * $base_reach}] $base_bar 0.24
    weft::stack $base_via $base_bar {m1 m2 m3}
    weft::stack $base_via $track_y {m2 m3}
    weft::vwire m3 $base_via $track_y $base_bar $narrow
}

# Take T from the QL emitters over to the MT drain
set t_drop [expr {($x(QL1) + $x(QL2)) / 2.0}]
set mt_drain [lindex [dict get $mt drains] 0]
weft::hwire m2 $x(QL1) $x(QL2) $upright_y $wide
weft::stack $t_drop $upright_y {m2 m3} 1 2
weft::vwire m3 $t_drop $track_t $upright_y $narrow
weft::stack $t_drop $track_t {m2 m3} 2 1
weft::hwire m2 [expr {$mt_drain - $track / 2.0}] $t_drop $track_t $track
weft::vwire m2 $mt_drain [dict get $mt metal_top] [expr {$track_t + $track / 2.0}] $track
weft::net_label T metal2 [expr {$t_drop - 2.0}] [expr {$track_t - 0.2}] [expr {$t_drop - 1.0}] [expr {$track_t + 0.2}]

# Take S1 and S2 from the QS emitters to the inner heads of RC1 and RC2
foreach {name resistor_x side net} [list QS1 $rc1_x 1 S1 QS2 $rc2_x -1 S2] {
    set contact [head $collector $resistor_x $rc_y $side]
    weft::stack $x($name) $upright_y {m2 m3}
    weft::vwire m3 $x($name) $rc_y $upright_y $narrow
    weft::hwire m3 $x($name) $contact $rc_y $narrow
    weft::stack $contact $rc_y {m1 m2 m3}
    weft::net_label $net metal3 [expr {$x($name) - 0.15}] [expr {$rc_y + 1.5}] [expr {$x($name) + 0.15}] [expr {$rc_y + 2.5}]
}

# Bring C1 and C2 down onto the outer heads of RC1 and RC2
foreach {resistor_x side track_y} [list $rc1_x -1 $track_c1 $rc2_x 1 $track_c2] {
    set contact [head $collector $resistor_x $rc_y $side]
    weft::stack $contact $track_y {m2 m3}
    weft::vwire m3 $contact $rc_y $track_y $narrow
    weft::stack $contact $rc_y {m1 m2 m3}
}

# Tie QX: collector onto the O1 track, emitter down to RX, RX over to the C2 track
weft::vwire m1 $x(QX) [expr {$track_o1 - $track / 2.0}] [expr {[row_terminal QX collector] + 0.12}] $track
weft::centred via1 $x(QX) $track_o1 $weft::via_cut $weft::via_cut
set x_top [expr {$flipped_y - 0.30}]
weft::stack $x(QX) $x_top {m2 m3}
weft::vwire m3 $x(QX) $ref_y $x_top $narrow
weft::hwire m3 $rx_x_head $x(QX) $ref_y 0.40
weft::stack $rx_x_head $ref_y {m1 m2 m3}
weft::net_label X metal3 [expr {$x(QX) - 0.15}] [expr {$ref_y + 2.0}] [expr {$x(QX) + 0.15}] [expr {$ref_y + 3.0}]
weft::stack $rx_c2_head $track_c2 {m2 m3}
weft::vwire m3 $rx_c2_head $ref_y $track_c2 $narrow
weft::stack $rx_c2_head $ref_y {m1 m2 m3}

# Write the views
weft::finish
