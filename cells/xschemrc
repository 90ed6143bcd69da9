# ----------------------------------------------------------------------------
# xschemrc    library path and netlist options for the cells
# ----------------------------------------------------------------------------
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set lvs_netlist 1
set undo_type memory
