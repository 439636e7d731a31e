#!/usr/bin/env tclsh
# cml_bias bench

set root [file dirname [file dirname [file normalize [info script]]]]
set stress_script [file join $root benches stress.tcl]

# fan-out on VBN, the first half under two-level replicas
set fanout 32
set two_level 16

# VCC ramps from 0 V, each with its rise time, end and label
# The second is the fastest ramp that the datasheet allows.
set ramps {
    ramp_1us {1e-6 3e-6 "1 us"}
    ramp_100ns {1e-7 2.1e-6 "100 ns"}
}

# supply step: 5 % of VCC toward the middle of the range in 100 ps, held, and back
# The run powers up with a 1 us ramp first, so that no cold operating point is needed.
set step {rise 1e-6 at 3e-6 edge 1e-10 hold 2e-7 end 3.4e-6 share 0.05 middle 2.5}

set usage "usage: cml_bias.tcl ?decks?
       cml_bias.tcl open NETLIST OUT
       cml_bias.tcl tail -nominal MA -stop SECONDS FILE ?-stop SECONDS FILE ...?
       cml_bias.tcl step -at SECONDS -end SECONDS FILE
       cml_bias.tcl loop FILE
       cml_bias.tcl reference -table FILE -size FILE -corner NAME -temp DEGC LOG
       cml_bias.tcl stress FILE ?FILE ...?"

# Stop the current part with a message
# Each subcommand exits on it. The bench prints it and goes on with its other parts.
proc fail {message} {
    return -code error -errorcode {CML_BIAS FAIL} $message
}

source [file join $root benches wrdata.tcl]

# Read a variable from a build file
proc read_setting {path name} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set reader [interp create]
    set failed [catch {
        $reader eval [list source $path]
        $reader eval [list set $name]
    } value]
    interp delete $reader
    if {$failed} {
        fail "$path does not set $name: $value"
    }
    return $value
}

# Return a number from a dict by its keys, or fail
proc number_at {dictionary what args} {
    if {[catch {dict get $dictionary {*}$args} value] || ![finite $value]} {
        fail "$what has no number at [join $args { }]"
    }
    return $value
}

# Return a file's text
proc read_text {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file's text
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Tell whether a netlist node is a net or one of its extracted pieces
proc on_net {node net} {
    return [expr {[string equal -nocase $node $net] || [string match -nocase ${net}__* $node]}]
}

# Return the lines of a netlist with continuation lines joined
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the ports and the npn13G2 and sg13_lv_nmos devices of one cell in a netlist
# Each device is its name, its model and its four nets in the model's pin order.
proc cell_devices {text cell} {
    set inside 0
    set ports ""
    set devices {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$ports ne ""} {
                fail "the netlist holds .subckt $cell twice"
            }
            set inside 1
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set model [lsearch -inline -nocase -regexp $words {^(npn13G2|sg13_lv_nmos)$}]
            if {$model eq ""} {
                continue
            }
            set at [lsearch -exact $words $model]
            if {$at != 5} {
                fail "[lindex $words 0] of $cell has [expr {$at - 1}] nets before its model $model, not 4"
            }
            lappend devices [list [lindex $words 0] [string tolower $model] [lrange $words 1 4]]
        }
    }
    if {$ports eq ""} {
        fail "the netlist has no .subckt $cell"
    }
    if {$inside} {
        fail "the netlist's .subckt $cell has no .ends"
    }
    return [list $ports $devices]
}

# Return cml_bias opened for the loop run, the follower, the master fingers and the ports
# The follower's base moves to FOLLOWER_BASE and the net it left becomes a port, so the deck
# breaks the loop there, where the main loop and the one through the loop pair's tail both pass.
# Each master finger's source moves to MASTER_SOURCE, through which the deck reads its current.
proc open_netlist {text} {
    foreach name {MASTER_SOURCE FOLLOWER_BASE} {
        if {[regexp -nocase "(^|\\s)${name}(\\s|\$)" $text]} {
            fail "the netlist already has a node $name"
        }
    }
    lassign [cell_devices $text cml_bias] ports devices

    # Find the follower, the one npn13G2 from O1 onto F
    set followers {}
    foreach device $devices {
        lassign $device name model nets
        lassign $nets collector base emitter
        if {$model eq "npn13g2" && [on_net $base O1] && [on_net $emitter F]} {
            lappend followers $name
            set return_node $base
        }
    }
    if {[llength $followers] != 1} {
        fail "cml_bias has [llength $followers] npn13G2 with the base on O1 and the emitter on F, not one"
    }

    set inside 0
    set fingers {}
    set written {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] cml_bias]} {
            set inside 1
            set rest [lrange $words [expr {2 + [llength $ports]}] end]
            set line [join [list .subckt cml_bias_open {*}$ports MASTER_SOURCE FOLLOWER_BASE $return_node {*}$rest]]
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
            set line ".ends cml_bias_open"
        } elseif {$inside && [string equal [lindex $words 0] [lindex $followers 0]]} {
            lset words 2 FOLLOWER_BASE
            set line [join $words]
        } elseif {$inside && [regexp {^[xm]} $first] && [string equal -nocase [lindex $words 5] sg13_lv_nmos]} {
            lassign [lrange $words 1 4] drain gate source
            if {[on_net $gate VBN] && ([on_net $drain D] || [on_net $source D])} {
                set other [expr {[on_net $drain D] ? 3 : 1}]
                if {![on_net [lindex $words $other] VEE]} {
                    fail "master finger [lindex $words 0] has [lindex $words $other] opposite D, not VEE"
                }
                lset words $other MASTER_SOURCE
                set line [join $words]
                lappend fingers [lindex $words 0]
            }
        }
        lappend written $line
    }
    if {[llength $fingers] == 0} {
        fail "no master finger in cml_bias: no sg13_lv_nmos has its gate on VBN and D on its drain or source"
    }
    return [list [join $written \n] [lindex $followers 0] $fingers $ports]
}

# Write the opened netlist and return the cell's ports
proc open_part {netlist out} {
    lassign [open_netlist [read_text $netlist]] text follower fingers ports
    write_text $out $text
    puts "loop opened at the base of $follower and master sources rewired from $netlist into $out: [join $fingers { }]"
    return $ports
}

# Map a cell's ports to the bench's nets
# cml_bias takes VBN, VCC and VEE, and cml_buf its pins as well.
proc port_nets {cell ports} {
    set wanted [dict get {cml_bias {VBN VCC VEE} cml_buf {A A_N Y Y_N VBN VCC VEE}} $cell]
    set nets {}
    foreach port $ports {
        set upper [string toupper $port]
        if {$upper ni $wanted} {
            fail "$cell has a port $port besides [join $wanted {, }]"
        }
        lappend nets [expr {$upper eq "VEE" ? 0 : $upper}]
    }
    if {[llength [lsort -unique $nets]] != [llength $wanted]} {
        fail "$cell has the ports [join $ports { }], not [join $wanted { }]"
    }
    return $nets
}

# Return the probe of a cml_bias net in the bench, or nothing for VEE
proc probe {net ports nets} {
    set at [lsearch -exact -nocase $ports $net]
    if {$at >= 0} {
        set top [lindex $nets $at]
        return [expr {$top eq "0" ? "" : "v([string tolower $top])"}]
    }
    return "v(xdut.[string tolower $net])"
}

# Return the let lines and names of the terminal voltages of every npn13G2 and sg13_lv_nmos
# A pair of terminals on one net reads zero at every time point and gets no vector.
proc stress_vectors {devices ports nets} {
    set pairs {
        npn13g2 {vce {0 2}}
        sg13_lv_nmos {vgs {1 2} vds {0 2} vgd {1 0}}
    }
    set lines {}
    set names {}
    foreach device $devices {
        lassign $device name model terminals
        set tag [string tolower [regsub {^[xX]} $name {}]]
        foreach {prefix pins} [dict get $pairs $model] {
            lassign $pins plus minus
            set high [lindex $terminals $plus]
            set low [lindex $terminals $minus]
            if {[string equal -nocase $high $low]} {
                continue
            }
            set a [probe $high $ports $nets]
            set b [probe $low $ports $nets]
            if {$a eq "" && $b eq ""} {
                continue
            }
            set expression [expr {$b eq "" ? $a : ($a eq "" ? "0 - $b" : "$a - $b")}]
            if {"${prefix}_$tag" in $names} {
                fail "two devices of cml_bias give the vector ${prefix}_$tag"
            }
            lappend lines "let ${prefix}_$tag = $expression"
            lappend names ${prefix}_$tag
        }
    }
    return [list $lines $names]
}

# Print the tail figures of transient runs
# Each run is a vector file and the time it should reach. A run that left no file or stopped short
# reads as 100 % for every tail, and then the part fails.
proc tail_part {nominal_ma runs} {
    set worst -1.0
    set worst_where ""
    set unfinished {}
    set tail_names ""
    set first_run 1
    foreach {path stop} $runs {
        set run [file rootname [file tail $path]]
        set short ""
        if {![file exists $path]} {
            set short "$run left no vector file $path"
        } else {
            set vectors [read_vectors $path]
            set end [lindex [dict get $vectors times] end]
            if {$end < $stop * (1 - 1e-6)} {
                set short "$run stopped at $end s, short of $stop s"
            }
        }
        if {$short ne ""} {
            lappend unfinished $short
            if {$worst < 100.0} {
                set worst 100.0
                set worst_where "$run, which did not reach its end"
            }
            set first_run 0
            continue
        }
        set names [lsearch -all -inline -regexp [dict get $vectors names] {^tail[0-9]+$}]
        if {[llength $names] == 0} {
            fail "$path holds no tail currents"
        }
        if {$tail_names ne "" && [lsort $names] ne [lsort $tail_names]} {
            fail "$path holds tails [join $names { }], and the run before it [join $tail_names { }]"
        }
        set tail_names $names
        set sum 0.0
        foreach name $names {
            set current_ma [expr {1000.0 * [lindex [dict get $vectors columns $name] end]}]
            set error_pct [expr {abs($current_ma / $nominal_ma - 1.0) * 100.0}]
            set sum [expr {$sum + $current_ma}]
            if {$error_pct > $worst} {
                set worst $error_pct
                set worst_where [format "%s of %s at %.4f mA" $name $run $current_ma]
            }
        }
        if {$first_run} {
            set mean_ma [expr {$sum / [llength $names]}]
            if {"supply" ni [dict get $vectors names]} {
                fail "$path holds no supply current"
            }
            set supply_ma [expr {1000.0 * [lindex [dict get $vectors columns supply] end]}]
        }
        set first_run 0
    }
    if {$worst < 0} {
        fail "no transient run given"
    }
    puts "largest tail error: $worst_where, against $nominal_ma mA"
    puts [format "tail_error_pct = %.3f" $worst]
    if {[info exists mean_ma]} {
        puts [format "tail_ma = %.4f" $mean_ma]
        puts [format "supply_ma = %.4f" $supply_ma]
    }
    if {[llength $unfinished] > 0} {
        fail [join $unfinished "; "]
    }
}

# Read a vector file over frequency
# read_vectors takes files over time only, so hand it a copy whose scale is named time.
proc read_sweep {path} {
    set text [read_text $path]
    if {![regexp {^(\s*)frequency(\s.*)$} $text -> lead tail]} {
        fail "$path: the first line is not a header of frequency and vectors"
    }
    set copy $path.time
    write_text $copy "${lead}time$tail"
    set failed [catch {read_vectors $copy} vectors]
    file delete $copy
    if {$failed} {
        fail [string map [list $copy $path] $vectors]
    }
    return $vectors
}

# Print the phase margin of -v(return)/v(inject), the least over all unity-gain crossings
proc loop_part {path} {
    set vectors [read_sweep $path]
    foreach name {return_re return_im inject_re inject_im} {
        if {$name ni [dict get $vectors names]} {
            fail "$path holds no $name"
        }
        set $name [dict get $vectors columns $name]
    }
    set hz [dict get $vectors times]
    if {[llength $hz] < 2} {
        fail "$path holds a single frequency"
    }

    # Form the loop gain and unwrap its phase from the lowest frequency
    set gains {}
    set phases {}
    foreach f $hz vr $return_re vi $return_im gr $inject_re gi $inject_im {
        set size [expr {$gr * $gr + $gi * $gi}]
        if {$f <= 0 || $size == 0} {
            fail "$path: no loop gain at $f Hz"
        }
        set re [expr {-($vr * $gr + $vi * $gi) / $size}]
        set im [expr {-($vi * $gr - $vr * $gi) / $size}]
        set gain [expr {hypot($re, $im)}]
        if {$gain == 0} {
            fail "$path: the loop gain is zero at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend gains $gain
        lappend phases $phase
    }
    set dc_db [expr {20.0 * log10([lindex $gains 0])}]
    if {$dc_db < 0} {
        fail [format "the loop gain at %g Hz is %.2f dB, below 0 dB" [lindex $hz 0] $dc_db]
    }
    if {abs([lindex $phases 0]) >= 90.0} {
        fail [format "the loop gain at %g Hz has a phase of %.1f degrees, so the loop does not feed back negatively there" \
            [lindex $hz 0] [lindex $phases 0]]
    }

    # Take each crossing of 0 dB, interpolated in log frequency and log gain
    set margin ""
    set crossings 0
    for {set i 0} {$i < [llength $hz] - 1} {incr i} {
        set a [expr {log([lindex $gains $i])}]
        set b [expr {log([lindex $gains $i+1])}]
        if {($a >= 0) == ($b >= 0)} {
            continue
        }
        incr crossings
        set x [expr {$a / ($a - $b)}]
        set f0 [lindex $hz $i]
        set f [expr {$f0 * exp($x * log([lindex $hz $i+1] / $f0))}]
        set p0 [lindex $phases $i]
        set here [expr {180.0 + $p0 + $x * ([lindex $phases $i+1] - $p0)}]
        if {$margin eq "" || $here < $margin} {
            set margin $here
            set unity_hz $f
        }
    }
    if {$margin eq ""} {
        fail [format "the loop gain never crosses 0 dB up to %g Hz" [lindex $hz end]]
    }
    puts [format "loop gain %.2f dB at %g Hz, %d unity-gain crossings, least margin at %.4g MHz" \
        $dc_db [lindex $hz 0] $crossings [expr {$unity_hz / 1e6}]]
    puts [format "phase_margin_deg = %.2f" $margin]
}


# Print the tail excursion and the cml_buf swing through a supply step
# Each tail is compared with its own value at the last time point before the step. The swing
# is v(Y) - v(Y_N) of the cml_buf on the same VBN, and its least and greatest values after the
# step are both printed under one name.
proc step_part {path at end} {
    set vectors [read_vectors $path]
    set times [dict get $vectors times]
    if {[lindex $times end] < $end * (1 - 1e-6)} {
        fail "[file tail $path] stopped at [lindex $times end] s, short of $end s"
    }
    set names [lsearch -all -inline -regexp [dict get $vectors names] {^tail[0-9]+$}]
    if {[llength $names] == 0} {
        fail "$path holds no tail currents"
    }
    if {"swing" ni [dict get $vectors names]} {
        fail "$path holds no swing"
    }
    set before -1
    set index 0
    foreach time $times {
        if {$time > $at} {
            break
        }
        set before $index
        incr index
    }
    if {$before < 0 || $before == [llength $times] - 1} {
        fail "$path has no time point on both sides of the step at $at s"
    }

    # Take each tail's largest excursion from its value before the step
    set worst -1.0
    foreach name $names {
        set column [dict get $vectors columns $name]
        set start [lindex $column $before]
        if {$start <= 0} {
            fail "$name carries [expr {1000.0 * $start}] mA before the step"
        }
        foreach value [lrange $column $before+1 end] {
            set excursion [expr {abs($value / $start - 1.0) * 100.0}]
            if {$excursion > $worst} {
                set worst $excursion
                set where [format "%s %+.3f %% from %.4f mA" $name [expr {($value / $start - 1.0) * 100.0}] [expr {1000.0 * $start}]]
            }
        }
    }

    # Take the swing before and through the step
    set swing [dict get $vectors columns swing]
    set settled [expr {1000.0 * [lindex $swing $before]}]
    set low ""
    set high ""
    foreach time [lrange $times $before+1 end] value [lrange $swing $before+1 end] {
        set mv [expr {1000.0 * $value}]
        if {$low eq "" || $mv < $low} {
            set low $mv
            set low_at $time
        }
        if {$high eq "" || $mv > $high} {
            set high $mv
            set high_at $time
        }
    }
    puts "largest tail excursion through the step: $where"
    puts [format "cml_buf swing %.1f mV before the step, %.1f mV at %.3f ns and %.1f mV at %.3f ns through it" \
        $settled $low [expr {($low_at - $at) * 1e9}] $high [expr {($high_at - $at) * 1e9}]]
    puts [format "step_tail_pct = %.3f" $worst]
    puts [format "step_swing_mv = %.2f" $low]
    puts [format "step_swing_mv = %.2f" $high]
}

# Return an rppd's resistance as drawn, from the device table
# Between the table's temperatures its sheet, dw and head values are interpolated linearly.
proc rppd_ohm {table corner temp w l} {
    if {[catch {dict get $table $corner rppd} entries]} {
        fail "the device table has no rppd at corner $corner"
    }
    set points {}
    dict for {key value} $entries {
        if {[finite $key]} {
            lappend points $key
        }
    }
    set points [lsort -real $points]
    set below ""
    set above ""
    foreach point $points {
        if {$point <= $temp} {
            set below $point
        }
        if {$point >= $temp && $above eq ""} {
            set above $point
        }
    }
    if {$below eq "" || $above eq ""} {
        fail "$temp degC lies outside the device table's rppd temperatures [join $points {, }] at corner $corner"
    }
    foreach key {sheet dw head} {
        set low [number_at $table "the device table" $corner rppd $below $key]
        set high [number_at $table "the device table" $corner rppd $above $key]
        set share [expr {$above == $below ? 0.0 : ($temp - $below) / double($above - $below)}]
        set $key [expr {$low + $share * ($high - $low)}]
    }
    return [expr {$sheet * $l / ($w + $dw) + 2.0 * $head / $w}]
}

# Read values that ngspice printed into a log
proc read_printed {path names} {
    set text [read_text $path]
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            fail "$path: ngspice printed $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            fail "$path: $name is '$value', which is not a finite number"
        }
        dict set values $name $value
    }
    return $values
}

# Print the master current, R_ref as drawn, V_REF and the VBE of Q2
proc reference_part {table_path size_path corner temp log {res ""}} {
    set table [read_setting $table_path device_table]
    if {$res ne ""} {
        if {[catch {dict get $table $corner models res} used]} {
            fail "the device table names no resistor models at corner $corner"
        }
        if {$used ne "res_$res"} {
            fail "the device table's corner $corner uses $used, and the run res_$res"
        }
    }
    set size [read_setting $size_path size]
    set w [number_at $size $size_path ref w]
    set l [number_at $size $size_path ref l]
    set ohm [rppd_ohm $table $corner $temp $w $l]
    set op [read_printed $log {master_ma base_v emitter_v}]
    set master_ma [dict get $op master_ma]
    puts [format "master current %.4f mA, R_ref %.1f ohm (rppd %s um by %s um) at %s and %s degC" \
        $master_ma $ohm $w $l $corner $temp]
    puts [format "master_ma = %.4f" $master_ma]
    puts [format "ref_ohm = %.1f" $ohm]
    puts [format "vref_v = %.4f" [expr {$master_ma * 1e-3 * $ohm}]]
    puts [format "vbe_v = %.4f" [expr {[dict get $op base_v] - [dict get $op emitter_v]}]]
}


# Print the largest VCE and the largest MOS voltage of all runs, and the runs where they fall
proc stress_part {paths} {
    if {[llength $paths] == 0} {
        fail "no stress file given"
    }
    foreach group {vce mos} {
        set largest($group) ""
    }
    foreach path $paths {
        if {[catch {exec [info nameofexecutable] $::stress_script -file $path vce mos} output]} {
            fail "stress.tcl on $path: $output"
        }
        foreach group {vce mos} figure {vce_max_v mos_max_v} {
            set found [regexp -all -inline -line "^$figure = (\\S+)\$" $output]
            if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
                fail "stress.tcl on $path printed no single $figure"
            }
            set value [lindex $found 1]
            regexp -line "^largest $group: (\\S+)" $output -> device
            if {$largest($group) eq "" || $value > $largest($group)} {
                set largest($group) $value
                set worst($group) "$device in [file rootname [file tail $path]]"
            }
        }
    }
    foreach group {vce mos} figure {vce_max_v mos_max_v} {
        puts "largest $group: $worst($group)"
        puts [format "%s = %.5f" $figure $largest($group)]
    }
}

# Return the load on VBN
proc load_lines {master drop} {
    global fanout two_level
    set lines {}
    lappend lines "* two-level replicas, drain at VCC - 2 VBE"
    for {set i 1} {$i <= $two_level} {incr i} {
        lappend lines "XQUPPER$i VCC_LOAD VCC_LOAD E$i 0 npn13G2 Nx=1" "XQLOWER$i E$i E$i REPLICA$i 0 npn13G2 Nx=1"
    }
    lappend lines "" "* single-level replicas, drain at VCC - VBE less cml_buf's drop resistor"
    for {set i [expr {$two_level + 1}]} {$i <= $fanout} {incr i} {
        lappend lines "XQUPPER$i VCC_LOAD VCC_LOAD E$i 0 npn13G2 Nx=1" \
            "XRDROP$i E$i REPLICA$i 0 rppd w=[dict get $drop w]u l=[dict get $drop l]u m=1 b=0"
    }
    lappend lines "" "* unit tails"
    for {set i 1} {$i <= $fanout} {incr i} {
        lappend lines "Vtail$i REPLICA$i DRAIN$i 0" \
            "XMTAIL$i DRAIN$i VBN 0 0 sg13_lv_nmos w=[dict get $master w]u l=[dict get $master l]u ng=[dict get $master ng] m=1"
    }
    return $lines
}

# Return the control lines that write the tail currents and the terminal voltages
proc record_lines {run stress extra} {
    global fanout
    set lines [list "* tail currents" "set wr_vecnames" "set wr_singlescale" "option numdgt=7"]
    set tails {}
    for {set i 1} {$i <= $fanout} {incr i} {
        lappend lines "let tail$i = i(vtail$i)"
        lappend tails tail$i
    }
    lappend lines {*}[dict get $extra lines]
    lappend lines "wrdata ${run}_tails.dat [join $tails { }] [join [dict get $extra names] { }]" ""
    lassign $stress lets names
    lappend lines "* terminal voltages of every npn13G2 and sg13_lv_nmos in cml_bias, for benches/stress.tcl"
    lappend lines {*}$lets
    lappend lines "wrdata ${run}_stress.dat [join $names { }]"
    return $lines
}

# Return the head of a transient deck
proc transient_head {title} {
    return [list "* $title" ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" ""]
}

# Return the integration lines of a transient deck
proc integration_lines {} {
    return [list "* Integrate by gear at reltol=1e-4. Under trapezoidal steps or a looser reltol," \
        "* the self-heating npn13G2 diodes on VCC stall the time step in the ramp." \
        ".option method=gear reltol=1e-4" ""]
}

# Return a supply ramp deck
proc ramp_deck {run ramp stop label nets stress master drop} {
    set lines [transient_head "cml_bias start-up, tail currents and stress, VCC ramp of $label"]
    lappend lines "* supplies of the cell and of the replicas"
    lappend lines "Vcc VCC 0 PWL(0 0 $ramp {vdd})" "Vload VCC_LOAD 0 PWL(0 0 $ramp {vdd})" ""
    lappend lines "* reference under test" "xdut $nets cml_bias" ""
    lappend lines {*}[load_lines $master $drop] ""
    lappend lines {*}[integration_lines]
    lappend lines ".control" "set num_threads=1" "tran 0.1n $stop 0 1n" ""
    lappend lines {*}[record_lines $run $stress {lines {"let supply = -i(vcc)"} names supply}]
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the supply step deck, with one cml_buf on VBN at a static L1 input
proc step_deck {vdd nets buffer stress master drop} {
    global step
    dict with step {}
    set sign [expr {$vdd < $middle ? 1 : -1}]
    set moved "{vdd*[expr {1.0 + $sign * $share}]}"
    set points [list 0 0]
    foreach {time level} [list $rise {{vdd}} $at {{vdd}} [expr {$at + $edge}] $moved \
            [expr {$at + $hold}] $moved [expr {$at + $hold + $edge}] {{vdd}}] {
        lappend points [format %.6g $time] $level
    }
    set lines [transient_head [format "cml_bias supply step of %g %% toward the middle of the range, with a cml_buf on VBN" [expr {100 * $share}]]]
    lappend lines "* supplies of the cells and of the replicas, ramped up, then stepped and back"
    lappend lines "Vcc VCC 0 PWL([join $points { }])" "Vload VCC_LOAD 0 PWL([join $points { }])" ""
    lappend lines "* reference under test" "xdut $nets cml_bias" ""
    lappend lines "* cml_buf with A high at L1 and 20 fF on each leg" "Va VCC A DC 0" "Van VCC A_N DC 0.3" \
        "xbuf $buffer cml_buf" "Cy Y 0 20f" "Cyn Y_N 0 20f" ""
    lappend lines {*}[load_lines $master $drop] ""
    lappend lines {*}[integration_lines]
    lappend lines ".control" "set num_threads=1" "tran 0.1n $end [expr {$at - 1e-7}] 0.2n" ""
    lappend lines {*}[record_lines step $stress {lines {"let swing = v(y) - v(y_n)"} names swing}]
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the loop gain deck
proc loop_deck {open nets master drop} {
    set lines [list "* cml_bias loop gain, opened at the follower's base, and its operating point" \
        ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$open\"" ""]
    lappend lines "* supplies of the cell and of the replicas"
    lappend lines "Vcc VCC 0 {vdd}" "Vload VCC_LOAD 0 {vdd}" ""
    lappend lines "* reference under test, master current read through a 0 V source"
    lappend lines "xdut $nets MASTER_SOURCE FOLLOWER_BASE LOOP_RETURN cml_bias_open" "Vsense MASTER_SOURCE 0 0" ""
    lappend lines "* loop break at the follower's base, closed at DC and driven at AC"
    lappend lines "Lbreak LOOP_RETURN FOLLOWER_BASE 1G" "Cinject INJECT FOLLOWER_BASE 1" "Vinject INJECT 0 DC 0 AC 1" ""
    lappend lines {*}[load_lines $master $drop]
    lappend lines "" ".control" "set num_threads=1" "op"
    lappend lines "let master_ma = 1000 * i(vsense)" "let base_v = v(xdut.b)" "let emitter_v = v(xdut.d)"
    lappend lines "print master_ma base_v emitter_v" ""
    lappend lines "ac dec 20 1k 100G"
    lappend lines "let return_re = real(v(loop_return))" "let return_im = imag(v(loop_return))"
    lappend lines "let inject_re = real(v(follower_base))" "let inject_im = imag(v(follower_base))"
    lappend lines "set wr_vecnames" "set wr_singlescale" "option numdgt=7"
    lappend lines "wrdata loop.dat return_re return_im inject_re inject_im"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Run ngspice, and return what went wrong or nothing
proc simulate {name} {
    puts "ngspice $name.sp"
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        return "ngspice failed on $name.sp: $message"
    }
    set pattern {(?i)^\s*(error|fatal)\y|aborted|interrupted due to error|timestep too small|doAnalyses|no such (vector|command)|is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters}
    foreach line [split [read_text $name.log] \n] {
        if {[regexp $pattern $line]} {
            return "ngspice reported on $name.sp: [string trim $line]"
        }
    }
    return ""
}

# Return a signoff variable, or fail
proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Write the decks into $SIGNOFF_DIR
proc write_decks {} {
    global root ramps
    foreach name {DIR HEADER NETLIST CORNER VDD TEMP} {
        set [string tolower $name] [setting $name]
    }
    foreach name {HEADER NETLIST} {
        set ::env(SIGNOFF_$name) [file normalize $::env(SIGNOFF_$name)]
    }
    if {![finite $temp] || ![finite $vdd]} {
        fail "SIGNOFF_TEMP '$temp' and SIGNOFF_VDD '$vdd' must be numbers"
    }
    set bias_size [file join $root build size cml_bias.tcl]
    set buf_size [file join $root build size cml_buf.tcl]
    set size [read_setting $bias_size size]
    set master {}
    foreach key {w l ng} {
        dict set master $key [number_at $size $bias_size master $key]
    }
    set drop {}
    foreach key {w l} {
        dict set drop $key [number_at [read_setting $buf_size size] $buf_size drop $key]
    }
    set folder [file normalize $dir]
    set settings [dict create dir $folder corner $corner vdd $vdd temp $temp \
        nominal_ma [number_at $size $bias_size tail_ma] bias_size $bias_size]

    # Read both cells from the netlist and open cml_bias for the loop run
    set text [read_text $::env(SIGNOFF_NETLIST)]
    lassign [cell_devices $text cml_bias] ports devices
    set nets [port_nets cml_bias $ports]
    set buffer [port_nets cml_buf [lindex [cell_devices $text cml_buf] 0]]
    set stress [stress_vectors $devices $ports $nets]
    foreach device $devices {
        lassign $device name model terminals
        puts "stress of $name: $model [join $terminals { }]"
    }
    set open [file join $folder cml_bias_open.spice]
    open_part $::env(SIGNOFF_NETLIST) $open

    dict for {run times} $ramps {
        lassign $times ramp stop label
        write_text [file join $folder $run.sp] [ramp_deck $run $ramp $stop $label $nets $stress $master $drop]
    }
    write_text [file join $folder step.sp] [step_deck $vdd $nets $buffer $stress $master $drop]
    write_text [file join $folder loop.sp] [loop_deck $open $nets $master $drop]
    puts "decks for $corner, $vdd V, $temp degC in $folder, [llength [lindex $stress 1]] stress vectors of [llength $devices] devices"
    return $settings
}

# Run the bench at one corner and point
proc bench {} {
    global root ramps step
    set settings [write_decks]
    cd [dict get $settings dir]

    # Copy the kit's start-up file only outside signoff, since one beside the deck overrides signoff's own.
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
    }

    # Run the decks
    set failures {}
    foreach run [list {*}[dict keys $ramps] step loop] {
        set problem [simulate $run]
        if {$problem ne ""} {
            puts stderr "cml_bias: $problem"
            lappend failures $problem
        }
    }

    # Compute every figure, past any part that fails
    set runs {}
    set stress {}
    dict for {run times} $ramps {
        lappend runs ${run}_tails.dat [lindex $times 1]
        lappend stress ${run}_stress.dat
    }
    lappend stress step_stress.dat
    set table [file join $root build device table.tcl]
    set res [expr {[info exists ::env(SIGNOFF_RES)] ? $::env(SIGNOFF_RES) : ""}]
    set parts [list \
        [list tail_part [dict get $settings nominal_ma] $runs] \
        [list step_part step_tails.dat [dict get $step at] [dict get $step end]] \
        [list loop_part loop.dat] \
        [list reference_part $table [dict get $settings bias_size] [dict get $settings corner] [dict get $settings temp] loop.log $res] \
        [list stress_part $stress]]
    foreach part $parts {
        if {[catch $part message]} {
            puts stderr "cml_bias: $message"
            lappend failures $message
        }
    }
    if {[llength $failures] > 0} {
        puts stderr "cml_bias: [llength $failures] runs or parts failed"
        exit 1
    }
}

# Return the value of an option in a list of words, or fail
proc option {words name} {
    set i [lsearch -exact $words $name]
    if {$i < 0 || $i + 1 >= [llength $words]} {
        fail "missing $name\n$::usage"
    }
    return [lindex $words $i+1]
}

# Return a positive number given to an option, or fail
proc positive {words name} {
    set value [option $words $name]
    if {![finite $value] || $value <= 0} {
        fail "$name takes a positive number\n$::usage"
    }
    return $value
}

# Run a subcommand
proc main {words} {
    set rest [lrange $words 1 end]
    switch -- [lindex $words 0] {
        "" {
            bench
        }
        decks {
            write_decks
        }
        open {
            if {[llength $rest] != 2} {
                fail $::usage
            }
            open_part {*}$rest
        }
        tail {
            set nominal ""
            set stop ""
            set runs {}
            for {set i 0} {$i < [llength $rest]} {incr i} {
                set word [lindex $rest $i]
                if {$word in {-nominal -stop}} {
                    incr i
                    set value [lindex $rest $i]
                    if {![finite $value] || $value <= 0} {
                        fail "$word takes a positive number\n$::usage"
                    }
                    set [string range $word 1 end] $value
                } elseif {$stop eq ""} {
                    fail "-stop must come before $word\n$::usage"
                } else {
                    lappend runs $word $stop
                }
            }
            if {$nominal eq ""} {
                fail $::usage
            }
            tail_part $nominal $runs
        }
        step {
            if {[llength $rest] != 5} {
                fail $::usage
            }
            step_part [lindex $rest end] [positive $rest -at] [positive $rest -end]
        }
        loop {
            if {[llength $rest] != 1} {
                fail $::usage
            }
            loop_part [lindex $rest 0]
        }
        reference {
            if {[llength $rest] != 9} {
                fail $::usage
            }
            set temp [option $rest -temp]
            if {![finite $temp]} {
                fail "-temp takes a number"
            }
            reference_part [option $rest -table] [option $rest -size] [option $rest -corner] $temp [lindex $rest end]
        }
        stress {
            stress_part $rest
        }
        default {
            fail $::usage
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "cml_bias: $message"
    exit 1
}
