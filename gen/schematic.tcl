# xschem schematic and symbol writer

namespace eval schematic {
    variable version "v {xschem version=3.4.7 file_version=1.2}"

    # kit symbols: pins with the side they face, the x of the pin line, the box with text, fixed attributes
    variable kit {
        npn13G2 {
            symbol sg13g2_pr/npn13G2.sym
            pins {C {20 -30 up} B {-20 0 left} E {20 30 down} S {20 0 right}}
            spine 20
            box {-25 -40 75 35}
            fixed {model=npn13G2 spiceprefix=X}
        }
        sg13_lv_nmos {
            symbol sg13g2_pr/sg13_lv_nmos.sym
            pins {D {20 -30 up} G {-20 0 left} S {20 30 down} B {20 0 right}}
            spine 20
            box {-25 -40 85 40}
            fixed {model=sg13_lv_nmos spiceprefix=X m=1}
        }
        rppd {
            symbol sg13g2_pr/rppd.sym
            pins {P {0 -30 up} M {0 30 down}}
            spine 0
            box {-25 -35 105 40}
            fixed {model=rppd spiceprefix=X b=0 m=1}
        }
    }
    variable port_symbols {in ipin.sym out opin.sym inout iopin.sym}

    # drawing grid, label stubs and the nets labelled at every pin unless the drawing wires them
    variable column_pitch 160
    variable row_pitch 160
    variable stub 40
    variable pin_stub 20
    variable rails {VCC VEE VBN}

    # label orientation {rot flip} for each side that a label leaves its wire to, text kept level
    variable label_turn {left {0 0} right {0 1} up {0 1} down {0 1}}

    # wires and labels of the schematic being drawn
    variable wires {}
    variable labels {}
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

# Refuse a device whose kind has no kit symbol, or whose pins do not match the symbol's
proc schematic::check_kinds {devices} {
    variable kit
    foreach device $devices {
        lassign $device name kind pins
        if {![dict exists $kit $kind]} {
            error "device $name is a '$kind', which the schematic writer does not know\
                (known: [join [lsort [dict keys $kit]] {, }])"
        }
        set wanted [dict keys [dict get $kit $kind pins]]
        if {$kind eq "rppd"} {
            lappend wanted B
        }
        if {[lsort [dict keys $pins]] ne [lsort $wanted]} {
            error "device $name has pins [lsort [dict keys $pins]], and a $kind has [lsort $wanted]"
        }
    }
}

# Return a coordinate on the 10-unit snap grid
proc schematic::snap {value} {
    return [expr {int(round($value / 10.0)) * 10}]
}

# Return the place of every device, {x y flip}, from the place entries of the drawing
# A device's x is that of its pin line (collector and emitter, drain and source, or both ends
# of a resistor), so that devices in one column line up pin to pin.
proc schematic::place {devices drawing} {
    variable kit
    variable column_pitch
    variable row_pitch
    set entries [expr {[dict exists $drawing place] ? [dict get $drawing place] : {}}]
    set placed {}
    set used {}
    set counts {}
    foreach device $devices {
        lassign $device name kind
        set key ""
        if {[dict exists $entries $name]} {
            set key $name
        } else {
            foreach pattern [dict keys $entries] {
                if {[string match $pattern $name]} {
                    set key $pattern
                    break
                }
            }
        }
        if {$key eq ""} {
            error "the drawing gives no place for device $name"
        }
        dict set used $key 1
        set entry [dict get $entries $key]
        if {[llength $entry] < 2 || ![string is double -strict [lindex $entry 0]]
                || ![string is double -strict [lindex $entry 1]]} {
            error "the place of $key is '$entry', and must be a column and a row"
        }
        lassign $entry column row
        set flip 0
        set step 1.0
        set options [lrange $entry 2 end]
        for {set i 0} {$i < [llength $options]} {incr i} {
            switch -- [lindex $options $i] {
                flip { set flip 1 }
                step {
                    set step [lindex $options [incr i]]
                    if {![string is double -strict $step]} {
                        error "the place of $key has a step '$step', and must give a number"
                    }
                }
                default { error "the place of $key has an unknown word '[lindex $options $i]'" }
            }
        }
        dict incr counts $key
        set index [dict get $counts $key]
        set column [expr {$column + ($index - 1) * $step}]
        set spine [dict get $kit $kind spine]
        set x [expr {[snap [expr {$column * $column_pitch}]] - ($flip ? -$spine : $spine)}]
        set y [snap [expr {$row * $row_pitch}]]
        dict set placed $name [list $x $y $flip]
    }
    foreach key [dict keys $entries] {
        if {![dict exists $used $key]} {
            error "the drawing places $key, which is no device of the cell"
        }
    }
    return $placed
}

# Return the point of one pin of a placed device, {x y side}
proc schematic::pin_point {kind place pin} {
    variable kit
    lassign $place x y flip
    lassign [dict get $kit $kind pins $pin] dx dy side
    if {$flip} {
        set dx [expr {-$dx}]
        set side [dict get {left right right left up up down down} $side]
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}] $side]
}

# Return the box of a placed device's symbol and text, {x1 y1 x2 y2}
proc schematic::box {kind place} {
    variable kit
    lassign $place x y flip
    lassign [dict get $kit $kind box] x1 y1 x2 y2
    if {$flip} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Refuse two symbols whose boxes overlap
proc schematic::check_overlap {boxes} {
    set names [dict keys $boxes]
    for {set i 0} {$i < [llength $names]} {incr i} {
        set a [lindex $names $i]
        lassign [dict get $boxes $a] ax1 ay1 ax2 ay2
        foreach b [lrange $names [expr {$i + 1}] end] {
            lassign [dict get $boxes $b] bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                error "the symbols of $a and $b overlap (boxes [dict get $boxes $a] and [dict get $boxes $b])"
            }
        }
    }
}

# Return the wire groups of every net, net -> list of {pins {DEVICE.PIN ...} trunk T label L}
# The drawing's wires entry names, for a net, groups of devices whose pins on that net are
# wired together. The pins that no group names form one group, or one group each on a rail.
proc schematic::groups {devices drawing} {
    set hints [expr {[dict exists $drawing wires] ? [dict get $drawing wires] : {}}]
    set rail_nets [rail_nets $drawing]

    # collect the pins of every net in device order
    set nets {}
    foreach device $devices {
        lassign $device name kind pins
        dict for {pin net} $pins {
            if {$kind eq "rppd" && $pin eq "B"} {
                continue
            }
            dict lappend nets $net [list $name $pin]
        }
    }
    foreach net [dict keys $hints] {
        if {![dict exists $nets $net]} {
            error "the drawing wires net $net, which no device of the cell has"
        }
    }

    # split each net into its groups
    set groups {}
    dict for {net members} $nets {
        set taken {}
        set list {}
        if {[dict exists $hints $net]} {
            foreach hint [dict get $hints $net] {
                if {![dict exists $hint devices]} {
                    error "a group of net $net names no devices"
                }
                set group_pins {}
                foreach pattern [dict get $hint devices] {
                    set found 0
                    foreach member $members {
                        lassign $member name pin
                        if {[string match $pattern $name]} {
                            set found 1
                            if {[dict exists $taken $name.$pin]} {
                                error "pin $name.$pin of net $net is in two groups"
                            }
                            dict set taken $name.$pin 1
                            lappend group_pins $name.$pin
                        }
                    }
                    if {!$found} {
                        error "a group of net $net names $pattern, which has no pin on $net"
                    }
                }
                set group [dict create pins $group_pins trunk {} label {}]
                foreach key {trunk label} {
                    if {[dict exists $hint $key]} {
                        dict set group $key [dict get $hint $key]
                    }
                }
                lappend list $group
            }
        }
        set rest {}
        foreach member $members {
            lassign $member name pin
            if {![dict exists $taken $name.$pin]} {
                lappend rest $name.$pin
            }
        }
        if {$net in $rail_nets} {
            foreach pin $rest {
                lappend list [dict create pins [list $pin] trunk {} label {}]
            }
        } elseif {[llength $rest] > 0} {
            lappend list [dict create pins $rest trunk {} label {}]
        }
        dict set groups $net $list
    }
    return $groups
}

# Add a wire, refusing one that is not horizontal or vertical
proc schematic::add_wire {x1 y1 x2 y2 net} {
    variable wires
    if {$x1 == $x2 && $y1 == $y2} {
        return
    }
    if {$x1 != $x2 && $y1 != $y2} {
        error "net $net would need a slanted wire from ($x1, $y1) to ($x2, $y2)"
    }
    lappend wires [list $x1 $y1 $x2 $y2 $net]
}

# Add wires between consecutive points of a sorted list along one line
proc schematic::add_chain {fixed values horizontal net} {
    set values [lsort -integer -unique $values]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {$horizontal} {
            add_wire $a $fixed $b $fixed $net
        } else {
            add_wire $fixed $a $fixed $b $net
        }
    }
}

# Split the wire of a net that runs through a point, so that the point becomes an end
proc schematic::split_at {x y net} {
    variable wires
    set kept {}
    foreach wire $wires {
        lassign $wire x1 y1 x2 y2 wire_net
        if {$wire_net eq $net && [on_wire $x $y $wire] eq "inside"} {
            lappend kept [list $x1 $y1 $x $y $net] [list $x $y $x2 $y2 $net]
        } else {
            lappend kept $wire
        }
    }
    set wires $kept
}

# Add a label at a point, its text running to one side
proc schematic::add_label {symbol x y side net} {
    variable labels
    variable label_turn
    lassign [dict get $label_turn $side] rot flip
    lappend labels [list $symbol $x $y $rot $flip $net]
}

# Return where a point lies on a wire: end, inside or an empty string
proc schematic::on_wire {x y wire} {
    lassign $wire x1 y1 x2 y2
    if {($x == $x1 && $y == $y1) || ($x == $x2 && $y == $y2)} {
        return end
    }
    if {$x1 == $x2 && $x == $x1 && $y > min($y1, $y2) && $y < max($y1, $y2)} {
        return inside
    }
    if {$y1 == $y2 && $y == $y1 && $x > min($x1, $x2) && $x < max($x1, $x2)} {
        return inside
    }
    return ""
}

# Draw one group of pins: wires along a trunk and, where the net needs one, its label
# A trunk is horizontal ({row R}) or vertical ({column C}). Each pin runs straight to it, and the
# trunk is cut at every pin line, so every join of two wires is at their ends.
proc schematic::draw_group {net points trunk label symbol} {
    variable wires
    variable column_pitch
    variable row_pitch
    variable stub
    variable pin_stub
    set first [llength $wires]

    # single pin, labelled where it stands, or at the end of a short stub above or below it
    if {[llength $points] == 1} {
        lassign [lindex $points 0] x y side
        if {$side in {up down}} {
            set tip_y [expr {$y + ($side eq "up" ? -$pin_stub : $pin_stub)}]
            add_wire $x $y $x $tip_y $net
            set y $tip_y
        }
        add_label lab_pin.sym $x $y $side $net
        return
    }

    # choose the trunk
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point x y
        lappend xs $x
        lappend ys $y
    }
    if {[llength $trunk] > 0} {
        lassign $trunk axis value
        if {[llength $trunk] != 2 || $axis ni {row column} || ![string is double -strict $value]} {
            error "the trunk of net $net is '$trunk', and must be {row R} or {column C}"
        }
        set horizontal [expr {$axis eq "row"}]
        set pitch [expr {$horizontal ? $row_pitch : $column_pitch}]
        set line [snap [expr {$value * $pitch}]]
    } elseif {[llength [lsort -unique $xs]] == 1} {
        set horizontal 0
        set line [lindex $xs 0]
    } else {
        set horizontal 1
        set line [most_common $ys]
    }

    # run each pin to the trunk, then the trunk from end to end
    if {$horizontal} {
        set across $xs
        set along $ys
    } else {
        set across $ys
        set along $xs
    }
    foreach position [lsort -integer -unique $across] {
        set values [list $line]
        foreach a $across b $along {
            if {$a == $position} {
                lappend values $b
            }
        }
        add_chain $position $values [expr {!$horizontal}] $net
    }
    add_chain $line $across $horizontal $net
    set low [tcl::mathfunc::min {*}$across]
    set high [tcl::mathfunc::max {*}$across]

    # name the group, on the trunk inside the branch or at the end of a stub leaving it
    if {$symbol eq "lab_wire.sym"} {
        lassign [midpoint [lrange $wires $first end] $horizontal $line $low $high] x y
        split_at $x $y $net
        add_label lab_wire.sym $x $y left $net
        return
    }
    if {[llength $label] == 0} {
        set label left
    }
    lassign $label side length
    if {$length eq ""} {
        set length $stub
    }
    if {$side ni {left right up down}} {
        error "the label of net $net runs '$side', and must run left, right, up or down"
    }
    set sign [expr {$side in {left up} ? -1 : 1}]
    if {$high > $low && (($horizontal && $side in {left right}) || (!$horizontal && $side in {up down}))} {
        set end [expr {$sign < 0 ? $low : $high}]
        if {$horizontal} {
            set x $end
            set y $line
        } else {
            set x $line
            set y $end
        }
    } else {
        lassign [midpoint [lrange $wires $first end] $horizontal $line $low $high] x y
        split_at $x $y $net
    }
    if {$side in {left right}} {
        set tip_x [expr {$x + $sign * $length}]
        set tip_y $y
    } else {
        set tip_x $x
        set tip_y [expr {$y + $sign * $length}]
    }
    add_wire $x $y $tip_x $tip_y $net
    add_label lab_pin.sym $tip_x $tip_y $side $net
}

# Return the y most pins share, or the middle of their span when no two share one
proc schematic::most_common {values} {
    set counts {}
    foreach value $values {
        dict incr counts $value
    }
    set best ""
    dict for {value count} $counts {
        if {$best eq "" || $count > [dict get $counts $best]} {
            set best $value
        }
    }
    if {[dict get $counts $best] > 1} {
        return $best
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [snap [expr {($low + $high) / 2.0}]]
}

# Return the middle of a group's trunk, or of its longest wire when the trunk has no length
proc schematic::midpoint {group_wires horizontal line low high} {
    if {$high > $low} {
        set middle [snap [expr {($low + $high) / 2.0}]]
        return [expr {$horizontal ? [list $middle $line] : [list $line $middle]}]
    }
    set longest {}
    set best -1
    foreach wire $group_wires {
        lassign $wire x1 y1 x2 y2
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        if {$length > $best} {
            set best $length
            set longest $wire
        }
    }
    lassign $longest x1 y1 x2 y2
    return [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

# Refuse a drawing whose wires and labels do not join exactly the pins of each net
# xschem joins a wire to every pin, label and wire end that touches it anywhere, and never at a
# crossing. The writer draws every join at wire ends, so anything touching a wire inside it is
# refused here, and every joined set of pins must carry one label name, that of its net.
proc schematic::check_connections {points ports} {
    variable wires
    variable labels
    array set parent {}
    set nodes {}
    dict for {pin point} $points {
        lassign $point x y side net
        lappend nodes [list pin $pin $x $y $net]
    }
    set index 0
    foreach label $labels {
        lassign $label symbol x y rot flip net
        lappend nodes [list label [incr index] $x $y $net]
    }
    dict for {port place} $ports {
        lassign $place x y
        lappend nodes [list port $port $x $y $port]
    }
    foreach node $nodes {
        set parent([lrange $node 0 1]) [lrange $node 0 1]
    }
    for {set i 0} {$i < [llength $wires]} {incr i} {
        set parent([list wire $i]) [list wire $i]
    }

    # join pins and labels that touch each other or a wire end
    set at {}
    foreach node $nodes {
        lassign $node type name x y
        if {[dict exists $at $x,$y]} {
            join_nodes parent [dict get $at $x,$y] [lrange $node 0 1]
        }
        dict set at $x,$y [lrange $node 0 1]
    }
    for {set i 0} {$i < [llength $wires]} {incr i} {
        set wire [lindex $wires $i]
        set net [lindex $wire 4]
        foreach node $nodes {
            lassign $node type name x y
            switch -- [on_wire $x $y $wire] {
                end { join_nodes parent [list wire $i] [lrange $node 0 1] }
                inside { error "a wire of $net passes over $type $name at ($x, $y)" }
            }
        }
    }

    # join wires end to end, refusing ends inside a wire and wires that lie over each other
    for {set i 0} {$i < [llength $wires]} {incr i} {
        lassign [lindex $wires $i] ax1 ay1 ax2 ay2 a_net
        for {set j [expr {$i + 1}]} {$j < [llength $wires]} {incr j} {
            set other [lindex $wires $j]
            lassign $other bx1 by1 bx2 by2 b_net
            if {($ax1 == $ax2 && $bx1 == $bx2 && $ax1 == $bx1
                    && max($ay1, $ay2) > min($by1, $by2) && max($by1, $by2) > min($ay1, $ay2))
                    || ($ay1 == $ay2 && $by1 == $by2 && $ay1 == $by1
                    && max($ax1, $ax2) > min($bx1, $bx2) && max($bx1, $bx2) > min($ax1, $ax2))} {
                error "wires of $a_net and $b_net lie over each other at ($ax1, $ay1) to ($ax2, $ay2)"
            }
            foreach {x y} [list $ax1 $ay1 $ax2 $ay2] {
                switch -- [on_wire $x $y $other] {
                    end { join_nodes parent [list wire $i] [list wire $j] }
                    inside { error "a wire end of $a_net at ($x, $y) lies inside a wire of $b_net" }
                }
            }
            foreach {x y} [list $bx1 $by1 $bx2 $by2] {
                if {[on_wire $x $y [lindex $wires $i]] eq "inside"} {
                    error "a wire end of $b_net at ($x, $y) lies inside a wire of $a_net"
                }
            }
        }
    }

    # check every joined set against the nets of its pins
    set sets {}
    foreach node $nodes {
        dict lappend sets [find_root parent [lrange $node 0 1]] $node
    }
    dict for {root members} $sets {
        set pin_nets {}
        set label_names {}
        set pins {}
        foreach node $members {
            lassign $node type name x y net
            if {$type eq "pin"} {
                lappend pins $name
                dict set pin_nets $net 1
            } else {
                dict set label_names $net 1
            }
        }
        if {[dict size $pin_nets] > 1} {
            error "nets [join [dict keys $pin_nets] { and }] are joined at pins [join $pins {, }]"
        }
        if {[dict size $label_names] > 1} {
            error "labels [join [dict keys $label_names] { and }] name one net (pins [join $pins {, }])"
        }
        if {[llength $pins] > 0 && [dict size $label_names] == 0} {
            error "pins [join $pins {, }] of net [dict keys $pin_nets] carry no label"
        }
        if {[llength $pins] > 0 && [dict keys $label_names] ne [dict keys $pin_nets]} {
            error "label [dict keys $label_names] sits on net [dict keys $pin_nets] (pins [join $pins {, }])"
        }
    }
}

# Join two nodes of the connection check
proc schematic::join_nodes {parent_name a b} {
    upvar 1 $parent_name parent
    set root_a [find_root parent $a]
    set root_b [find_root parent $b]
    if {$root_a ne $root_b} {
        set parent($root_a) $root_b
    }
}

# Return the root of a node of the connection check
proc schematic::find_root {parent_name node} {
    upvar 1 $parent_name parent
    while {$parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

# Return the drawn schematic of a cell: ports, device places, pin points, wires and labels
# The drawing is a dict. Its place entry gives each device a column and a row, and the word flip
# for the right-hand device of a pair, and a glob such as Q1_* places parallel devices one step apart.
# Its wires entry gives, for a net, groups of devices whose pins on it are wired along a trunk
# ({row R} or {column C}) and named by one label that leaves the trunk to a side (left, right,
# up or down, with an optional stub length).
proc schematic::draw {ports devices drawing} {
    variable wires
    variable labels
    set wires {}
    set labels {}
    check_kinds $devices

    # place the devices
    set placed {}
    set boxes {}
    set points {}
    if {[llength $devices] > 0} {
        set placed [place $devices $drawing]
    }
    foreach device $devices {
        lassign $device name kind pins
        set where [dict get $placed $name]
        dict set boxes $name [box $kind $where]
        dict for {pin net} $pins {
            if {$kind eq "rppd" && $pin eq "B"} {
                continue
            }
            dict set points $name.$pin [concat [pin_point $kind $where $pin] [list $net]]
        }
    }
    check_overlap $boxes

    # wire each group and label it
    set port_names [dict keys $ports]
    dict for {net list} [groups $devices $drawing] {
        set named [expr {$net in $port_names || [llength $list] > 1 || $net in [rail_nets $drawing]}]
        foreach group $list {
            set group_points {}
            foreach pin [dict get $group pins] {
                lappend group_points [lrange [dict get $points $pin] 0 2]
            }
            set symbol [expr {$named ? "lab_pin.sym" : "lab_wire.sym"}]
            draw_group $net $group_points [dict get $group trunk] [dict get $group label] $symbol
        }
    }

    # stack the ports down the left side, clear of the drawing
    set left -80
    dict for {name box} $boxes {
        set left [expr {min($left, [lindex $box 0])}]
    }
    foreach label $labels {
        set left [expr {min($left, [lindex $label 1] - 60)}]
    }
    set x [expr {min(-200, (($left - 120) / 40) * 40)}]
    set y 0
    set port_places {}
    foreach {port direction} $ports {
        dict set port_places $port [list $x $y $direction]
        dict set boxes port:$port [list [expr {$x - 60}] [expr {$y - 10}] [expr {$x + 60}] [expr {$y + 10}]]
        incr y 40
    }

    check_overlap $boxes
    check_connections $points $port_places
    return [dict create ports $port_places placed $placed points $points wires $wires labels $labels boxes $boxes]
}

# Return the nets that a drawing labels at every pin
proc schematic::rail_nets {drawing} {
    variable rails
    return [expr {[dict exists $drawing rails] ? [dict get $drawing rails] : $rails}]
}

# Return the text of a cell's schematic
proc schematic::sch {cell ports devices {drawing {}}} {
    variable version
    variable kit
    variable port_symbols
    set drawn [draw $ports $devices $drawing]
    set lines [list "* Written by gen/weft.tcl schematic $cell" $version "G {}" "K {}" "V {}" "S {}" "E {}"]

    # ports, then devices in the order of the topology
    set index 0
    dict for {port place} [dict get $drawn ports] {
        lassign $place x y direction
        lappend lines "C {[dict get $port_symbols $direction]} $x $y 0 0 {name=p[incr index] lab=$port}"
    }
    foreach device $devices {
        lassign $device name kind pins params
        lassign [dict get $drawn placed $name] x y flip
        set symbol [dict get $kit $kind symbol]
        lappend lines "C {$symbol} $x $y 0 $flip {[attributes $name $kind $params $pins]}"
    }

    # wires, then labels
    foreach wire [dict get $drawn wires] {
        lassign $wire x1 y1 x2 y2 net
        lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
    }
    foreach label [dict get $drawn labels] {
        lassign $label symbol x y rot flip net
        lappend lines "C {$symbol} $x $y $rot $flip {name=l[incr index] sig_type=std_logic lab=$net}"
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
