# The checker's one-item cases (tests/spec_cases.tcl): one bench at five corners in two views, as a
# block's benches.mk plans them. No testbench exists; the figures are written by make_figs.tcl.
BENCHES       := walk
CORNERS_walk  := tt ss ff sf fs
VIEWS         := sch pex
# the short form (flow/check.tcl -form short): tt and the two extremes, the pex view at tt and ss only
SHORT_walk    := tt ss ff
SHORT_walk_pex := tt ss
