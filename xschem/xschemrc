# colamp xschem set-up: the kit's rc (device symbols and models), then this folder for the leaf cells.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
