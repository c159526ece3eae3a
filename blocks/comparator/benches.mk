# Comparator benches and the corners each runs at (names from flow/corners.tcl).
# Offset is Monte Carlo (the kit's *_mm sections); RUNS never below the brief's 40.
BENCHES        := offset energy cmrange
CORNERS_offset := tt ss ff
CORNERS_energy := tt ss ff sf fs
CORNERS_cmrange:= tt ss ff sf fs
MC_offset      := 1
VIEWS          := sch pex
