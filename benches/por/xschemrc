# xschem started here finds the kit and the cells' symbols in xschem/
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/../../xschem]
