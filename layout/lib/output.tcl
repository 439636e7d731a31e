# GDS and LEF output

# Set the abstract's size, site and class
proc weft::abstract {} {
    variable width
    variable height
    variable class
    select top cell
    property FIXED_BBOX "0 0 $width $height"
    property LEFsite $template::site
    property LEFclass $class
    property LEFsymmetry "X"
}

# Add the EXTBlock that Magic leaves out over rppd
proc weft::extblock_hints {} {
    variable extblock
    set boxes {}
    foreach area $extblock {
        foreach value $area {
            lappend boxes [template::snap $value]
        }
    }
    select top cell
    if {[llength $boxes] > 0} {
        property MASKHINTS_EXTBLOCK $boxes
    }
}

# Put the generator's name on the first line of a written view
proc weft::name_generator {path} {
    variable cell
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "# Written by layout/$cell.tcl with Magic lef write\n$text"
    close $channel
}

# Mark each wide Metal2 obstruction with its width, so a router keeps the wide-wire space from it
# The kit's technology LEF leaves USEMINSPACING OBS on, and a router otherwise spaces its wires
# from an obstruction as from a minimum-width wire, short of M2.e beside a wire wider than 0.39 um.
proc weft::wide_obstructions {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set wide {}
    set inside 0
    set layer {}
    foreach line $lines {
        if {[regexp {^\s*OBS\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^(\s*)END\s*$} $line -> indent]} {
            foreach {across rect} $wide {
                lappend kept [format "%s    LAYER Metal2 DESIGNRULEWIDTH %.3f ;" $indent $across] $rect
            }
            set inside 0
        } elseif {$inside && [regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
        } elseif {$inside && $layer eq "Metal2"
                && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x1 y1 x2 y2]} {
            set across [expr {min($x2 - $x1, $y2 - $y1)}]
            if {$across > 0.39 + 1e-6} {
                lappend wide $across $line
                continue
            }
        }
        lappend kept $line
    }

    # Drop each LAYER statement that lost all its rectangles
    set result {}
    foreach line $kept next [lrange $kept 1 end] {
        if {[regexp {^\s*LAYER\s+\S+\s*;} $line] && ([regexp {^\s*LAYER\s} $next] || [regexp {^\s*END\s*$} $next])} {
            continue
        }
        lappend result $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $result \n]
    close $channel
    say "[expr {[llength $wide] / 2}] wide Metal2 obstructions carry DESIGNRULEWIDTH"
}

# Write the cell's GDS and LEF below build/, with no antenna figures on the given nets
proc weft::finish {{no_antenna {}}} {
    variable cell
    variable width
    variable height
    load $cell
    abstract
    extblock_hints

    set gds [path build gds $cell.gds]
    set lef [path build lef $cell.lef]
    file mkdir [file dirname $gds] [file dirname $lef]
    gds write $gds
    say "wrote [file join build gds $cell.gds]"
    if {[llength $no_antenna] > 0} {
        lef nocheck {*}$no_antenna
    }
    lef write $lef -pinonly
    wide_obstructions $lef
    name_generator $lef
    say "wrote [file join build lef $cell.lef], $width by $height um"
    quit -noprompt
}
