# xschem start-up file of the project: the kit has no xschem symbols, so the project's own device
# symbols in cells/ come first, then xschem's stock pins and labels.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
