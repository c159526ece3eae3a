# The checker's one-item cases (tests/spec_cases.tcl): one bench at five corners in two views, as a
# block's benches.mk plans them. No testbench exists; the figures are written by make_figs.tcl.
BENCHES       := walk
CORNERS_walk  := tt ss ff sf fs
VIEWS         := sch pex
