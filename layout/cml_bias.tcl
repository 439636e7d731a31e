# cml_bias layout

set here [file dirname [file normalize [info script]]]
foreach part {setup routes rails devices output} {
    source [file join $here lib $part.tcl]
}
weft::begin cml_bias 9.60
weft::ports $cells::cml_bias::ports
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

# Give each 1 mA wire 1 um of metal
set wire 1.0

# Draw rails
weft::rails

# Fold the reference resistor in two rows under VCC
weft::rppd RR1 $centre $rr1y $ref 90
weft::rppd RR2 $centre $rr2y $ref 90 1
lassign [weft::rppd_heads $ref $centre] left right
set head_half [expr {[dict get $ref w] / 2.0 - 0.02}]

# Feed RR1 from VCC
weft::vwire m1 $left [expr {$rr1y - $head_half}] [expr {$template::height - $template::rail_width / 2.0}] $wire

# Join the two rows at R1
weft::vwire m1 $right [expr {$rr2y - $head_half}] [expr {$rr1y + $head_half}] $wire

# Place the master with two contact columns, so each strip carries its current
set mm [weft::nmos MM $mmx $mmy $master {ccols 2 viadrn 0 viasrc 100}]
lassign [dict get $mm strips] vee_left vbn_left vee_middle vbn_right vee_right

# Run the master sources down into VEE
weft::strips_to_vee $mm [list $vee_left $vee_middle $vee_right]

# Run the master drains down into the VBN rail
foreach x [list $vbn_left $vbn_right] {
    weft::vwire m2 $x $template::vbn_centre [expr {[dict get $mm metal_bottom] + 1.0}] 0.40
}

# Join the gates and tie them to the drains over Metal2
lassign [weft::join_gates $mm] gate_left gate_bottom gate_right gate_top
set bar_bottom [expr {[dict get $mm metal_top] - 0.50}]
weft::rect m2 [expr {$left - $wire / 2.0}] $bar_bottom [expr {$gate_right + 0.05}] [expr {$bar_bottom + $wire}]
weft::via1_row [expr {$gate_left + 0.05}] [expr {$gate_right - 0.05}] [expr {($gate_bottom + $gate_top) / 2.0}]

# Bring VBN from RR2 down to the master
weft::vwire m2 $left $bar_bottom [expr {$rr2y + 1.10}] $wire

weft::finish
