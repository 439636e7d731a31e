# cml_fill_2 topology

source [file join [file dirname [file normalize [info script]]] fill.tcl]
cells::define_fill cml_fill_2
