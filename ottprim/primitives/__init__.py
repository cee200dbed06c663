"""Layout primitives: each writes Magic Tcl and renders its SPICE twin."""
