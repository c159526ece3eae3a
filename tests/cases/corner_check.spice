* Which device is fast in the kit's 'sf' and 'fs' sections? Saturation current of a
* W=1 L=0.15 nfet and pfet at |Vgs| = |Vds| = 1.8 V. The test compares against tt:
* sf must give the larger nfet and the smaller pfet current (fast n, slow p), fs the reverse.
.lib @LIB@ @SECTION@
Vd d 0 1.8
Vs s 0 1.8
Xn d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xp 0 0 s s sky130_fd_pr__pfet_01v8 W=1 L=0.15
.control
set num_threads=1
op
let in = -i(vd)
let ip = -i(vs)
echo "FIG idn $&in"
echo "FIG idp $&ip"
.endc
.end
