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

# Return the drawing of cml_buf: loads over the pair, the drop resistor and the tail below
proc cells::cml_buf::drawing {size} {
    return {
        place {
            RL1 {0 0}
            RL2 {2 0}
            Q1  {0 1}
            Q2  {2 1 flip}
            RD  {1 2}
            MT  {1 3}
        }
        wires {
            Y_N {{devices {RL1 Q1} label left}}
            Y   {{devices {RL2 Q2} label right}}
            VEE {{devices MT label down}}
        }
    }
}
