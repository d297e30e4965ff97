append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
