#!/usr/bin/env tclsh
# Headroom of the single-level and two-level stacks

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen template.tcl]
source [file join $root gen device.tcl]
source [file join $root gen sizing.tcl]

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "headroom: $message"
    exit 1
}

# Read the table and the cml_buf sizes
if {[llength $argv] != 2} {
    fail "usage: headroom.tcl TABLE SIZE_FILE"
}
lassign $argv table_path size_path
if {[catch {device::load $table_path} message]} {
    fail $message
}
if {![file readable $size_path] || [catch {source $size_path}] || ![info exists size]} {
    fail "cannot read the size file $size_path"
}
set vcc_low 2.375
set vcc_high 2.625
set swing_max 0.400

# Find VBE of the pair at each corner's tail current and at each temperature
set drop [dict get $size drop]
set low {}
set high {}
foreach corner $device::corners {
    set current [dict get $size corner_ma $corner]
    foreach temp $device::temperatures {
        set vbe [device::vbe $corner [dict get $size nx] $temp $current]
        set ohm [sizing::rppd_ohm [dict get $drop w] [dict get $drop l] $corner $temp]
        set volts [expr {$current * $ohm / 1000.0}]
        puts [format "%s %4d degC: tail %.4f mA, VBE %.4f V, drop %.4f V" $corner $temp $current $vbe $volts]
        dict lappend vbes $temp $vbe
        lappend drops $volts
    }
}
set vbe_cold [tcl::mathfunc::max {*}[dict get $vbes -40]]
set vbe_hot [tcl::mathfunc::min {*}[dict get $vbes 125]]
set drop_low [tcl::mathfunc::min {*}$drops]
set drop_high [tcl::mathfunc::max {*}$drops]
puts [format "largest VBE at -40 degC %.3f V, smallest at 125 degC %.3f V" $vbe_cold $vbe_hot]

# Print each row of the headroom table
proc row {name low high} {
    puts [format "%-44s %.2f V to %.2f V" $name $low $high]
}
row "emitter node, VCC - VBE" [expr {$vcc_low - $vbe_cold}] [expr {$vcc_high - $vbe_hot}]
row "upper pair conducting, VBE - 400 mV" [expr {$vbe_hot - $swing_max}] [expr {$vbe_cold - $swing_max}]
row "upper pair off, VBE" $vbe_hot $vbe_cold
row "emitter follower, VBE + 400 mV" [expr {$vbe_hot + $swing_max}] [expr {$vbe_cold + $swing_max}]
row "two-level tail, VCC - 2 VBE" [expr {$vcc_low - 2 * $vbe_cold}] [expr {$vcc_high - 2 * $vbe_hot}]
row "single-level tail, VCC - VBE - drop" [expr {$vcc_low - $vbe_cold - $drop_high}] \
    [expr {$vcc_high - $vbe_hot - $drop_low}]
