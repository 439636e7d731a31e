# Wires, vias and pins

namespace eval weft {
    # cut sizes as Magic paints them, and their pitch in a row
    variable via_cut   0.20
    variable via_pitch 0.41
    variable cont_cut  0.16
    variable cont_pitch 0.34
    variable port_order {}

    # space kept between wide Metal1 and the strip ends of a transistor
    variable strip_space 0.22
}

# Paint a horizontal wire between two x positions
proc weft::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Paint a vertical wire between two y positions
proc weft::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Return how many cuts of a pitch fit along a length
proc weft::cut_count {length cut pitch} {
    return [expr {max(1, int(floor(($length - $cut) / $pitch + 1e-6)) + 1)}]
}

# Paint a line of square cuts centred between two points, and return the count
proc weft::cut_line {layer cut pitch x1 y1 x2 y2} {
    set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
    set count [cut_count $length $cut $pitch]
    set dx [expr {$length > 0 ? ($x2 - $x1) / $length : 0}]
    set dy [expr {$length > 0 ? ($y2 - $y1) / $length : 0}]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {($i - ($count - 1) / 2.0) * $pitch}]
        centred $layer [expr {$x + $offset * $dx}] [expr {$y + $offset * $dy}] $cut $cut
    }
    return $count
}

# Paint a column of single Via1 cuts centred on x
proc weft::via1_column {x y1 y2} {
    return [cut_line via1 $weft::via_cut $weft::via_pitch $x $y1 $x $y2]
}

# Paint a row of single Via1 cuts centred on y
proc weft::via1_row {x1 x2 y} {
    return [cut_line via1 $weft::via_cut $weft::via_pitch $x1 $y $x2 $y]
}

# Paint a row of substrate contacts centred on y
proc weft::tie_row {x1 x2 y} {
    return [cut_line psc $weft::cont_cut $weft::cont_pitch $x1 $y $x2 $y]
}

# Paint a column of substrate contacts centred on x
proc weft::tie_column {x y1 y2} {
    return [cut_line psc $weft::cont_cut $weft::cont_pitch $x $y1 $x $y2]
}

# Take the ports and their directions from the cell's topology
proc weft::ports {list} {
    variable port_order $list
}

# Label a port on metal and make it a Magic port
proc weft::label_port {net layer x1 y1 x2 y2 {use signal}} {
    variable port_order
    set names [dict keys $port_order]
    set index [lsearch -exact $names $net]
    if {$index < 0} {
        fail "$net is no port of the cell"
    }
    set direction [dict get {in input out output inout inout} [dict get $port_order $net]]
    at $x1 $y1 $x2 $y2
    label $net c $layer
    select clear
    select area label
    port make [expr {$index + 1}]
    port use $use
    port class $direction
    select clear
}

# Draw a vertical Metal2 signal pin on a site track
proc weft::signal_pin {net track y1 y2} {
    set x [expr {$track * $template::pitch}]
    if {$y1 < $template::pin_bottom - 1e-6 || $y2 > $template::pin_top + 1e-6} {
        fail "pin $net from $y1 to $y2 leaves the pin band"
    }
    vwire m2 $x $y1 $y2 $template::pin_width
    set half [expr {$template::pin_width / 2.0}]
    label_port $net metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return $x
}

# Run the source strips of an nmos down into the VEE rail
proc weft::strips_to_vee {mos} {
    variable strip_space
    set strips [dict get $mos sources]
    set width [dict get $mos metal]
    set bottom [dict get $mos metal_bottom]
    set top [expr {$bottom - $strip_space}]
    rect m1 [expr {[lindex $strips 0] - $width / 2.0}] [expr {$template::rail_width / 2.0}] \
        [expr {[lindex $strips end] + $width / 2.0}] $top
    foreach x $strips {
        vwire m1 $x [expr {$top - 0.01}] [expr {$bottom + 0.01}] $width
    }
}

# Join the top gate contacts of an nmos with Metal1, out to x if given, and return the bar
proc weft::join_gates {mos {reach {}}} {
    set strips [dict get $mos strips]
    set half [expr {[dict get $mos pitch] / 2.0}]
    set first [expr {[lindex $strips 0] + $half - [dict get $mos gate_half]}]
    set last [expr {[lindex $strips end] - $half + [dict get $mos gate_half]}]
    if {$reach ne ""} {
        set last [expr {max($last, $reach)}]
    }
    set bottom [expr {[dict get $mos gate] - 0.08}]
    if {[dict exists $mos gate_side] && [dict get $mos gate_side] eq "bottom"} {
        set bottom [expr {[dict get $mos gate] - 0.14}]
    }
    set top [expr {$bottom + 0.22}]
    rect m1 $first $bottom $last $top
    return [list $first $bottom $last $top]
}

# Paint a stack of cuts between the given metals at x y, with a pad on each metal, and return the cuts in each layer
proc weft::stack {x y metals {columns 1} {rows 1} {pad 0.40}} {
    variable via_cut
    variable via_pitch
    set across [expr {($columns - 1) * $via_pitch + $pad}]
    set along [expr {($rows - 1) * $via_pitch + $pad}]
    foreach metal $metals {
        centred $metal $x $y $across $along
    }
    set order {m1 via1 m2 via2 m3 via3 m4}
    foreach lower [lrange $metals 0 end-1] upper [lrange $metals 1 end] {
        set level [lsearch -exact $order $lower]
        set cut [lindex $order [expr {$level + 1}]]
        if {$level < 0 || [lindex $order [expr {$level + 2}]] ne $upper} {
            fail "no single cut joins $lower to $upper"
        }
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                centred $cut [expr {$x + ($i - ($columns - 1) / 2.0) * $via_pitch}] \
                    [expr {$y + ($j - ($rows - 1) / 2.0) * $via_pitch}] $via_cut $via_cut
            }
        }
    }
    return [expr {$columns * $rows}]
}

# Name a net inside the cell with a label on its metal, without making it a port
proc weft::net_label {net layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $net c $layer
}
