# Test inputs

The captures capture_known.csv, capture_exchanged.csv, capture_tails.csv and
capture_no_onset.csv are written by captures.tcl (`tclsh tests/cases/captures.tcl`). The other
captures and hierarchy.spice are written by hand, each with one fault or one structure that a
test needs. netlist_with_core.spice, also written by hand, stands for a netlist that already
defines the core, as the extracted one does.
fingers.spice, fingers_garbled.spice and fingers_multiple.spice, written by hand, stand for
extracted netlists: parallel fingers in both orientations, a finger without its width, and a
device that already has fingers.
fit_bad_header.txt, fit_not_number.txt and fit_short_row.txt, written by hand, are DC tables of
the cell fitter with one fault each: a wrong header, a word where a number belongs, and a row
with too few columns. The table of known parameters is made inside tests/test_fit.tcl.
