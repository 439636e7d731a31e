# cml_fill_2 layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::fill cml_fill_2 0.96
