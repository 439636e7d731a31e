# GDS and LEF output

# Set the abstract's size, site and class
proc weft::abstract {} {
    variable width
    variable height
    select top cell
    property FIXED_BBOX "0 0 $width $height"
    property LEFsite $template::site
    property LEFclass "CORE"
    property LEFsymmetry "X Y"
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
    name_generator $lef
    say "wrote [file join build lef $cell.lef], $width by $height um"
    quit -noprompt
}
