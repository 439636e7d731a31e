# Layout setup and primitives

namespace eval weft {
    variable root
    variable cell
    variable size
    variable width
    variable height
    variable extblock {}
    variable class CORE
}

# Find the project root
proc weft::find_root {} {
    variable root
    if {[info exists ::env(WEFT_ROOT)] && $::env(WEFT_ROOT) ne ""} {
        set root [file normalize $::env(WEFT_ROOT)]
    } else {
        set root [file normalize [file join [pwd] .. .. ..]]
    }
    return $root
}

# Return a path below the project root
proc weft::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Report progress on standard output
proc weft::say {message} {
    variable cell
    puts stdout "$cell: $message"
    flush stdout
}

# Stop the run with a message
proc weft::fail {message} {
    variable cell
    puts stderr "$cell: $message"
    exit 1
}

# Format a length for a Magic box
proc weft::um {value} {
    return "[template::snap $value]um"
}

# Set the box to a rectangle
proc weft::at {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# Paint one rectangle
proc weft::rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a rectangle given by its centre and size
proc weft::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Load the template, the sizes and the topology of a cell
proc weft::begin {name width} {
    variable cell $name
    variable size
    variable height
    variable extblock {}
    find_root
    uplevel #0 [list source [path gen template.tcl]]
    uplevel #0 [list source [path gen cells $name.tcl]]
    ports [set ::cells::${name}::ports]

    # Read the sizes, which a fill cell has none of
    set size {}
    if {![info exists ::cells::${name}::kind] || [set ::cells::${name}::kind] ne "fill"} {
        set sized [path build size $name.tcl]
        if {![file exists $sized]} {
            fail "no sizes in $sized; run gen/weft.tcl size $name first"
        }
        source $sized
    }
    set height $template::height
    set weft::width [template::snap_width $width]
    if {abs($weft::width - $width) > 1e-6} {
        fail "width $width is not a whole number of $template::site sites"
    }

    # Remove the old views, so that a run that stops leaves none behind
    file delete -force [path build gds $name.gds] [path build lef $name.lef]

    # Open the cell on the kit's fine grid
    drc off
    snap internal
    units microns
    load $name -silent
    say "width $weft::width um, height $height um"
}
