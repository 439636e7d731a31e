# cml_buf topology

namespace eval cells::cml_buf {
    variable ports {
        A    in
        A_N  in
        Y    out
        Y_N  out
        VBN  in
        VCC  inout
        VEE  inout
    }

    # specification row: two cml_buf and 20 fF on each leg in 15 ps
    variable target {load_ff 20.0 fanout 2 delay_ps 15.0}
}

# Return the devices of cml_buf for a size dict
proc cells::cml_buf::devices {size} {
    set nx [dict get $size nx]
    set load [dict get $size load]
    set drop [dict get $size drop]
    set tail [dict get $size tail]
    set rl [list w [dict get $load w] l [dict get $load l]]
    set rd [list w [dict get $drop w] l [dict get $drop l]]

    # differential pair
    lappend devices [list Q1 npn13G2 {C Y_N B A E E S VEE} [list Nx $nx]]
    lappend devices [list Q2 npn13G2 {C Y B A_N E E S VEE} [list Nx $nx]]

    # load resistors
    lappend devices [list RL1 rppd {P VCC M Y_N B VEE} $rl]
    lappend devices [list RL2 rppd {P VCC M Y B VEE} $rl]

    # drop resistor and tail
    lappend devices [list RD rppd {P E M T B VEE} $rd]
    lappend devices [list MT sg13_lv_nmos {D T G VBN S VEE B VEE} $tail]
    return $devices
}
