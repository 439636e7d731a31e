# Chain block GDS

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set def [file join $root build block chain.def]
set gds [file join $root build block chain.gds]

proc say {text} {
    puts "gds: $text"
}

proc fail {text} {
    puts "gds: error: $text"
    exit 1
}

# Read the technology LEF for its vias
lef read [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

# Read the cells as drawn
# The cells are kept as their GDS, so the block holds the same layouts that signoff judged
# cell by cell, and the npn13G2 inside them keeps the layers the kit drew.
gds readonly true
foreach path [lsort [glob [file join $root build gds *.gds]]] {
    gds read $path
    say "read [file tail $path]"
}

# Read the placed and routed block
def read $def
load chain
select top cell
say "read [file tail $def] into cell chain"

# Check that every block pin is a port in the top cell
set ports {}
for {set index [port first]} {$index <= [port last]} {incr index} {
    lappend ports [port $index name]
}
foreach pin {A A_N Y Y_N VCC VEE} {
    if {$pin ni $ports} {
        fail "the top cell has no port $pin"
    }
}
say "ports [lsort $ports] labelled in chain"

# Write the block GDS
file delete $gds
gds write $gds
if {![file exists $gds]} {
    fail "no [file tail $gds] written"
}
say "wrote build/block/chain.gds"
quit -noprompt
