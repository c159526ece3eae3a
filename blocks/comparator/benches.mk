# Comparator benches and the corners each runs at (names from flow/corners.tcl).
# Offset is Monte Carlo (the kit's *_mm sections); RUNS never below the brief's 40.
BENCHES        := offset energy cmrange
# tt-ngspice: the same offset Monte Carlo on the kit's other model deck (the model risk, in mV)
CORNERS_offset := tt ss ff tt-ngspice
CORNERS_energy := tt ss ff sf fs
CORNERS_cmrange:= tt ss ff sf fs
MC_offset      := 1
VIEWS          := sch pex
