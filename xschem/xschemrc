# Project xschem set-up: the kit's rc, this folder on the symbol path, and a
# top level written as a .subckt so that every leaf block netlists as a cell.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
