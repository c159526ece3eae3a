# Corners: name -> {kit section, temperature C, supply V [, model deck]}.
# The deck is libs.tech/DECK/sky130.lib.spice, combined unless named: tt-ngspice runs the kit's
# other deck (the original ngspice models, whose mismatch differs) so the model risk is measured.
# The kit's 'sf' section behaves as fast nfet / slow pfet and 'fs' the reverse (checked with
# tests/corner_labels.tcl, run by make test); the names here follow the kit's sections.
set ::corners {
  tt {tt  27  1.80}
  ss {ss  125 1.62}
  ff {ff  -40 1.98}
  sf {sf  27  1.80}
  fs {fs  27  1.80}
  tt-ngspice {tt 27 1.80 ngspice}
}
