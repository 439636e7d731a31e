# cml_bias topology
# A bandgap core sets the current of the mirror's master: Q2 and the N-fold Q1 share the
# base line B, R_1 carries their ΔVBE, and R_ref carries the VBE of Q2, so the master draws
# VBE2 / R_ref + 2 VT ln N / R_1 = V_REF / R_ref. The loop pair compares the core's collector
# currents and drives VBN through a follower and an isolating resistor. The master's drain,
# the core's emitter node D, sits at VCC - 2 VBE, the lower emitter node of a two-level cell.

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
    foreach key {ref delta collector load follower bleed isolation latch} {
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

    # loop pair, its load and its tail on VBN
    # QL2's collector sits on B, so its VCE stays near VBE + 0.25 V whatever the loop does.
    lappend devices [list QL1 npn13G2 {C O1 B C1 E T S VEE} $npn]
    lappend devices [list QL2 npn13G2 {C B B C2 E T S VEE} $npn]
    lappend devices [list RL1 rppd {P VCC M O1 B VEE} $r(load)]
    lappend devices [list MT sg13_lv_nmos {D T G VBN S VEE B VEE} [dict get $size loop_tail]]

    # follower from O1 onto F, collector on B, and its pull-down
    lappend devices [list QF npn13G2 {C B B O1 E F S VEE} $npn]
    lappend devices [list RF rppd {P F M VEE B VEE} $r(follower)]

    # bleed across the follower's base and emitter
    # It keeps a current in RL1 when the loop drives O1 high, so O1 stays below VCC and
    # QL1 within its VCE limit during power-up.
    lappend devices [list RB rppd {P O1 M F B VEE} $r(bleed)]

    # VBN behind an isolating resistor, held by a gate capacitor to VEE
    # RV and the capacitor set the loop's dominant pole, and VBN follows VEE, not VCC, through a supply step.
    lappend devices [list RV rppd {P F M VBN B VEE} $r(isolation)]
    lappend devices [list MV sg13_lv_nmos {D VEE G VBN S VEE B VEE} [dict get $size cap]]

    # start-up: pulls VBN up while D floats high with the core off
    lappend devices [list QST npn13G2 {C B B D E VBN S VEE} $npn]

    # latch guard: pulls O1 down if the core's collectors collapse
    lappend devices [list QX npn13G2 {C O1 B B E X S VEE} $npn]
    lappend devices [list RX rppd {P X M C2 B VEE} $r(latch)]
    return $devices
}

# Return the drawing of cml_bias: the core on the left, the loop, follower and output on the right
# The N devices of Q1 stand side by side, so the columns right of them follow the ratio.
proc cells::cml_bias::drawing {size} {
    set n [dict get $size ratio]
    set step 0.75
    set middle [expr {2 + $step * ($n - 1) / 2.0}]
    set loop [expr {3.5 + $step * $n}]

    # core: diode and R_ref, Q2 under its load, Q1 under its load, R1 and the master below
    set place [list \
        QD    {0 0} \
        RREF  {0 2} \
        QDUM1 {-1 2} \
        QS2   {1 0} \
        RC2   {1 1} \
        Q2    {1 2} \
        Q1_*  [list 2 2 step $step] \
        QS1   [list $middle 0] \
        RC1   [list $middle 1] \
        R1    [list $middle 3] \
        MM    {1 4} \
        QDUM2 [list [expr {2.25 + $step * $n}] 2]]

    # loop pair and tail, follower and bleed, output and start-up, latch guard
    lappend place \
        RL1 [list $loop 0] \
        QL1 [list $loop 2] \
        QL2 [list [expr {$loop + 2}] 2 flip] \
        MT  [list [expr {$loop + 1}] 3] \
        QF  [list [expr {$loop + 3}] 2] \
        RF  [list [expr {$loop + 3}] 3] \
        RB  [list [expr {$loop + 4}] 2] \
        RV  [list [expr {$loop + 4}] 3] \
        MV  [list [expr {$loop + 5}] 4] \
        QX  [list [expr {$loop + 6}] 2] \
        RX  [list [expr {$loop + 6}] 3] \
        QST [list [expr {$loop + 7}] 2]

    # wire groups, each named by one label where its net leaves the branch
    set wires {
        VCC {
            {devices QD trunk {row -0.25} label up}
            {devices QS1 trunk {row -0.25} label up}
            {devices QS2 trunk {row -0.25} label up}
        }
        VEE {
            {devices MM label down}
            {devices MT label down}
            {devices MV label down}
        }
        B {
            {devices {QD RREF Q2 Q1_*} trunk {row 1.625} label left}
            {devices QL2} {devices QF} {devices QX} {devices QST}
        }
        C1 {{devices {RC1 Q1_*} trunk {row 1.375} label right} {devices QL1}}
        C2 {{devices {RC2 Q2} label right} {devices QL2} {devices RX}}
        D {{devices {Q2 R1 RREF MM} trunk {row 3.5} label left} {devices QST}}
        O1 {{devices {RL1 QL1 QF RB QX} trunk {row 1}}}
        F {{devices {QF RF RB RV} trunk {row 2.5}}}
        VBN {{devices {RV MV QST} trunk {row 3.625} label right}}
    }
    return [dict create place $place wires $wires]
}
