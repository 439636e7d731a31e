# Chain block place and route

# Floorplan, grid and route settings
set strap_pitch 40.0
set strap_width 2.40
set rows 2
set margin 6.72
set spare_sites 8
set bias_stripe_x 0.96
set port_length 0.60
set seed 1

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root gen template.tcl]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set output [file join $root build block]
file mkdir $output
file delete [file join $output chain.odb] [file join $output chain.def]

proc say {text} {
    puts "pnr: $text"
}

proc fail {text} {
    puts "pnr: error: $text"
    exit 1
}

# Read the technology, the site and the cells
read_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef weft_cml_site.lef]
foreach lef [lsort [glob [file join $root build lef cml_*.lef]]] {
    read_lef $lef
}
read_verilog [file join $root block chain.v]
link_design chain
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set db [ord::get_db]
say "read [llength [$block getInsts]] instances"

# Find the site and the fill cells
foreach library [$db getLibs] {
    if {[set found [$library findSite weft_cml]] ne "NULL"} {
        set site $found
    }
}
set fills {}
foreach sites {1 2 4 8} {
    if {[$db findMaster cml_fill_$sites] eq "NULL"} {
        fail "no LEF for cml_fill_$sites in build/lef"
    }
    lappend fills cml_fill_$sites
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]

# Split the chain into rows, in netlist order
# The bias cell and the stages fill the first row, and the rest of the chain runs back along
# the second, flipped row, so that the link between the rows is short.
set chain [list bias]
foreach instance [$block getInsts] {
    if {[regexp {^stage(\d+)$} [$instance getName] -> index]} {
        lappend stages [list $index [$instance getName]]
    }
}
foreach stage [lsort -integer -index 0 $stages] {
    lappend chain [lindex $stage 1]
}
if {[llength $chain] != [llength [$block getInsts]]} {
    fail "the chain names [llength $chain] of [llength [$block getInsts]] instances"
}
proc width_of {block name} {
    return [ord::dbu_to_microns [[[$block findInst $name] getMaster] getWidth]]
}
set total 0.0
foreach name $chain {
    set total [expr {$total + [width_of $block $name]}]
}
set split 0
set first 0.0
while {$first + [width_of $block [lindex $chain $split]] <= $total / $rows + 1e-6} {
    set first [expr {$first + [width_of $block [lindex $chain $split]]}]
    incr split
}
set row_cells [list [lrange $chain 0 $split-1] [lrange $chain $split end]]
set widest [expr {max($first, $total - $first)}]

# Leave spare sites at the end of the widest row, so that every fill cell closes a gap
set sites [expr {int(ceil($widest / $site_width - 1e-6)) + $spare_sites}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

# The floorplanner snaps the core's lower edge to a whole row, so the margin below and above is one row
set margin_x $margin
set margin_y [expr {ceil($margin / $row_height) * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]

# Floorplan two rows, the second flipped
initialize_floorplan -site weft_cml \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
if {[llength [$block getRows]] != $rows} {
    fail "the floorplan has [llength [$block getRows]] rows, not $rows"
}
say [format "die %.2f by %.2f um, core %.2f by %.2f um, cells %.1f %% of the core" \
    $die_width $die_height $core_width $core_height [expr {100.0 * $total / ($core_width * $rows)}]]

# Make tracks from the technology LEF
foreach layer [$tech getLayers] {
    if {[$layer getType] ne "ROUTING"} continue
    set pitch [ord::dbu_to_microns [$layer getPitch]]
    set offset [ord::dbu_to_microns [$layer getOffset]]
    make_tracks [$layer getName] -x_pitch $pitch -y_pitch $pitch -x_offset $offset -y_offset $offset
}

# Place the chain abutted, left to right in the first row and right to left in the second
set ordered [lsort -integer -index 0 [lmap row [$block getRows] {list [[$row getBBox] yMin] $row}]]
foreach cells $row_cells entry $ordered index {0 1} {
    set row [lindex $entry 1]
    set orient [$row getOrient]
    set y [ord::dbu_to_microns [[$row getBBox] yMin]]
    if {$index == 0} {
        set x $margin_x
        foreach name $cells {
            place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
            set x [expr {$x + [width_of $block $name]}]
        }
    } else {
        set x [expr {$margin_x + $core_width}]
        foreach name $cells {
            set x [expr {$x - [width_of $block $name]}]
            place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
        }
    }
    say "row [expr {$index + 1}], $orient: [join $cells { }]"
}

# Fill every gap so that each row's rails and VBN run unbroken
filler_placement $fills
set filled {}
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE_SPACER"} {
        lappend filled [[$instance getMaster] getName]
    }
}
check_placement -verbose
foreach fill $fills {
    if {$fill ni $filled} {
        fail "no $fill placed, so the block does not use every cell"
    }
}
say "placed [llength $chain] cells abutted and [llength $filled] fill cells ([join [lsort $filled] {, }])"

# Refuse a cell mirrored about its vertical axis
foreach instance [$block getInsts] {
    set orient [$instance getOrient]
    if {$orient ni {R0 MX}} {
        fail "[$instance getName] is placed $orient"
    }
}

# Connect the supplies and the bias line
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$}
global_connect
set bias [$block findNet VBN]
$bias setSpecial
$bias setSigType ANALOG

# Build the supply grid: followpins on Metal1 and Metal3, straps on Metal5
# pdngen draws a strap in its layer's preferred direction, and Metal5 is horizontal in the
# technology LEF, so Metal5 is turned vertical for pdngen alone and turned back before routing.
set strap_layer [$tech findLayer Metal5]
set strap_direction [$strap_layer getDirection]
$strap_layer setDirection VERTICAL
set_voltage_domain -name CORE -power VCC -ground VEE -secondary_power VBN
define_pdn_grid -name rows -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid rows -layer Metal1 -width $strap_width -followpins -nets {VCC VEE}
add_pdn_stripe -grid rows -layer Metal3 -width $strap_width -followpins -nets {VCC VEE}
add_pdn_stripe -grid rows -layer Metal5 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4}] -extend_to_boundary -nets {VCC VEE}

# Join the followpins with one row of cuts on the row edge
# Cuts spread over the whole 2.40 um rail would land on the via stacks that every cell draws
# in its rails; a single row on the edge stays clear of them.
add_pdn_connect -grid rows -layers {Metal1 Metal3} -max_rows 1
add_pdn_connect -grid rows -layers {Metal3 Metal5}

# Build VBN as a special net: a Metal2 stripe over each row's rail and a Metal4 stripe across the rows
# A detailed router takes the VBN pins of two abutting cells as joined, because their rails meet
# edge to edge, but its closing check does not, and stops with DRT-0206. pdngen draws the stripes
# in Metal2's preferred direction, so Metal2 is turned horizontal for pdngen alone. The rails
# of a row pair sit at the template's VBN height inside its outer edges, and -skip_trim keeps
# stripes that pdngen would otherwise remove as floating, since VBN has no block pin.
set bias_layer [$tech findLayer Metal2]
set bias_direction [$bias_layer getDirection]
$bias_layer setDirection HORIZONTAL
set rail_offset $template::vbn_centre
set pair_pitch [expr {2 * $row_height}]
foreach offset [list $rail_offset [expr {$pair_pitch - $rail_offset}]] {
    add_pdn_stripe -grid rows -layer Metal2 -width $template::vbn_width -pitch $pair_pitch \
        -offset $offset -nets VBN
}
add_pdn_stripe -grid rows -layer Metal4 -width $template::vbn_width -pitch $core_width \
    -offset $bias_stripe_x -nets VBN -number_of_straps 1
add_pdn_connect -grid rows -layers {Metal2 Metal4}
pdngen -skip_trim
$strap_layer setDirection $strap_direction
$bias_layer setDirection $bias_direction
say "built VCC and VEE, Metal5 straps of $strap_width um every $strap_pitch um for each net"

# Check that the VBN stripes lie over the rails
set stripes {}
foreach swire [$bias getSWires] {
    foreach box [$swire getWires] {
        if {[$box isVia]} continue
        set layer [[$box getTechLayer] getName]
        if {$layer eq "Metal2"} {
            lappend stripes [format %.3f [ord::dbu_to_microns [expr {([$box yMin] + [$box yMax]) / 2}]]]
        }
    }
}
set wanted {}
foreach row [$block getRows] {
    set box [$row getBBox]
    set y [ord::dbu_to_microns [expr {[$row getOrient] eq "R0" ? [$box yMin] : [$box yMax]}]]
    lappend wanted [format %.3f [expr {[$row getOrient] eq "R0" ? $y + $rail_offset : $y - $rail_offset}]]
}
if {[lsort -unique $stripes] ne [lsort $wanted]} {
    fail "VBN stripes at y = [lsort -unique $stripes] um, and the rows' rails lie at y = [lsort $wanted] um"
}
say "built VBN, Metal2 stripes at y = [join [lsort $wanted] {, }] um and one Metal4 stripe"

# Fix each block port straight below or above its pin
# A port of the first row leaves by the die's lower edge and one of the second row by its upper
# edge, on Metal4 over the pin's column, so both legs of a port pair take the same vias.
foreach port {A A_N Y Y_N} {
    set bterm [$block findBTerm $port]
    set net [$bterm getNet]
    set iterm [lindex [$net getITerms] 0]
    set pin [$iterm getBBox]
    set x [ord::dbu_to_microns [expr {([$pin xMin] + [$pin xMax]) / 2}]]
    set inst [$iterm getInst]
    set lower [expr {[ord::dbu_to_microns [[$inst getBBox] yMin]] < $margin_y + $row_height / 2}]
    set y [expr {$lower ? $port_length / 2 : $die_height - $port_length / 2}]
    place_pin -pin_name $port -layer Metal4 -location [list $x $y] -pin_size [list 0.20 $port_length] -force_to_die_boundary
    say [format "port %s on Metal4 at x = %.2f um, %s edge" $port $x [expr {$lower ? "lower" : "upper"}]]
}

# Route the signals on Metal3 and Metal4
# Every pin is on Metal2, so both legs of a link reach it by one Via2 from Metal3.
set_routing_layers -signal Metal3-Metal4
global_route -verbose
detailed_route -or_seed $seed -output_drc route_drc.rpt -verbose 1
if {![file exists route_drc.rpt]} {
    fail "detailed routing wrote no route_drc.rpt"
}
if {[file size route_drc.rpt] > 0} {
    fail "detailed routing left violations, see route_drc.rpt"
}

# Check that every signal net is routed
set routed 0
foreach net [$block getNets] {
    if {[$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        fail "[$net getName] has no routed wire"
    }
    incr routed
}
say "routed $routed nets with no violation"

# Write the database and the DEF
write_db [file join $output chain.odb]
write_def [file join $output chain.def]
say "wrote build/block/chain.odb and build/block/chain.def"
