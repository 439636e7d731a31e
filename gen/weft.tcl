#!/usr/bin/env tclsh
# weft-cml generator

set gen_dir [file dirname [file normalize [info script]]]
source [file join $gen_dir template.tcl]
source [file join $gen_dir device.tcl]
source [file join $gen_dir sizing.tcl]
source [file join $gen_dir schematic.tcl]
foreach path [lsort [glob -directory [file join $gen_dir cells] *.tcl]] {
    source $path
}

namespace eval weft {
    variable cells {cml_bias cml_buf cml_fill_1 cml_fill_2 cml_fill_4 cml_fill_8}
    variable build build
    variable table build/device/table.tcl
}

# Stop with a message and a non-zero exit
proc weft::fail {message} {
    puts stderr "weft: $message"
    exit 1
}

# Refuse a cell that the generator does not know
proc weft::check_cell {cell} {
    variable cells
    if {$cell ni $cells} {
        fail "unknown cell '$cell' (known: [join $cells {, }])"
    }
}

# Return whether a cell is a fill cell, which has no devices and so no sizes
proc weft::is_fill {cell} {
    return [expr {[info exists cells::${cell}::kind] && [set cells::${cell}::kind] eq "fill"}]
}

# Refuse a kit other than IHP SG13G2, or one that is not installed
proc weft::check_kit {} {
    global env
    if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
        set name [expr {[info exists env(PDK)] ? $env(PDK) : "(unset)"}]
        fail "PDK is $name, and this library is drawn for ihp-sg13g2 only"
    }
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
        fail "the kit ihp-sg13g2 is not installed under PDK_ROOT"
    }
}

# Write a file through a temporary name, so a failure leaves nothing behind
proc weft::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.partial"
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Return the path of a cell's size file
proc weft::size_path {cell} {
    variable build
    return [file join $build size $cell.tcl]
}

# Return a cell's sizing target, with any option given in its place
proc weft::target {cell options} {
    set target [set cells::${cell}::target]
    foreach {option value} $options {
        set key [dict get {-load load_ff -fanout fanout -delay delay_ps} $option]
        if {![dict exists $target $key]} {
            fail "$cell takes no $option"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail "$option is '$value', and must be a number above zero"
        }
        dict set target $key $value
    }
    return $target
}

# Size a cell from the device table and write build/size/CELL.tcl
proc weft::size {cell {options {}}} {
    variable table
    if {[is_fill $cell]} {
        fail "$cell is a fill cell and has nothing to size"
    }
    device::load $table
    set size [sizing::$cell [target $cell $options]]
    set text "# Written by gen/weft.tcl size $cell\nset size \[dict create \\\n"
    dict for {key value} $size {
        append text "    $key [list $value] \\\n"
    }
    append text "\]\n"
    write_file [size_path $cell] $text
    puts "weft: wrote [size_path $cell]"
}

# Read a cell's size file
proc weft::read_size {cell} {
    set path [size_path $cell]
    if {![file readable $path]} {
        fail "no size file $path (run 'gen/weft.tcl size $cell' first)"
    }
    if {[catch {source $path} message] || ![info exists size]} {
        fail "size file $path cannot be read: $message"
    }
    return $size
}

# Write a cell's schematic and symbol under build/sch
proc weft::schematic {cell} {
    variable build
    set size {}
    if {![is_fill $cell]} {
        set size [read_size $cell]
    }
    set ports [set cells::${cell}::ports]
    set devices [cells::${cell}::devices $size]
    set drawing {}
    if {[info commands ::cells::${cell}::drawing] ne ""} {
        set drawing [cells::${cell}::drawing $size]
    }
    set sch [schematic::sch $cell $ports $devices $drawing]
    set sym [schematic::sym $cell $ports]
    set folder [file join $build sch]
    write_file [file join $folder $cell.sym] $sym
    write_file [file join $folder $cell.sch] $sch
    puts "weft: wrote [file join $folder $cell.sch] and $cell.sym"
}

# Write the site LEF under build/lef
proc weft::site {} {
    variable build
    set path [file join $build lef $::template::site\_site.lef]
    set text "# Written by gen/weft.tcl site\n"
    append text "VERSION 5.8 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    append text "SITE $::template::site\n"
    append text "  CLASS CORE ;\n  SYMMETRY X ;\n"
    append text [format "  SIZE %.2f BY %.2f ;\n" $::template::pitch $::template::height]
    append text "END $::template::site\n\nEND LIBRARY\n"
    write_file $path $text
    puts "weft: wrote $path"
}

# Run one command
proc weft::main {argv} {
    variable table
    set usage "usage: weft.tcl size CELL \[-load FF\] \[-fanout N\] \[-delay PS\] \[-table FILE\],\
        weft.tcl schematic CELL, or weft.tcl site"
    lassign $argv command cell
    if {$command eq "site" && [llength $argv] == 1} {
        check_kit
        site
        return
    }
    set options [lrange $argv 2 end]
    if {[llength $argv] < 2 || $command ni {size schematic} || [llength $options] % 2 != 0
            || ($command eq "schematic" && [llength $options] > 0)} {
        fail $usage
    }
    set targets {}
    foreach {option value} $options {
        switch -- $option {
            -table { set table $value }
            -load - -fanout - -delay { lappend targets $option $value }
            default { fail "unknown option $option; $usage" }
        }
    }
    check_kit
    check_cell $cell
    if {$command eq "size"} {
        set failed [catch {size $cell $targets} message]
    } else {
        set failed [catch {schematic $cell} message]
    }
    if {$failed} {
        fail $message
    }
}

weft::main $argv
