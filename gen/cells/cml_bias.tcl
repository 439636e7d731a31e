# cml_bias topology

namespace eval cells::cml_bias {
    variable ports {
        VBN  out
        VCC  inout
        VEE  inout
    }
    variable target {}
}

# Return the devices of cml_bias for a size dict
proc cells::cml_bias::devices {size} {
    set ref [dict get $size ref]
    set rr [list w [dict get $ref w] l [dict get $ref l]]
    set count [dict get $size segments]

    # reference resistor, in equal segments from VCC down to VBN
    for {set i 1} {$i <= $count} {incr i} {
        set top [expr {$i == 1 ? "VCC" : "R[expr {$i - 1}]"}]
        set bottom [expr {$i == $count ? "VBN" : "R$i"}]
        lappend devices [list RR$i rppd [list P $top M $bottom B VEE] $rr]
    }

    # diode-connected master of the tail mirror
    lappend devices [list MM sg13_lv_nmos {D VBN G VBN S VEE B VEE} [dict get $size master]]
    return $devices
}
