# Device table

namespace eval device {
    variable table {}
    variable path {}
    variable corners {tt ss}
    variable temperatures {-40 27 125}
    variable nx_range {1 2 3 4 5 6 7 8 9 10}
}

# Stop reading the table with a message that names it
proc device::refuse {message} {
    variable path
    error "device table $path: $message"
}

# Return a value that must be a finite number, above zero unless told otherwise
proc device::number {value what {positive 1}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        refuse "$what is '$value', not a number"
    }
    if {$positive && $value <= 0} {
        refuse "$what is $value, and must be above zero"
    }
    return $value
}

# Return one key of a dict, or refuse the table
proc device::field {data key what} {
    if {[catch {dict size $data}] || ![dict exists $data $key]} {
        refuse "$what has no '$key'"
    }
    return [dict get $data $key]
}

# Check a curve of rows sorted by a rising first column
proc device::check_curve {curve columns what} {
    if {[catch {llength $curve} count] || $count < 3} {
        refuse "$what has fewer than three points"
    }
    set last {}
    foreach row $curve {
        if {[llength $row] != $columns} {
            refuse "$what has a row of [llength $row] values, not $columns: '$row'"
        }
        foreach value $row {
            number $value $what 0
        }
        set first [lindex $row 0]
        if {$last ne {} && $first <= $last} {
            refuse "$what is not sorted at $first"
        }
        set last $first
    }
}

# Check one corner of the table
proc device::check_corner {corner data} {
    variable temperatures
    variable nx_range
    foreach key {vcc temp} {
        number [field $data $key $corner] "$corner $key"
    }
    set npn [field $data npn $corner]
    foreach nx $nx_range {
        set entry [field $npn $nx "$corner npn"]
        number [field $entry ic_peak_ma "$corner npn $nx"] "$corner npn $nx ic_peak_ma"
        number [field $entry ft_peak_ghz "$corner npn $nx"] "$corner npn $nx ft_peak_ghz"
        set peak [field $entry vbe_peak "$corner npn $nx"]
        set vbe [field $entry vbe "$corner npn $nx"]
        foreach temp $temperatures {
            number [field $peak $temp "$corner npn $nx vbe_peak"] "$corner npn $nx vbe_peak at $temp degC"
            set pairs [field $vbe $temp "$corner npn $nx vbe"]
            set rows {}
            foreach {current volts} $pairs {
                lappend rows [list $current $volts]
            }
            check_curve $rows 2 "$corner npn $nx vbe at $temp degC"
        }
        check_curve [field $entry curve "$corner npn $nx"] 6 "$corner npn $nx curve"
    }
    set nmos [field $data nmos $corner]
    if {[catch {dict size $nmos}] || [dict size $nmos] == 0} {
        refuse "$corner nmos holds no length"
    }
    dict for {length entry} $nmos {
        number $length "$corner nmos length"
        number [field $entry vt "$corner nmos $length"] "$corner nmos $length vt"
        number [field $entry finger "$corner nmos $length"] "$corner nmos $length finger"
        check_curve [field $entry curve "$corner nmos $length"] 2 "$corner nmos $length curve"
    }
    foreach kind {rppd rsil} {
        set resistor [field $data $kind $corner]
        foreach temp $temperatures {
            set entry [field $resistor $temp "$corner $kind"]
            number [field $entry sheet "$corner $kind $temp"] "$corner $kind sheet at $temp degC"
            number [field $entry dw "$corner $kind $temp"] "$corner $kind dw at $temp degC" 0
            number [field $entry head "$corner $kind $temp"] "$corner $kind head at $temp degC" 0
        }
    }
    set rppd [field $data rppd $corner]
    number [field $rppd ca_ff_per_um2 "$corner rppd"] "$corner rppd ca_ff_per_um2"
    number [field $rppd cp_ff_per_um "$corner rppd"] "$corner rppd cp_ff_per_um" 0
    set tail [field $data tail $corner]
    foreach key {ma vds vbn w l ng} {
        number [field $tail $key "$corner tail"] "$corner tail $key"
    }
}

# Read and check the table
proc device::load {file} {
    variable table
    variable path
    variable corners
    set path $file
    if {![file readable $file]} {
        error "no device table $file (run 'make device' first)"
    }
    if {[catch {
        namespace eval ::device::reading [list source $file]
        set data [set ::device::reading::device_table]
    } message]} {
        namespace delete ::device::reading
        refuse "cannot be read: $message"
    }
    namespace delete ::device::reading
    if {[catch {dict size $data}]} {
        refuse "is not a dict"
    }
    if {[field $data format table] != 1} {
        refuse "has format [dict get $data format], and this generator reads format 1"
    }
    foreach corner $corners {
        if {$corner ni [field $data corners table]} {
            refuse "has no corner $corner"
        }
        check_corner $corner [field $data $corner table]
    }
    set table $data
    return $path
}

# Return a value of the table by its keys
proc device::get {args} {
    variable table
    if {![dict exists $table {*}$args]} {
        refuse "has no [join $args { }]"
    }
    return [dict get $table {*}$args]
}

# Interpolate a sorted curve at x, on a log scale of x where asked
proc device::interpolate {curve x column {log 0}} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$x < $first || $x > $last} {
        refuse "needs a point at $x, outside the curve from $first to $last"
    }
    set previous [lindex $curve 0]
    foreach row [lrange $curve 1 end] {
        if {$x <= [lindex $row 0]} {
            set x0 [expr {double([lindex $previous 0])}]
            set x1 [expr {double([lindex $row 0])}]
            if {$log} {
                set share [expr {log($x / $x0) / log($x1 / $x0)}]
            } else {
                set share [expr {($x - $x0) / ($x1 - $x0)}]
            }
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            return [expr {$y0 + $share * ($y1 - $y0)}]
        }
        set previous $row
    }
    return [lindex $curve end $column]
}

# Return a figure of an npn13G2 of Nx emitters at a collector current
proc device::npn {corner nx current_ma name} {
    set columns {ic_ma ft_ghz cbe_ff cbc_ff ccs_ff rin_ohm}
    set column [lsearch -exact $columns $name]
    if {$column < 1} {
        refuse "has no npn column '$name'"
    }
    return [interpolate [get $corner npn $nx curve] $current_ma $column 1]
}

# Return VBE of an npn13G2 of Nx emitters at a current and temperature
proc device::vbe {corner nx temp current_ma} {
    set rows {}
    foreach {current volts} [get $corner npn $nx vbe $temp] {
        lappend rows [list $current $volts]
    }
    return [interpolate $rows $current_ma 1 1]
}

# Return the sheet, width bias and head of a resistor at a corner and temperature
proc device::resistor {kind corner temp} {
    return [get $corner $kind $temp]
}

# Return the drain current per um of a diode-connected sg13_lv_nmos at a VGS
proc device::nmos_current {corner length vgs} {
    return [interpolate [get $corner nmos $length curve] $vgs 1]
}

# Return the VGS at which a diode-connected sg13_lv_nmos carries a current per um
proc device::nmos_vgs {corner length ua_per_um} {
    set inverse {}
    foreach row [get $corner nmos $length curve] {
        lappend inverse [list [lindex $row 1] [lindex $row 0]]
    }
    return [interpolate $inverse $ua_per_um 1]
}
