# ------------------------------------------------------------------------------
# xschemrc  kit symbols plus the raiclk leaf cells
# ------------------------------------------------------------------------------
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set top_is_subckt 1
set undo_type memory
