# OpenSTA scripts

Tcl for the timed paths, the SDF reading and the mapping checks goes here. None of them is built yet.
