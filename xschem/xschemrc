# the kit's own xschemrc reads PDK as well, so the default is set before it is sourced
if {![info exists env(PDK)]} {set env(PDK) sky130A}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file dirname [file dirname [file normalize [info script]]]]/build/xschem
