"""Layout generators (Python writing Magic Tcl) and their sign-off: DRC, LVS, extraction."""
