# Routed block reader for the block checks

# Return an environment setting, or a default
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Read the technology and cell LEFs and the routed DEF, or the ODB alone
proc load_block {root tag} {
    if {[setting PDK ""] ne "ihp-sg13g2" || [setting PDK_ROOT ""] eq ""} { error "PDK must be ihp-sg13g2 and PDK_ROOT set" }
    set path [setting WEFT_BLOCK $root/build/block/chain.def]
    if {![file isfile $path] || ![file readable $path]} { error "cannot read block $path" }
    if {[file extension $path] eq ".odb"} {
        puts "$tag: reading $path"
        if {[catch {read_db $path} message]} { error "cannot read $path ($message)" }
    } else {
        set lefs [list $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
        lappend lefs $root/lef/weft_cml_site.lef {*}[lsort [glob -nocomplain $root/lef/cml_*.lef]]
        foreach lef $lefs {
            if {![file readable $lef]} { error "cannot read LEF $lef" }
            read_lef $lef
        }
        puts "$tag: reading $path"
        if {[catch {read_def $path} message]} { error "cannot parse $path ($message)" }
    }
    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} { error "no block in $path" }
    return $block
}
