# Chain block place and route

# Floorplan, grid and route settings
set strap_pitch 40.0
set strap_width 2.40
set utilisation 0.80
set rows 2
set margin 6.72
set padding 1
set seed 1

set root [file normalize [file join [file dirname [info script]] ..]]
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
say "read [llength [$block getInsts]] instances"

# Size the core for two rows at the set utilisation, each cell with its padding
foreach library [[ord::get_db] getLibs] {
    if {[set found [$library findSite weft_cml]] ne "NULL"} {
        set site $found
    }
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set cell_width 0.0
foreach instance [$block getInsts] {
    set cell_width [expr {$cell_width + [ord::dbu_to_microns [[$instance getMaster] getWidth]]}]
}
set padded_width [expr {$cell_width + 2 * $padding * $site_width * [llength [$block getInsts]]}]
set sites [expr {int(ceil($padded_width / $rows / $utilisation / $site_width))}]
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
say [format "die %.2f by %.2f um, core %.2f by %.2f um, utilisation %.1f %%" \
    $die_width $die_height $core_width $core_height [expr {100.0 * $cell_width / ($core_width * $core_height / $row_height)}]]

# Make tracks from the technology LEF
foreach layer [$tech getLayers] {
    if {[$layer getType] ne "ROUTING"} continue
    set pitch [ord::dbu_to_microns [$layer getPitch]]
    set offset [ord::dbu_to_microns [$layer getOffset]]
    make_tracks [$layer getName] -x_pitch $pitch -y_pitch $pitch -x_offset $offset -y_offset $offset
}

# Place the cells, then the block pins beside them
# Every cell keeps a free site on each side, so that VBN is routed at every junction. Where
# two cells abutted, detailed routing stopped with DRT-0206 on VBN (pins not visited).
set_placement_padding -global -left $padding -right $padding
global_placement -density $utilisation -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -group_pins {A A_N} -group_pins {Y Y_N}
detailed_placement
check_placement -verbose

# Refuse a cell mirrored about its vertical axis
foreach instance [$block getInsts] {
    set orient [$instance getOrient]
    if {$orient ni {R0 MX}} {
        fail "[$instance getName] is placed $orient"
    }
}
say "placed [llength [$block getInsts]] instances, none mirrored about its vertical axis"

# Connect the supplies
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect

# Build the grid: followpins on Metal1 and Metal3, straps on Metal5
# pdngen draws a strap in its layer's preferred direction, and Metal5 is horizontal in the
# technology LEF, so Metal5 is turned vertical for pdngen alone and turned back before routing.
set strap_layer [$tech findLayer Metal5]
set strap_direction [$strap_layer getDirection]
$strap_layer setDirection VERTICAL
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name rows -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid rows -layer Metal1 -width $strap_width -followpins
add_pdn_stripe -grid rows -layer Metal3 -width $strap_width -followpins
add_pdn_stripe -grid rows -layer Metal5 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4}] -extend_to_boundary

# Join the followpins with one row of cuts on the row edge
# Cuts spread over the whole 2.40 um rail would land on the via stacks that every cell draws
# in its rails; a single row on the edge stays clear of them.
add_pdn_connect -grid rows -layers {Metal1 Metal3} -max_rows 1
add_pdn_connect -grid rows -layers {Metal3 Metal5}
pdngen
$strap_layer setDirection $strap_direction
say "built VCC and VEE, Metal5 straps of $strap_width um every $strap_pitch um for each net"

# Route the signals and VBN
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -or_seed $seed -output_drc route_drc.rpt -verbose 1
if {![file exists route_drc.rpt]} {
    fail "detailed routing wrote no route_drc.rpt"
}
if {[file size route_drc.rpt] > 0} {
    fail "detailed routing left violations, see route_drc.rpt"
}

# Check that every signal net and VBN is routed
set routed 0
foreach net [$block getNets] {
    if {[$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        fail "[$net getName] has no routed wire"
    }
    incr routed
}
say "routed $routed nets, VBN among them, with no violation"

# Write the database and the DEF
write_db [file join $output chain.odb]
write_def [file join $output chain.def]
say "wrote build/block/chain.odb and build/block/chain.def"
