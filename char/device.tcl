#!/usr/bin/env tclsh
# Device table from ngspice runs

set root [file dirname [file dirname [file normalize [info script]]]]
set deck_folder [file join $root char device]
set device_folder [file join $root build device]
set netlist [file join $root build netlist cml_bias.spice]
set header "# Written by char/device.tcl from ngspice runs of char/device/*.sp"

# corner libraries, supply and temperature
set corners {
    tt {mos mos_tt hbt hbt_typ res res_typ vcc 2.5 temp 27}
    ss {mos mos_ss hbt hbt_wcs res res_wcs vcc 2.375 temp 125}
}
set corner_keys {vcc temp models npn npn_curve_columns nmos nmos_curve_columns rppd rsil tail}

# npn13G2 benches
set npn_sizes {1 2 3 4 5 6 7 8 9 10}
set vbe_start 0.600
set vbe_step 0.005
set vbe_count 101
set npn_frequency 20e9
set low_current_ma 0.02
set falloff 0.5
set temperatures {-40 27 125}
set diode_currents_ma {0.015625 0.03125 0.0625 0.125 0.25 0.5 1 1.5 2 3 4}

# sg13_lv_nmos benches
set nmos_lengths {1.0 2.0}
set nmos_finger 2.40
set vgs_start 0.40
set vgs_step 0.01
set vgs_count 81
set threshold_vds 1.0
set tail_vds 0.85

# resistor benches, widths and lengths in um
set resistor_volts 0.1
set resistor_geometries {{0.5 5} {0.5 20} {2 5} {2 20}}
set capacitor_geometries {{2 10} {10 10}}
set capacitor_frequency 1e6
set fit_tolerance 0.005

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "device: $message"
    exit 1
}

# Round a figure to about four significant digits
proc figure {value} {
    return [format %.4g $value]
}

# Return a figure that always shows a decimal point
proc decimal {value} {
    set text [figure $value]
    if {![regexp {[.e]} $text]} {
        append text .0
    }
    return $text
}

# Tell whether ngspice printed a finite number
proc finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [catch {expr {double($text)}} value] || abs($value) > 1e200} {
        return 0
    }
    return 1
}

# Return a finite number, or stop
proc number {text what} {
    if {![finite $text]} {
        fail "$what is '$text', not a finite number"
    }
    return [expr {double($text)}]
}

# Return a SPICE value such as 20u in um
proc microns {text what} {
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        fail "$what is '$text', not a length"
    }
    if {$suffix eq ""} {
        return [expr {[number $mantissa $what] * 1e6}]
    }
    return [expr {[number $mantissa $what] * [dict get $scale [string tolower $suffix]]}]
}

# Return a fixed grid of a start, a step and a count
proc grid {start step count digits} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [format %.${digits}f [expr {$start + $i * $step}]]
    }
    return $values
}

# Write a file through a temporary name
proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

# Fill a deck template and run it in the run folder, returning the output
proc simulate {name template values} {
    global deck_folder
    set channel [open [file join $deck_folder $template.sp]]
    set text [string map $values [read $channel]]
    close $channel
    if {[regexp {@[A-Z0-9_]+@} $text unfilled]} {
        fail "$template.sp has $unfilled left unfilled"
    }
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel

    # run ngspice with stdout and stderr apart, since a note on stderr can land inside an echoed line
    puts "  ngspice $name.sp"
    set failed [catch {exec timeout 600 ngspice -b $name.sp > $name.log 2> $name.err} message]
    set channel [open $name.log]
    set output [read $channel]
    close $channel
    set channel [open $name.err]
    set notes [read $channel]
    close $channel
    if {$failed} {
        fail "ngspice failed on $name.sp ([pwd]/$name.err): $message\n[join [lrange [split $notes \n] end-9 end] \n]"
    }

    # Refuse an error and a run cut short. At 125 degC the plain Newton start fails
    # on npn13G2 and ngspice falls back on gmin stepping for nearly every point.
    # A fallback that ends in a solution reaches the point a DC sweep reaches, so
    # only an analysis that ngspice gives up on stops the run.
    set all "$output\n$notes"
    foreach line [split $all \n] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|doAnalyses|could not be simulated|timestep too small|iteration limit} $line]} {
            fail "ngspice reported on $name.sp ([pwd]): $line"
        }
    }
    set fallbacks [regexp -all {Starting dynamic gmin stepping|Starting true gmin stepping|Starting source stepping|Transient op started} $all]
    if {$fallbacks > 0} {
        puts "  ($fallbacks convergence fallbacks, all solved)"
    }
    if {[lsearch -exact [split $output \n] done] < 0} {
        fail "$name.sp did not run to its end ([pwd]/$name.log)"
    }
    return $output
}

# Return the fields of the output lines that begin with a tag
proc records {output tag count fields name} {
    set found {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != $fields + 1} {
            fail "$name.log has a garbled '$tag' line: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![finite $word]} {
                fail "$name.log has a garbled '$tag' line ('$word' is not a finite number): $line"
            }
        }
        lappend found [lmap word [lrange $words 1 end] {expr {double($word)}}]
    }
    if {[llength $found] != $count} {
        fail "$name.log has [llength $found] '$tag' lines, and $count were expected"
    }
    return $found
}

# Stop unless a value echoed by ngspice is the one that was asked for
proc check_echo {value wanted what} {
    if {abs($value - $wanted) > 1e-4 * max(abs($wanted), 1e-12)} {
        fail "$what came back as $value, not $wanted"
    }
}

# Return the vertex of a parabola through three points
proc vertex {points} {
    lassign $points first middle last
    lassign $first x0 y0
    lassign $middle x1 y1
    lassign $last x2 y2
    set d0 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d1 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a [expr {($d1 - $d0) / ($x2 - $x0)}]
    if {$a >= 0} {
        fail "no maximum in the parabola through $points"
    }
    set b [expr {$d0 - $a * ($x0 + $x1)}]
    set c [expr {$y0 - $a * $x0 * $x0 - $b * $x0}]
    set x [expr {-$b / (2 * $a)}]
    return [list $x [expr {$c - $b * $b / (4 * $a)}]]
}

# Read the mirror master of cml_bias from its netlist
proc master_geometry {} {
    global netlist
    if {![file readable $netlist]} {
        fail "no $netlist (run 'make build/netlist/cml_bias.spice' first)"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.subckt\s+cml_bias\s+VBN\s+VCC\s+VEE\s*$} $text]} {
        fail "$netlist does not hold '.subckt cml_bias VBN VCC VEE'"
    }
    if {![regexp -line -nocase {^xMM\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $text -> model parameters]} {
        fail "$netlist has no mirror master MM"
    }
    if {$model ne "sg13_lv_nmos"} {
        fail "the mirror master MM of $netlist is a $model, not an sg13_lv_nmos"
    }
    set geometry {}
    foreach key {w l ng} {
        if {![regexp -nocase "(?:^|\\s)$key=(\\S+)" $parameters -> value]} {
            fail "the mirror master MM of $netlist has no $key"
        }
        dict set geometry $key $value
    }
    if {![string is integer -strict [dict get $geometry ng]] || [dict get $geometry ng] < 1} {
        fail "the mirror master MM of $netlist has ng=[dict get $geometry ng]"
    }
    return $geometry
}

# Measure the unit tail that cml_bias sets
proc measure_tail {setting} {
    global netlist tail_vds
    set geometry [master_geometry]
    set output [simulate tail tail [list @MOS@ [dict get $setting mos] @RES@ [dict get $setting res] @HBT@ [dict get $setting hbt] \
        @NETLIST@ $netlist @TEMP@ [dict get $setting temp] @VCC@ [dict get $setting vcc] \
        @VDS@ $tail_vds @W@ [dict get $geometry w] @L@ [dict get $geometry l] @NG@ [dict get $geometry ng]]]
    lassign [lindex [records $output tail 1 2 tail] 0] current vbn
    if {$current <= 0} {
        fail "the unit tail carries $current A"
    }
    set w [microns [dict get $geometry w] "the master's w"]
    set l [microns [dict get $geometry l] "the master's l"]
    puts [format "  tail %.4g mA at VBN %.4g V (w %g um, l %g um, ng %d)" [expr {$current * 1e3}] $vbn \
        $w $l [dict get $geometry ng]]
    return [list ma [figure [expr {$current * 1e3}]] vds [decimal $tail_vds] vbn [figure $vbn] \
        w [decimal $w] l [decimal $l] ng [dict get $geometry ng]]
}

# Fit sheet, width bias and head to four resistances of two widths and two lengths
proc fit_resistor {device celsius values} {
    global resistor_geometries fit_tolerance
    lassign $resistor_geometries g1 g2 g3 g4
    lassign $values r1 r2 r3 r4
    lassign $g1 w1 l1
    lassign $g3 w2 l2
    if {[lindex $g2 0] != $w1 || [lindex $g4 0] != $w2 || $w1 == $w2} {
        fail "the resistor geometries must be two lengths at each of two widths: $resistor_geometries"
    }
    set k1 [expr {($r2 - $r1) / ([lindex $g2 1] - $l1)}]
    set k2 [expr {($r4 - $r3) / ([lindex $g4 1] - $l2)}]
    if {$k1 <= 0 || $k2 <= 0 || $k1 == $k2} {
        fail "$device at $celsius degC does not grow with length as a resistor should ($values)"
    }
    set sheet [expr {($w2 - $w1) / (1.0 / $k2 - 1.0 / $k1)}]
    set dw [expr {$sheet / $k1 - $w1}]

    # fit the head by least squares on the relative error
    set top 0.0
    set bottom 0.0
    foreach geometry $resistor_geometries r $values {
        lassign $geometry w l
        set a [expr {2.0 / ($w * $r)}]
        set rest [expr {($r - $sheet * $l / ($w + $dw)) / $r}]
        set top [expr {$top + $a * $rest}]
        set bottom [expr {$bottom + $a * $a}]
    }
    set head [expr {$top / $bottom}]

    # check every simulated point against the fit
    set worst 0.0
    foreach geometry $resistor_geometries r $values {
        lassign $geometry w l
        set model [expr {$sheet * $l / ($w + $dw) + 2 * $head / $w}]
        set error [expr {($model - $r) / $r}]
        if {abs($error) > $fit_tolerance} {
            fail [format "%s at %s degC, w %g um, l %g um: the fit gives %.5g ohm against %.5g ohm simulated (%.3f %%)" \
                $device $celsius $w $l $model $r [expr {100 * $error}]]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    puts [format "  %s at %s degC: sheet %.4g ohm/sq, dw %.4g um, head %.4g ohm um, fit within %.3f %%" \
        $device $celsius $sheet $dw $head [expr {100 * $worst}]]
    return [list sheet [figure $sheet] dw [figure $dw] head [figure $head]]
}

# Measure the sheet resistance of rppd or rsil at each temperature
proc measure_resistor {device setting} {
    global resistor_geometries resistor_volts temperatures
    set values [list @DEVICE@ $device @RES@ [dict get $setting res] @VR@ $resistor_volts \
        @TEMP_LIST@ $temperatures]
    set i 0
    foreach geometry $resistor_geometries {
        incr i
        lappend values @W$i@ [lindex $geometry 0] @L$i@ [lindex $geometry 1]
    }
    set output [simulate $device res $values]
    set result {}
    foreach row [records $output res [llength $temperatures] 5 $device] celsius $temperatures {
        check_echo [lindex $row 0] $celsius "the temperature of $device"
        dict set result $celsius [fit_resistor $device $celsius [lrange $row 1 end]]
    }
    return $result
}

# Measure the capacitance of rppd to its body per area and per perimeter
proc measure_capacitance {setting} {
    global capacitor_geometries capacitor_frequency
    lassign $capacitor_geometries g1 g2
    lassign $g1 w1 l1
    lassign $g2 w2 l2
    set output [simulate rppd_cap cap [list @RES@ [dict get $setting res] @TEMP@ [dict get $setting temp] \
        @FREQ@ $capacitor_frequency @W1@ $w1 @L1@ $l1 @W2@ $w2 @L2@ $l2]]
    lassign [lindex [records $output cap 1 2 rppd_cap] 0] c1 c2

    # solve C = area * ca + perimeter * cp at the two geometries
    set a1 [expr {$w1 * $l1}]
    set a2 [expr {$w2 * $l2}]
    set p1 [expr {2.0 * ($w1 + $l1)}]
    set p2 [expr {2.0 * ($w2 + $l2)}]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    set ca [expr {1e15 * ($c1 * $p2 - $c2 * $p1) / $determinant}]
    set cp [expr {1e15 * ($a1 * $c2 - $a2 * $c1) / $determinant}]
    if {$ca <= 0} {
        fail "rppd area capacitance comes out at $ca fF/um2 from $c1 F and $c2 F"
    }
    puts [format "  rppd to body %.4g fF/um2 and %.4g fF/um" $ca $cp]
    return [list ca_ff_per_um2 [figure $ca] cp_ff_per_um [figure $cp]]
}

# Measure a diode-connected sg13_lv_nmos and its threshold at one length
proc measure_nmos {length setting} {
    global nmos_finger vgs_start vgs_step vgs_count threshold_vds
    set vgs_list [grid $vgs_start $vgs_step $vgs_count 2]
    set name nmos_l$length
    set output [simulate $name nmos [list @MOS@ [dict get $setting mos] @TEMP@ [dict get $setting temp] \
        @VGS_START@ $vgs_start @VGS_LIST@ $vgs_list @WIDTH@ $nmos_finger @LENGTH@ $length @VDS@ $threshold_vds]]
    set rows [records $output nmos $vgs_count 3 $name]

    # current per um of the diode-connected device
    set curve {}
    set roots {}
    foreach row $rows vgs $vgs_list {
        lassign $row echoed diode fixed
        check_echo $echoed $vgs "VGS of $name"
        if {$fixed <= 0} {
            fail "$name carries $fixed A at VGS $vgs and VDS $threshold_vds V"
        }
        lappend curve [list $vgs [figure [expr {$diode * 1e6 / $nmos_finger}]]]
        lappend roots [expr {sqrt($fixed)}]
    }

    # extrapolate sqrt(Id) from its largest slope
    set best 0
    set slope 0.0
    for {set i 1} {$i < $vgs_count - 1} {incr i} {
        set here [expr {([lindex $roots $i+1] - [lindex $roots $i-1]) / (2 * $vgs_step)}]
        if {$here > $slope} {
            set slope $here
            set best $i
        }
    }
    if {$best <= 1 || $best >= $vgs_count - 2} {
        fail "$name has its largest sqrt(Id) slope at the end of the sweep (VGS [lindex $vgs_list $best])"
    }
    set vt [expr {[lindex $vgs_list $best] - [lindex $roots $best] / $slope}]
    puts [format "  sg13_lv_nmos L %s um: vt %.4g V" $length $vt]
    return [list vt [figure $vt] finger [format %.2f $nmos_finger] curve [lsort -real -index 0 $curve]]
}

# Measure fT and capacitances of an npn13G2 over VBE and find its peak
proc measure_npn {nx setting} {
    global vbe_start vbe_step vbe_count npn_frequency low_current_ma falloff
    set vbe_list [grid $vbe_start $vbe_step $vbe_count 3]
    set name npn_nx$nx
    set output [simulate $name npn [list @HBT@ [dict get $setting hbt] @TEMP@ [dict get $setting temp] \
        @NX@ $nx @VBE_START@ $vbe_start @VBE_LIST@ $vbe_list @FREQ@ $npn_frequency]]
    set operating [records $output op $vbe_count 2 $name]
    set base [records $output base $vbe_count 4 $name]
    set collector [records $output collector $vbe_count 3 $name]

    # convert each point to mA, GHz and fF
    set omega [expr {2 * acos(-1) * $npn_frequency}]
    set points {}
    foreach vbe $vbe_list op $operating b $base c $collector {
        lassign $op v1 ic
        lassign $b v2 ft y11 g11
        lassign $c v3 y12 y22
        foreach echoed [list $v1 $v2 $v3] {
            check_echo $echoed $vbe "VBE of $name"
        }
        lappend points [list [expr {$ic * 1e3}] [expr {$ft * 1e-9}] [expr {($y11 + $y12) / $omega * 1e15}] \
            [expr {-$y12 / $omega * 1e15}] [expr {($y22 + $y12) / $omega * 1e15}] \
            [expr {$g11 / ($g11 * $g11 + $y11 * $y11)}] $vbe]
    }

    # find the low end of the kept range
    set low [expr {$low_current_ma * $nx}]
    set first -1
    for {set i 0} {$i < $vbe_count} {incr i} {
        if {[lindex $points $i 0] >= $low} {
            set first $i
            break
        }
    }
    if {$first <= 0} {
        fail "$name: the VBE sweep does not straddle Ic = $low mA (first point [lindex $points 0 0] mA)"
    }

    # find the largest fT above it
    set peak $first
    for {set i $first} {$i < $vbe_count} {incr i} {
        if {[lindex $points $i 1] > [lindex $points $peak 1]} {
            set peak $i
        }
    }
    if {$peak == $first || $peak == $vbe_count - 1} {
        fail "$name: the largest fT lies at the end of the kept sweep (VBE [lindex $points $peak 6])"
    }

    # find where fT has fallen past the peak
    set limit [expr {$falloff * [lindex $points $peak 1]}]
    set last -1
    for {set i [expr {$peak + 1}]} {$i < $vbe_count} {incr i} {
        if {[lindex $points $i 1] <= $limit} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        fail "$name: fT does not fall to $falloff of its peak within the VBE sweep"
    }

    # check the kept points
    set curve {}
    set previous 0
    foreach point [lrange $points $first $last] {
        lassign $point ic ft cbe cbc ccs rin vbe
        if {$ic <= $previous || $ft <= 0 || $cbe <= 0 || $cbc <= 0 || $ccs <= 0 || $rin <= 0} {
            fail "$name: unphysical point at VBE $vbe (Ic $ic mA, fT $ft GHz, Cbe $cbe, Cbc $cbc, Ccs $ccs fF,\
                input $rin ohm)"
        }
        set previous $ic
        lappend curve [lmap value [lrange $point 0 5] {figure $value}]
    }

    # fit a parabola in ln(Ic) through the three points around the peak
    set around {}
    foreach point [lrange $points $peak-1 $peak+1] {
        lappend around [list [expr {log([lindex $point 0])}] [lindex $point 1]]
    }
    lassign [vertex $around] x ft_peak
    set ic_peak [expr {exp($x)}]
    puts [format "  npn13G2 Nx %d: peak fT %.4g GHz at %.4g mA, %d points kept" $nx $ft_peak $ic_peak \
        [llength $curve]]
    return [list ic_peak_ma $ic_peak ft_peak_ghz $ft_peak curve [lsort -real -index 0 $curve]]
}

# Measure VBE of a diode-connected npn13G2 at its peak-fT current and the fixed list
proc measure_vbe {nx ic_peak setting} {
    global diode_currents_ma temperatures
    set currents [list [format %.6g [expr {$ic_peak * 1e-3}]]]
    foreach current $diode_currents_ma {
        lappend currents [format %.6g [expr {$current * $nx * 1e-3}]]
    }
    set name vbe_nx$nx
    set output [simulate $name vbe [list @HBT@ [dict get $setting hbt] @NX@ $nx \
        @TEMP_LIST@ $temperatures @CURRENT_LIST@ $currents]]
    set rows [records $output vbe [expr {[llength $temperatures] * [llength $currents]}] 3 $name]

    # split each temperature into the peak and the fixed list
    set peak {}
    set table {}
    set i 0
    foreach celsius $temperatures {
        set pairs {}
        for {set k 0} {$k < [llength $currents]} {incr k} {
            set current [lindex $currents $k]
            lassign [lindex $rows $i] echoed_celsius echoed_current vbe
            incr i
            check_echo $echoed_celsius $celsius "the temperature of $name"
            check_echo $echoed_current $current "the current of $name"
            if {$vbe <= 0} {
                fail "$name: VBE is $vbe V at $current A and $celsius degC"
            }
            if {$k == 0} {
                dict set peak $celsius [figure $vbe]
            } else {
                lappend pairs [figure [expr {$current * 1e3}]] [figure $vbe]
            }
        }
        lappend table $celsius $pairs
    }
    puts "  npn13G2 Nx $nx: VBE at peak fT $peak"
    return [list vbe_peak $peak vbe $table]
}

# Lay out one corner's values as indented lines
proc corner_lines {values indent} {
    set pad [string repeat " " $indent]
    set lines {}
    foreach key {vcc temp models} {
        lappend lines "$pad$key [list [dict get $values $key]]"
    }
    lappend lines "${pad}npn \{"
    dict for {nx entry} [dict get $values npn] {
        lappend lines "$pad    $nx \{"
        foreach key {ic_peak_ma ft_peak_ghz vbe_peak vbe curve} {
            lappend lines "$pad        $key [list [dict get $entry $key]]"
        }
        lappend lines "$pad    \}"
    }
    lappend lines "$pad\}"
    lappend lines "${pad}npn_curve_columns [list [dict get $values npn_curve_columns]]"
    lappend lines "${pad}nmos \{"
    dict for {length entry} [dict get $values nmos] {
        lappend lines "$pad    $length [list $entry]"
    }
    lappend lines "$pad\}"
    foreach key {nmos_curve_columns rppd rsil tail} {
        lappend lines "$pad$key [list [dict get $values $key]]"
    }
    return $lines
}

# Measure one corner and write build/device/CORNER.tcl
proc run_corner {corner} {
    global env corners root device_folder header npn_sizes nmos_lengths
    set setting [dict get $corners $corner]
    set target [file join $device_folder $corner.tcl]
    file delete $target $target.partial

    # lay out a clean run folder with the kit's .spiceinit
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "no $spiceinit"
    }
    set run [file join $root build run device_$corner]
    file delete -force $run
    file mkdir $run
    file copy $spiceinit $run
    cd $run
    set env(OMP_NUM_THREADS) 1
    puts "device $corner: [dict get $setting mos], [dict get $setting hbt], [dict get $setting res],\
        [dict get $setting vcc] V, [dict get $setting temp] degC, in $run"

    set values [dict create vcc [dict get $setting vcc] temp [dict get $setting temp] \
        models [list mos [dict get $setting mos] hbt [dict get $setting hbt] res [dict get $setting res]]]

    # bias and tail
    set tail [measure_tail $setting]

    # resistors
    set rppd [measure_resistor rppd $setting]
    set rppd [dict merge $rppd [measure_capacitance $setting]]
    set rsil [measure_resistor rsil $setting]

    # sg13_lv_nmos
    set nmos {}
    foreach length $nmos_lengths {
        dict set nmos $length [measure_nmos $length $setting]
    }

    # npn13G2
    set npn {}
    foreach nx $npn_sizes {
        set entry [measure_npn $nx $setting]
        set vbe [measure_vbe $nx [dict get $entry ic_peak_ma] $setting]
        dict set npn $nx [dict create ic_peak_ma [figure [dict get $entry ic_peak_ma]] \
            ft_peak_ghz [figure [dict get $entry ft_peak_ghz]] vbe_peak [dict get $vbe vbe_peak] \
            vbe [dict get $vbe vbe] curve [dict get $entry curve]]
    }

    dict set values npn $npn
    dict set values npn_curve_columns {ic_ma ft_ghz cbe_ff cbc_ff ccs_ff rin_ohm}
    dict set values nmos $nmos
    dict set values nmos_curve_columns {vgs ua_per_um}
    dict set values rppd $rppd
    dict set values rsil $rsil
    dict set values tail $tail

    set lines [list $header "set device_corner $corner" "set device_values \{"]
    lappend lines {*}[corner_lines $values 4] "\}"
    write_file $target "[join $lines \n]\n"
    puts "device $corner: wrote $target"
}

# Read one corner file back
proc read_corner {corner} {
    global device_folder corner_keys
    set path [file join $device_folder $corner.tcl]
    if {![file readable $path]} {
        fail "no $path (run 'tclsh char/device.tcl $corner' first)"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        fail "$path cannot be read: $message"
    }
    set name [$reader eval {set device_corner}]
    set values [$reader eval {set device_values}]
    interp delete $reader
    if {$name ne $corner} {
        fail "$path holds corner '$name', not $corner"
    }
    foreach key $corner_keys {
        if {![dict exists $values $key]} {
            fail "$path has no $key"
        }
    }
    return $values
}

# Merge the corner files into build/device/table.tcl
proc merge {} {
    global corners device_folder header
    set names [dict keys $corners]
    set lines [list $header "set device_table \{" "    format 1" "    corners [list $names]"]
    foreach corner $names {
        lappend lines "    $corner \{" {*}[corner_lines [read_corner $corner] 8] "    \}"
    }
    lappend lines "\}"
    set target [file join $device_folder table.tcl]
    write_file $target "[join $lines \n]\n"
    puts "device: wrote $target"
}

# check the kit
if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
    fail "PDK is [expr {[info exists env(PDK)] ? $env(PDK) : {unset}}], and the device table is for ihp-sg13g2"
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    fail "the kit ihp-sg13g2 is not installed under PDK_ROOT"
}

# run the step asked for
if {$argc != 1} {
    fail "usage: tclsh char/device.tcl tt|ss|table"
}
set step [lindex $argv 0]
if {$step eq "table"} {
    file delete [file join $device_folder table.tcl]
    merge
} elseif {[dict exists $corners $step]} {
    run_corner $step
} else {
    fail "unknown corner '$step' (known: [join [dict keys $corners] {, }], or table)"
}
