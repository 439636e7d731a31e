# cml_bias topology
# A bandgap core sets the current of the mirror's master: Q2 and the N-fold Q1 share the
# base line B, R_1 carries their ΔVBE, and R_ref carries the VBE of Q2, so the master draws
# VBE2 / R_ref + 2 VT ln N / R_1 = V_REF / R_ref. The loop pair compares the core's collector
# currents and drives VBN through a follower. The master's drain, the core's emitter node D,
# sits at VCC - 2 VBE, the lower emitter node of a two-level cell.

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
    set npn {Nx 1}
    foreach key {ref delta collector load follower latch} {
        set r($key) [list w [dict get $size $key w] l [dict get $size $key l]]
    }

    # diode from VCC onto the core's base line
    lappend devices [list QD npn13G2 {C VCC B VCC E B S VEE} $npn]

    # core: Q2 alone, Q1 as N devices in parallel with ΔVBE across R1, R_ref across VBE of Q2
    lappend devices [list Q2 npn13G2 {C C2 B B E D S VEE} $npn]
    for {set i 1} {$i <= [dict get $size ratio]} {incr i} {
        lappend devices [list Q1_$i npn13G2 {C C1 B B E P S VEE} $npn]
    }
    lappend devices [list R1 rppd {P P M D B VEE} $r(delta)]
    lappend devices [list RREF rppd {P B M D B VEE} $r(ref)]

    # dummies at both ends of the core's row
    lappend devices [list QDUM1 npn13G2 {C VEE B VEE E VEE S VEE} $npn]
    lappend devices [list QDUM2 npn13G2 {C VEE B VEE E VEE S VEE} $npn]

    # collector loads, each a diode and a resistor from VCC
    lappend devices [list QS1 npn13G2 {C VCC B VCC E S1 S VEE} $npn]
    lappend devices [list QS2 npn13G2 {C VCC B VCC E S2 S VEE} $npn]
    lappend devices [list RC1 rppd {P S1 M C1 B VEE} $r(collector)]
    lappend devices [list RC2 rppd {P S2 M C2 B VEE} $r(collector)]

    # master of the tail mirror, on the core's emitter node
    lappend devices [list MM sg13_lv_nmos {D D G VBN S VEE B VEE} [dict get $size master]]

    # loop pair, its loads and its tail on VBN
    lappend devices [list QL1 npn13G2 {C O1 B C1 E T S VEE} $npn]
    lappend devices [list QL2 npn13G2 {C O2 B C2 E T S VEE} $npn]
    lappend devices [list RL1 rppd {P VCC M O1 B VEE} $r(load)]
    lappend devices [list RL2 rppd {P VCC M O2 B VEE} $r(load)]
    lappend devices [list MT sg13_lv_nmos {D T G VBN S VEE B VEE} [dict get $size loop_tail]]

    # compensation: the channel of MC on O1 under a gate on VCC
    lappend devices [list MC sg13_lv_nmos {D O1 G VCC S O1 B VEE} [dict get $size cap]]

    # follower onto VBN and its pull-down
    lappend devices [list QF npn13G2 {C VCC B O1 E VBN S VEE} $npn]
    lappend devices [list RF rppd {P VBN M VEE B VEE} $r(follower)]

    # start-up: pulls VBN up while D floats high with the core off
    lappend devices [list QST npn13G2 {C VCC B D E VBN S VEE} $npn]

    # latch guard: pulls O1 down if the core's collectors collapse
    lappend devices [list QX npn13G2 {C O1 B B E X S VEE} $npn]
    lappend devices [list RX rppd {P X M C2 B VEE} $r(latch)]
    return $devices
}
