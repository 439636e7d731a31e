# Test input in the form that char/char.tcl writes, with round supply currents
set char {
    cell cml_buf
    kind gate
    corner ss
    vdd 2.375
    temp 125
    static_uw {A&!A_N 1425.0 !A&A_N 1425.0}
}
