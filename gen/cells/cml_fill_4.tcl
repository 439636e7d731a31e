# cml_fill_4 topology

source [file join [file dirname [file normalize [info script]]] fill.tcl]
cells::define_fill cml_fill_4
