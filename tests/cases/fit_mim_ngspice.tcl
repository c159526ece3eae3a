# Fixture MIM fit, written by hand from the kit until fit.py's MIM fit exists (tests/dac_sizing.tcl).
# ngspice deck (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice):
#   C = camimc wc lc + cpmimc 2(wc+lc), wc = w + m3_dw (-0.025 um), camimc 2 fF/um^2, cpmimc 0.19 fF/um
#   relative sigma of ONE cap = 2.8 %/sqrt(wc lc), area only.
# Pair coefficient ac = 2.8 * sqrt(2) = 3.96 %.um, ap = 0. Per perimeter: 2(w-0.025)(l-0.025)
# + 0.38 (w+l-0.05) = 2 wl + 0.165 * 2(w+l) - 0.018 fF, so cperi = 0.165 fF/um.
set fit(deck) ngspice
set fit(mim,ac) 3.96
set fit(mim,ap) 0
set fit(mim,carea) 2.0
set fit(mim,cperi) 0.165
