set natsym_xschem_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$natsym_xschem_dir
set netlist_dir $env(PWD)/build/netlist
