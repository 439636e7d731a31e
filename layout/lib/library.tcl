# Magic drawing library

foreach part {setup routes rails devices output fill} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
