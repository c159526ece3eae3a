v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Corner labels: which device is fast in the kit's sf and fs sections} 0 -380 0 0 0.4 0.4 {}
T {Saturation current of a W=1 L=0.15 nfet and pfet at |Vgs| = |Vds| = 1.8 V (gate tied to drain), netlisted per
corner (::tb(corner): tt, sf, fs) by tests/corner_labels.tcl. Against tt, sf must give the larger nfet and the
smaller pfet current (fast n, slow p), fs the reverse. The bias is 1.8 V at every corner, not the corner's
supply, so that only the models differ.} 0 -340 0 0 0.25 0.25 {}
T {Each device's format= keeps the line of the hand-written deck this bench replaced (W, L only): the symbols'
own format adds ad/as/pd/ps and nrd/nrs = 0.29/W, which would move the currents it reported.} 0 200 0 0 0.2 0.2 {}
C {vsource.sym} 0 0 0 0 {name=Vd value=1.8}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=Vs value=1.8}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=s}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Xn
W=1
L=0.15
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
N 280 0 260 0 {lab=d}
N 260 0 260 -30 {lab=d}
N 260 -30 320 -30 {lab=d}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=d}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=0}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Xp
W=1
L=0.15
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
N 480 0 460 0 {lab=0}
N 460 0 460 30 {lab=0}
N 460 30 520 30 {lab=0}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=0}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=s}
C {lab_pin.sym} 520 0 0 1 {name=l10 lab=s}
C {code_shown.sym} 0 80 0 0 {name=MODELS only_toplevel=true value="tcleval([tb::models])"}
C {code_shown.sym} 700 -200 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
op
let in = -i(vd)
let ip = -i(vs)
echo \\"FIG idn $&in\\"
echo \\"FIG idp $&ip\\"
.endc"}
