# the symbols of xschem's own library and of this folder
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library:[file dirname [file normalize [info script]]]
