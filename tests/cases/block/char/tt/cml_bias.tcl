# Test input in the form that char/char.tcl writes, with round supply currents
set char {
    cell cml_bias
    kind bias
    corner tt
    vdd 2.5
    temp 27
    static_uw 2500.0
}
