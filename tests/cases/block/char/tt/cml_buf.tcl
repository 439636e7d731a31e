# Test input in the form that char/char.tcl writes, with round supply currents
set char {
    cell cml_buf
    kind gate
    corner tt
    vdd 2.5
    temp 27
    static_uw {A&!A_N 2000.0 !A&A_N 2000.0}
}
