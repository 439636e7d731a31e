# Test input in the form that char/char.tcl writes, with round supply currents
set char {
    cell cml_bias
    kind bias
    corner ss
    vdd 2.375
    temp 125
    static_uw 2137.5
}
