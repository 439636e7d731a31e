# xschem schematic and symbol writer

namespace eval schematic {
    variable version "v {xschem version=3.4.7 file_version=1.2}"

    # kit symbols, their pin offsets and their fixed attributes
    variable kit {
        npn13G2 {
            symbol sg13g2_pr/npn13G2.sym
            pins {C {20 -30} B {-20 0} E {20 30} S {20 0}}
            fixed {model=npn13G2 spiceprefix=X}
        }
        sg13_lv_nmos {
            symbol sg13g2_pr/sg13_lv_nmos.sym
            pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}
            fixed {model=sg13_lv_nmos spiceprefix=X m=1}
        }
        rppd {
            symbol sg13g2_pr/rppd.sym
            pins {P {0 -30} M {0 30}}
            fixed {model=rppd spiceprefix=X b=0 m=1}
        }
    }
    variable port_symbols {in ipin.sym out opin.sym inout iopin.sym}
}

# Return a length in metres for xschem, from micrometres
proc schematic::metres {um} {
    return [format %.4gu $um]
}

# Return the attribute string of one device
proc schematic::attributes {name kind params pins} {
    variable kit
    set words [list name=$name]
    foreach word [dict get $kit $kind fixed] {
        lappend words $word
    }
    dict for {key value} $params {
        if {$key in {w l}} {
            set value [metres $value]
        }
        lappend words $key=$value
    }
    if {$kind eq "rppd"} {
        lappend words body=[dict get $pins B]
    }
    return [join $words " "]
}

# Return the text of a cell's schematic
proc schematic::sch {cell ports devices} {
    variable version
    variable kit
    variable port_symbols
    set lines [list "* Written by gen/weft.tcl schematic $cell" $version "G {}" "K {}" "V {}" "S {}" "E {}"]

    # ports down the left side
    set y 0
    set index 0
    foreach {port direction} $ports {
        set symbol [dict get $port_symbols $direction]
        lappend lines "C {$symbol} -200 $y 0 0 {name=p[incr index] lab=$port}"
        incr y 40
    }

    # devices in a row, each pin named by a label
    set x 0
    foreach device $devices {
        lassign $device name kind pins params
        set symbol [dict get $kit $kind symbol]
        set attributes [attributes $name $kind $params $pins]
        lappend lines "C {$symbol} $x 0 0 0 {$attributes}"
        dict for {pin offset} [dict get $kit $kind pins] {
            lassign $offset dx dy
            set px [expr {$x + $dx}]
            set py [expr {$dy}]
            lappend lines "C {lab_pin.sym} $px $py 0 0 {name=l[incr index] sig_type=std_logic lab=[dict get $pins $pin]}"
        }
        incr x 200
    }
    return "[join $lines \n]\n"
}

# Return the text of a cell's symbol, inputs on the left and the rest on the right
proc schematic::sym {cell ports} {
    variable version
    set left {}
    set right {}
    foreach {port direction} $ports {
        if {$direction eq "in"} {
            lappend left $port $direction
        } else {
            lappend right $port $direction
        }
    }
    set rows [expr {max([llength $left], [llength $right]) / 2}]
    set bottom [expr {20 * $rows + 20}]
    set lines [list "* Written by gen/weft.tcl schematic $cell" $version]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "G {}" "V {}" "S {}" "E {}"
    lappend lines "B 4 -60 -20 60 $bottom {}"

    # pins, in the order of the port list
    set y_left 0
    set y_right 0
    foreach {port direction} $ports {
        if {$direction eq "in"} {
            set x -80
            set y [incr y_left 20]
            lappend lines "L 4 -80 $y -60 $y {}"
            lappend lines "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            set x 80
            set y [incr y_right 20]
            lappend lines "L 4 60 $y 80 $y {}"
            lappend lines "T {$port} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
    }
    lappend lines "T {@symname} -55 -16 0 0 0.2 0.2 {}"
    lappend lines "T {@name} -55 -32 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}
