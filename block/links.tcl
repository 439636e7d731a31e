# Link-balance report
# Usage: PDK=ihp-sg13g2 WEFT_BLOCK=build/block/chain.def openroad -exit -no_init block/links.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set length_limit_um 1.0
set via_limit 0

source [file join [file dirname [file normalize [info script]]] load.tcl]

proc missing {object} {
    return [expr {$object eq "NULL" || $object eq ""}]
}

# Sum a routed net's centre-line length, vias and LEF capacitance
proc measure {net dbu} {
    set wire [$net getWire]
    if {[missing $wire]} { error "[$net getName] is not routed" }
    foreach name {PATH JUNCTION SHORT VWIRE POINT POINT_EXT VIA TECH_VIA RECT ITERM BTERM RULE END_DECODE} {
        set code([set odb::dbWireDecoder_$name]) $name
    }
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set length 0.0
    set vias 0
    set capacitance 0.0
    set last {}
    while {1} {
        set op $code([$decoder next])
        switch -- $op {
            PATH - JUNCTION - SHORT - VWIRE {
                set last {}
                set width [[$decoder getLayer] getWidth]
            }
            RULE {
                set width [[$decoder getRule] getWidth]
            }
            VIA - TECH_VIA {
                incr vias
                set width [[$decoder getLayer] getWidth]
            }
            POINT - POINT_EXT {
                set point [lrange [$decoder getPoint] 0 1]
                if {$last ne ""} {
                    set step [expr {double(abs([lindex $point 0] - [lindex $last 0]) + abs([lindex $point 1] - [lindex $last 1])) / $dbu}]
                    set layer [$decoder getLayer]
                    set length [expr {$length + $step}]

                    # Take CPERSQDIST in pF per square um and EDGECAPACITANCE in pF per um of each edge
                    set per_um [expr {[$layer getCapacitance] * $width / $dbu + 2 * [$layer getEdgeCapacitance]}]
                    set capacitance [expr {$capacitance + 1000.0 * $per_um * $step}]
                }
                set last $point
            }
            END_DECODE {
                break
            }
        }
    }
    if {$length == 0 && $vias == 0} { error "[$net getName] has no routed segment" }
    return [list $length $vias $capacitance]
}

proc check {} {
    set block [load_block $::root links]
    set dbu [$block getDbUnitsPerMicron]
    puts "links: capacitance is an estimate from the technology LEF (CPERSQDIST and EDGECAPACITANCE on the drawn widths, no coupling)"

    # Find the nets on differential pin pairs and name each link by its true leg
    set links {}
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
        foreach iterm [$net getITerms] {
            set pin [[$iterm getMTerm] getName]
            set partner [expr {[string match *_N $pin] ? [string range $pin 0 end-2] : "${pin}_N"}]
            if {![missing [[[$iterm getInst] getMaster] findMTerm $partner]]} {
                set name [$net getName]
                lappend links [expr {[string match *_N $name] ? [string range $name 0 end-2] : $name}]
                break
            }
        }
    }
    set links [lsort -unique $links]
    if {$links eq ""} { error "no differential links in the block" }
    puts "links: [llength $links] links"

    # Measure both legs of every link
    set rows {}
    foreach link $links {
        set legs {}
        foreach name [list $link ${link}_N] {
            set net [$block findNet $name]
            if {[missing $net]} { error "link $link has no net $name" }
            lappend legs [measure $net $dbu]
        }
        lassign $legs true complement
        set length [expr {abs([lindex $true 0] - [lindex $complement 0])}]
        set vias [expr {abs([lindex $true 1] - [lindex $complement 1])}]
        set capacitance [expr {abs([lindex $true 2] - [lindex $complement 2])}]
        set failed [expr {$length > $::length_limit_um || $vias > $::via_limit}]
        lappend rows [list $link $true $complement $length $vias $capacitance $failed]
    }

    # Report every link, failures first, then by via and length difference
    set rows [lsort -real -decreasing -index 3 $rows]
    set rows [lsort -integer -decreasing -index 4 $rows]
    set rows [lsort -integer -decreasing -index 6 $rows]
    set failures 0
    foreach row $rows {
        lassign $row link true complement length vias capacitance failed
        set verdict [expr {$failed ? "FAIL" : "ok"}]
        puts [format "links: link %s  %s %.3f um %d vias %.3f fF  %s_N %.3f um %d vias %.3f fF  difference %.3f um %d vias %.3f fF  %s" \
            $link $link {*}$true $link {*}$complement $length $vias $capacitance $verdict]
        incr failures $failed
    }
    lassign [lindex $rows 0] link true complement length vias
    set worst [format "worst %s, legs differ by %.3f um and %d vias" $link $length $vias]
    if {$failures > 0} {
        set ::unbalanced "$failures of [llength $rows] links differ by more than $::length_limit_um um or by a via, $worst"
        return
    }
    puts "links: PASS [llength $rows] links, $worst"
}

# Exit 3 for links measured and found unequal, and 1 for a report that could not be made
set unbalanced {}
if {[catch check message]} {
    puts "links: FAIL $message"
    exit 1
}
if {$unbalanced ne {}} {
    puts "links: FAIL $unbalanced"
    exit 3
}
