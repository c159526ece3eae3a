# Pelgrom and Croon plots of the mismatch study (gnuplot, from Debian's gnuplot-nox).
#   gnuplot -d -e "dir='build/mismatch'" blocks/mismatch/plots.gp  -> dir/pelgrom.png, dir/croon.png
#   gnuplot -d -e "dir='DATA'; out='OUT'" blocks/mismatch/plots.gp  -> OUT/pelgrom.png, OUT/croon.png
# Reads the plot_*.dat / plot_*_fit.gp files that fit.py writes in dir; writes the plots in out
# (default dir). blocks/mismatch/run.tcl runs it (-plotdata DIR: this step alone).
if (!exists("dir")) dir = "build/mismatch"
if (!exists("out")) out = dir
decks = "combined ngspice"
f(d, t) = sprintf("%s/plot_%s_%s.dat", dir, d, t)
do for [d in decks] {
  load sprintf("%s/plot_%s_nfet_fit.gp", dir, d)
  load sprintf("%s/plot_%s_pfet_fit.gp", dir, d)
  load sprintf("%s/plot_%s_mim_fit.gp", dir, d)
}
set terminal pngcairo size 1200,400 font ",9"
set output out."/pelgrom.png"
set multiplot layout 1,3 title "Pelgrom plots, pair sigma against 1/sqrt(WL): points ± 1 sigma statistical error; lines: plain fit, dashed: with constant term"
set key top left
set grid
set xlabel "1/sqrt(WL)  (1/um)"
set ylabel "sigma(dVt)  (mV)"
set logscale xy
set xrange [0.15:5]
set xtics (0.2, 0.5, 1, 2, 5)
# combined deck in blue, ngspice deck in red
set title "nfet\\_01v8"
plot f("combined","nfet") u 1:2:3 w yerr pt 7 lc rgb "#1f5fbf" t "combined", \
     A_combined_nfet*x lc rgb "#1f5fbf" t sprintf("A_{VT} %.2f", A_combined_nfet), \
     sqrt((Ac_combined_nfet*x)**2 + s0_combined_nfet**2) dt 2 lc rgb "#1f5fbf" notitle, \
     f("ngspice","nfet") u 1:2:3 w yerr pt 5 lc rgb "#c03020" t "ngspice", \
     A_ngspice_nfet*x lc rgb "#c03020" t sprintf("A_{VT} %.2f", A_ngspice_nfet), \
     sqrt((Ac_ngspice_nfet*x)**2 + s0_ngspice_nfet**2) dt 2 lc rgb "#c03020" notitle
set title "pfet\\_01v8"
plot f("combined","pfet") u 1:2:3 w yerr pt 7 lc rgb "#1f5fbf" t "combined", \
     A_combined_pfet*x lc rgb "#1f5fbf" t sprintf("A_{VT} %.2f", A_combined_pfet), \
     sqrt((Ac_combined_pfet*x)**2 + s0_combined_pfet**2) dt 2 lc rgb "#1f5fbf" notitle, \
     f("ngspice","pfet") u 1:2:3 w yerr pt 5 lc rgb "#c03020" t "ngspice", \
     A_ngspice_pfet*x lc rgb "#c03020" t sprintf("A_{VT} %.2f", A_ngspice_pfet), \
     sqrt((Ac_ngspice_pfet*x)**2 + s0_ngspice_pfet**2) dt 2 lc rgb "#c03020" notitle
set title "cap\\_mim\\_m3\\_1 (the 2x20 um shape: open marker)"
set xrange [0.02:0.7]
set xtics (0.03, 0.05, 0.1, 0.2, 0.5)
set ylabel "sigma(dC/C)  (%)"
plot f("combined","mim") u 1:2:3 w yerr pt 7 lc rgb "#1f5fbf" t "combined", \
     AC_combined*x lc rgb "#1f5fbf" t sprintf("A_C %.3f %%um", AC_combined), \
     f("ngspice","mim") u 1:2:3 w yerr pt 5 lc rgb "#c03020" t "ngspice", \
     AC_ngspice*x lc rgb "#c03020" t sprintf("A_C %.3f %%um", AC_ngspice), \
     f("combined","mim") every ::6::6 u 1:2 w p pt 6 ps 2 lc rgb "black" notitle, \
     f("ngspice","mim") every ::6::6 u 1:2 w p pt 6 ps 2 lc rgb "black" notitle
unset multiplot

set output out."/croon.png"
set multiplot layout 1,2 title "Croon: predicted / simulated sigma(dId/Id) - 1 over gm/Id; band: ± 2 sigma statistical error (the check, linear regime)"
unset logscale
set xtics auto
set xrange [0:32]
set yrange [-0.7:1.2]
set xlabel "gm/Id  (1/V)"
set ylabel "predicted / simulated - 1"
set key top right
do for [d in decks] {
  set title d." deck (linear: eq. 8, |VD| 50 mV, |VG| 0.9 V; saturation: eq. 7)"
  c = sprintf("%s/plot_%s_croon.dat", dir, d)
  st = value("st_".d)
  plot 2*st w l lc rgb "#999999" notitle, -2*st w l lc rgb "#999999" notitle, \
       c u 1:(($5==0 && $6==0) ? $3/$2-1 : 1/0) w p pt 7 lc rgb "#1f5fbf" t "nfet linear", \
       c u 1:(($5==1 && $6==0) ? $3/$2-1 : 1/0) w p pt 5 lc rgb "#c03020" t "pfet linear", \
       c u 1:(($5==0 && $6==1) ? $3/$2-1 : 1/0) w p pt 6 lc rgb "#1f5fbf" t "nfet saturation", \
       c u 1:(($5==1 && $6==1) ? $3/$2-1 : 1/0) w p pt 4 lc rgb "#c03020" t "pfet saturation", \
       0 lc rgb "black" notitle
}
unset multiplot
