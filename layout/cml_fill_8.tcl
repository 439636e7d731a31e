# cml_fill_8 layout

source [file join [file dirname [file normalize [info script]]] lib library.tcl]
weft::fill cml_fill_8 3.84
