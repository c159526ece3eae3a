# Fixture MIM fit, written by hand from the kit until fit.py's MIM fit exists (tests/dac_sizing.tcl).
# Combined deck (libs.tech/combined/continuous/models_capacitors.spice, models_global.spice):
#   C = sw_cap_mim_ca (w+dw)(l+dw), ca = 2 fF/um^2, dw = 0.15 um (parameters_cap_nom.spice)
#   relative sigma of ONE cap = sw_mm_cmim/sqrt(wc lc) = 0.47 %/sqrt(um^2), area only.
# Pair coefficient ac = 0.47 * sqrt(2) = 0.665 %.um, ap = 0. Per perimeter: 2(w+0.15)(l+0.15)
# = 2 wl + 0.15 * 2(w+l) + 0.045 fF, so cperi = 0.15 fF/um (the kit's Magic default says 0.19,
# which is the ngspice deck's cpmimc before its -0.025 um edge bias).
set fit(deck) combined
set fit(mim,ac) 0.665
set fit(mim,ap) 0
set fit(mim,carea) 2.0
set fit(mim,cperi) 0.15
