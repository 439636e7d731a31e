# cml_bias layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::begin cml_bias 12.48
set ref [dict get $weft::size ref]
set master [dict get $weft::size master]
if {[dict get $weft::size segments] != 2} {
    weft::fail "the layout folds two reference segments, the sizes ask for [dict get $weft::size segments]"
}

# Floor plan
# RR1 sits low enough that its R1 head keeps the wide-metal space to the VCC rail.
set centre [expr {$weft::width / 2.0}]
set rr1y 16.33
set rr2y 13.15
set mmx $centre
set mmy 5.36

# Wire widths for 1 mA
# Metal1 may carry 0.5 mA per um and Metal2 1 mA per um at 125 degC.
set wire 1.4
set feed 2.2

# Draw rails
weft::rails

# Fold the reference resistor in two rows under VCC
weft::rppd RR1 $centre $rr1y $ref 90
weft::rppd RR2 $centre $rr2y $ref 90 1
lassign [weft::rppd_heads $ref $centre] left right
set head_half [expr {[dict get $ref w] / 2.0 - 0.02}]

# Find where each head's poly meets the resistor body
# Feed and join Metal1 stop 0.03 um short of it and widen outwards from there.
set left_inner [expr {$left + $weft::rppd_contact - 0.03}]
set right_inner [expr {$right - $weft::rppd_contact + 0.03}]

# Feed RR1 from VCC
weft::rect m1 [expr {$left_inner - $feed}] [expr {$rr1y - $head_half}] \
    $left_inner [expr {$template::height - $template::rail_width / 2.0}]

# Join the two rows at R1
weft::rect m1 $right_inner [expr {$rr2y - $head_half}] [expr {$right_inner + $feed}] [expr {$rr1y + $head_half}]

# Place the master, sources on the even strips
set mm [weft::nmos MM $mmx $mmy $master]
set metal [dict get $mm metal]

# Run the master sources down into VEE
weft::strips_to_vee $mm

# Run the master drains down into the VBN rail
foreach x [dict get $mm drains] {
    weft::vwire m2 $x $template::vbn_centre [expr {[dict get $mm metal_bottom] + 0.01}] $metal
}

# Bring VBN down from RR2 over both of its via rows
set vbn_x [expr {$left - ($weft::rppd_via_reach - $weft::rppd_inner) / 2.0}]
set bar_bottom [expr {[dict get $mm metal_top] - 0.50}]
weft::vwire m2 $vbn_x $bar_bottom [expr {$rr2y + $head_half}] $wire

# Join the gates and tie them to the drains over Metal2
lassign [weft::join_gates $mm] gate_left gate_bottom gate_right gate_top
set bar_left [expr {min($vbn_x - $wire / 2.0, $gate_left - 0.05)}]
weft::rect m2 $bar_left $bar_bottom [expr {$gate_right + 0.05}] [expr {$bar_bottom + $wire}]
weft::via1_row [expr {$gate_left + 0.05}] [expr {$gate_right - 0.05}] [expr {($gate_bottom + $gate_top) / 2.0}]

weft::finish
