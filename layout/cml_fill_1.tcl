# cml_fill_1 layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::fill cml_fill_1 0.48
