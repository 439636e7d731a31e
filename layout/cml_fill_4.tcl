# cml_fill_4 layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::fill cml_fill_4 1.92
