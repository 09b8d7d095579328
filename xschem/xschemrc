# ----------------------------------------------------------------------
# xschemrc  Library paths and netlist options of the views
# ----------------------------------------------------------------------

set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

# top level netlisted as .subckt kaiden_clock
set netlist_type spice
set top_is_subckt 1
