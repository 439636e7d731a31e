#!/usr/bin/env tclsh
# cml_buf swing at the supply and temperature extremes

set root [file normalize [file join [file dirname [info script]] .. ..]]
set run [file join $root build run review]
file mkdir $run
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run

# corner, supply and temperature of each point
set points {
    {tt typ 2.5   27}
    {ss wcs 2.375 -40}
    {ss wcs 2.375 125}
    {ss wcs 2.625 -40}
    {tt typ 2.375 -40}
}

foreach point $points {
    lassign $point process model vcc temp

    # write the deck
    set deck [file join $run swing_${process}_${vcc}_${temp}.sp]
    set channel [open $deck w]
    puts $channel "* cml_buf swing at $process, $vcc V, $temp degC
.lib cornerMOSlv.lib mos_$process
.lib cornerHBT.lib hbt_$model
.lib cornerRES.lib res_$model
.include $root/build/netlist/cml_bias.spice
.include $root/build/netlist/cml_buf.spice
.temp $temp
Vcc VCC 0 $vcc
Va A 0 $vcc
Vb A_N 0 [expr {$vcc - 0.3}]
xbias VBN VCC 0 cml_bias
xdut A A_N Y Y_N VBN VCC 0 cml_buf
.control
op
let swing_mv = 1000 * (v(y) - v(y_n))
let tail_vds = v(xdut.t)
echo \"swing_mv = \$&swing_mv tail_vds = \$&tail_vds\"
.endc
.end"
    close $channel

    # run it and print the figures
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^swing_mv = (\S+) tail_vds = (\S+)$} $output -> swing vds]} {
        puts stderr "no figures from $deck"
        exit 1
    }
    puts [format "%-3s %5.3f V %4d degC  swing %5.1f mV  tail VDS %5.3f V" $process $vcc $temp $swing $vds]
}
