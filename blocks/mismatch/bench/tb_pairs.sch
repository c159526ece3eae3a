v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched-pair Monte Carlo: nfet_01v8, pfet_01v8, cap_mim_m3_1} 0 -520 0 0 0.4 0.4 {}
T {The mismatch study's bench (blocks/mismatch/run.tcl, tests/mismatch_indep.tcl). Every pair of every geometry
sits in this one bench, so one `setseed s; reset` is one joint draw of the kit's mismatch (section tt_mm); the kit
draws it in netlist order, which is the order of the instances in this file: pairs::devices (nfets, pfets, then
MIM caps; a before b). Add or move a device only together with the lists of blocks/mismatch/pairs.tcl, which give
every W and L here: pairs::run checks the netlist's devices and the wrdata columns against them.} 0 -480 0 0 0.25 0.25 {}
T {MOS: gates on vg (nfet) and vgp = vdd - vg (pfet, by egp), so one sweep of vg gives |Vgs| of both types;
drains at |Vds| = vdn (nfet) or vdd - vdp (pfet), each through its ammeter (pfet's oriented so the drain current
reads positive). MIM: top plates on vac (1 V AC, or a 1 V step at 1 ns), each bottom plate to ground through its
ammeter. The model deck is the corner's (tt: combined, tt-ngspice: ngspice); the seeds of this job, the analysis
(main: linear and saturation sweeps and AC capacitance; indep: a 1 mV sweep and a charge transient), biases and
sweeps come from pairs.tcl through SETTINGS (pairs::controls).} 0 -340 0 0 0.2 0.2 {}
C {vsource.sym} 0 0 0 0 {name=vdd value="tcleval($pairs::vdd)"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 120 0 0 0 {name=vg value=0.9}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=0}
C {vcvs.sym} 260 0 0 0 {name=egp value=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=vgp}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=0}
C {lab_pin.sym} 220 -20 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l8 lab=vg}
C {vsource.sym} 380 0 0 0 {name=vdn value="tcleval($pairs::vlin)"}
C {lab_pin.sym} 380 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 380 30 0 0 {name=l10 lab=0}
C {vsource.sym} 500 0 0 0 {name=vdp value="tcleval([expr \{$pairs::vdd - $pairs::vlin\}])"}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=dp}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=0}
C {vsource.sym} 620 0 0 0 {name=vac value="dc 0 ac 1 pwl(0 0 1n 0 2n 1)"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=cac}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=0}
C {ammeter.sym} 20 250 0 0 {name=vmn0a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=xn0a
W="tcleval([lindex $pairs::geoms 0 0])"
L="tcleval([lindex $pairs::geoms 0 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 20 280 20 290 {lab=dn0a}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=dn0a}
C {lab_pin.sym} -20 320 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 20 350 0 0 {name=l18 lab=0}
N 20 320 40 320 {lab=0}
C {lab_pin.sym} 40 320 0 1 {name=l19 lab=0}
C {ammeter.sym} 120 250 0 0 {name=vmn0b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=xn0b
W="tcleval([lindex $pairs::geoms 0 0])"
L="tcleval([lindex $pairs::geoms 0 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 120 280 120 290 {lab=dn0b}
C {lab_pin.sym} 120 220 0 0 {name=l20 lab=dn}
C {lab_pin.sym} 120 290 0 1 {name=l21 lab=dn0b}
C {lab_pin.sym} 80 320 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 120 350 0 0 {name=l23 lab=0}
N 120 320 140 320 {lab=0}
C {lab_pin.sym} 140 320 0 1 {name=l24 lab=0}
C {ammeter.sym} 220 250 0 0 {name=vmn1a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=xn1a
W="tcleval([lindex $pairs::geoms 1 0])"
L="tcleval([lindex $pairs::geoms 1 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 220 280 220 290 {lab=dn1a}
C {lab_pin.sym} 220 220 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 220 290 0 1 {name=l26 lab=dn1a}
C {lab_pin.sym} 180 320 0 0 {name=l27 lab=vg}
C {lab_pin.sym} 220 350 0 0 {name=l28 lab=0}
N 220 320 240 320 {lab=0}
C {lab_pin.sym} 240 320 0 1 {name=l29 lab=0}
C {ammeter.sym} 320 250 0 0 {name=vmn1b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=xn1b
W="tcleval([lindex $pairs::geoms 1 0])"
L="tcleval([lindex $pairs::geoms 1 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 320 280 320 290 {lab=dn1b}
C {lab_pin.sym} 320 220 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=dn1b}
C {lab_pin.sym} 280 320 0 0 {name=l32 lab=vg}
C {lab_pin.sym} 320 350 0 0 {name=l33 lab=0}
N 320 320 340 320 {lab=0}
C {lab_pin.sym} 340 320 0 1 {name=l34 lab=0}
C {ammeter.sym} 420 250 0 0 {name=vmn2a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=xn2a
W="tcleval([lindex $pairs::geoms 2 0])"
L="tcleval([lindex $pairs::geoms 2 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 420 280 420 290 {lab=dn2a}
C {lab_pin.sym} 420 220 0 0 {name=l35 lab=dn}
C {lab_pin.sym} 420 290 0 1 {name=l36 lab=dn2a}
C {lab_pin.sym} 380 320 0 0 {name=l37 lab=vg}
C {lab_pin.sym} 420 350 0 0 {name=l38 lab=0}
N 420 320 440 320 {lab=0}
C {lab_pin.sym} 440 320 0 1 {name=l39 lab=0}
C {ammeter.sym} 520 250 0 0 {name=vmn2b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=xn2b
W="tcleval([lindex $pairs::geoms 2 0])"
L="tcleval([lindex $pairs::geoms 2 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 520 280 520 290 {lab=dn2b}
C {lab_pin.sym} 520 220 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 520 290 0 1 {name=l41 lab=dn2b}
C {lab_pin.sym} 480 320 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 520 350 0 0 {name=l43 lab=0}
N 520 320 540 320 {lab=0}
C {lab_pin.sym} 540 320 0 1 {name=l44 lab=0}
C {ammeter.sym} 620 250 0 0 {name=vmn3a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=xn3a
W="tcleval([lindex $pairs::geoms 3 0])"
L="tcleval([lindex $pairs::geoms 3 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 620 280 620 290 {lab=dn3a}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 620 290 0 1 {name=l46 lab=dn3a}
C {lab_pin.sym} 580 320 0 0 {name=l47 lab=vg}
C {lab_pin.sym} 620 350 0 0 {name=l48 lab=0}
N 620 320 640 320 {lab=0}
C {lab_pin.sym} 640 320 0 1 {name=l49 lab=0}
C {ammeter.sym} 720 250 0 0 {name=vmn3b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=xn3b
W="tcleval([lindex $pairs::geoms 3 0])"
L="tcleval([lindex $pairs::geoms 3 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 720 280 720 290 {lab=dn3b}
C {lab_pin.sym} 720 220 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 720 290 0 1 {name=l51 lab=dn3b}
C {lab_pin.sym} 680 320 0 0 {name=l52 lab=vg}
C {lab_pin.sym} 720 350 0 0 {name=l53 lab=0}
N 720 320 740 320 {lab=0}
C {lab_pin.sym} 740 320 0 1 {name=l54 lab=0}
C {ammeter.sym} 820 250 0 0 {name=vmn4a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=xn4a
W="tcleval([lindex $pairs::geoms 4 0])"
L="tcleval([lindex $pairs::geoms 4 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 820 280 820 290 {lab=dn4a}
C {lab_pin.sym} 820 220 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 820 290 0 1 {name=l56 lab=dn4a}
C {lab_pin.sym} 780 320 0 0 {name=l57 lab=vg}
C {lab_pin.sym} 820 350 0 0 {name=l58 lab=0}
N 820 320 840 320 {lab=0}
C {lab_pin.sym} 840 320 0 1 {name=l59 lab=0}
C {ammeter.sym} 920 250 0 0 {name=vmn4b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=xn4b
W="tcleval([lindex $pairs::geoms 4 0])"
L="tcleval([lindex $pairs::geoms 4 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 920 280 920 290 {lab=dn4b}
C {lab_pin.sym} 920 220 0 0 {name=l60 lab=dn}
C {lab_pin.sym} 920 290 0 1 {name=l61 lab=dn4b}
C {lab_pin.sym} 880 320 0 0 {name=l62 lab=vg}
C {lab_pin.sym} 920 350 0 0 {name=l63 lab=0}
N 920 320 940 320 {lab=0}
C {lab_pin.sym} 940 320 0 1 {name=l64 lab=0}
C {ammeter.sym} 1020 250 0 0 {name=vmn5a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=xn5a
W="tcleval([lindex $pairs::geoms 5 0])"
L="tcleval([lindex $pairs::geoms 5 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1020 280 1020 290 {lab=dn5a}
C {lab_pin.sym} 1020 220 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 1020 290 0 1 {name=l66 lab=dn5a}
C {lab_pin.sym} 980 320 0 0 {name=l67 lab=vg}
C {lab_pin.sym} 1020 350 0 0 {name=l68 lab=0}
N 1020 320 1040 320 {lab=0}
C {lab_pin.sym} 1040 320 0 1 {name=l69 lab=0}
C {ammeter.sym} 1120 250 0 0 {name=vmn5b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=xn5b
W="tcleval([lindex $pairs::geoms 5 0])"
L="tcleval([lindex $pairs::geoms 5 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1120 280 1120 290 {lab=dn5b}
C {lab_pin.sym} 1120 220 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 1120 290 0 1 {name=l71 lab=dn5b}
C {lab_pin.sym} 1080 320 0 0 {name=l72 lab=vg}
C {lab_pin.sym} 1120 350 0 0 {name=l73 lab=0}
N 1120 320 1140 320 {lab=0}
C {lab_pin.sym} 1140 320 0 1 {name=l74 lab=0}
C {ammeter.sym} 1220 250 0 0 {name=vmn6a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=xn6a
W="tcleval([lindex $pairs::geoms 6 0])"
L="tcleval([lindex $pairs::geoms 6 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1220 280 1220 290 {lab=dn6a}
C {lab_pin.sym} 1220 220 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 1220 290 0 1 {name=l76 lab=dn6a}
C {lab_pin.sym} 1180 320 0 0 {name=l77 lab=vg}
C {lab_pin.sym} 1220 350 0 0 {name=l78 lab=0}
N 1220 320 1240 320 {lab=0}
C {lab_pin.sym} 1240 320 0 1 {name=l79 lab=0}
C {ammeter.sym} 1320 250 0 0 {name=vmn6b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=xn6b
W="tcleval([lindex $pairs::geoms 6 0])"
L="tcleval([lindex $pairs::geoms 6 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1320 280 1320 290 {lab=dn6b}
C {lab_pin.sym} 1320 220 0 0 {name=l80 lab=dn}
C {lab_pin.sym} 1320 290 0 1 {name=l81 lab=dn6b}
C {lab_pin.sym} 1280 320 0 0 {name=l82 lab=vg}
C {lab_pin.sym} 1320 350 0 0 {name=l83 lab=0}
N 1320 320 1340 320 {lab=0}
C {lab_pin.sym} 1340 320 0 1 {name=l84 lab=0}
C {ammeter.sym} 1420 250 0 0 {name=vmn7a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=xn7a
W="tcleval([lindex $pairs::geoms 7 0])"
L="tcleval([lindex $pairs::geoms 7 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1420 280 1420 290 {lab=dn7a}
C {lab_pin.sym} 1420 220 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 1420 290 0 1 {name=l86 lab=dn7a}
C {lab_pin.sym} 1380 320 0 0 {name=l87 lab=vg}
C {lab_pin.sym} 1420 350 0 0 {name=l88 lab=0}
N 1420 320 1440 320 {lab=0}
C {lab_pin.sym} 1440 320 0 1 {name=l89 lab=0}
C {ammeter.sym} 1520 250 0 0 {name=vmn7b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=xn7b
W="tcleval([lindex $pairs::geoms 7 0])"
L="tcleval([lindex $pairs::geoms 7 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1520 280 1520 290 {lab=dn7b}
C {lab_pin.sym} 1520 220 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1520 290 0 1 {name=l91 lab=dn7b}
C {lab_pin.sym} 1480 320 0 0 {name=l92 lab=vg}
C {lab_pin.sym} 1520 350 0 0 {name=l93 lab=0}
N 1520 320 1540 320 {lab=0}
C {lab_pin.sym} 1540 320 0 1 {name=l94 lab=0}
C {ammeter.sym} 1620 250 0 0 {name=vmn8a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=xn8a
W="tcleval([lindex $pairs::geoms 8 0])"
L="tcleval([lindex $pairs::geoms 8 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1620 280 1620 290 {lab=dn8a}
C {lab_pin.sym} 1620 220 0 0 {name=l95 lab=dn}
C {lab_pin.sym} 1620 290 0 1 {name=l96 lab=dn8a}
C {lab_pin.sym} 1580 320 0 0 {name=l97 lab=vg}
C {lab_pin.sym} 1620 350 0 0 {name=l98 lab=0}
N 1620 320 1640 320 {lab=0}
C {lab_pin.sym} 1640 320 0 1 {name=l99 lab=0}
C {ammeter.sym} 1720 250 0 0 {name=vmn8b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=xn8b
W="tcleval([lindex $pairs::geoms 8 0])"
L="tcleval([lindex $pairs::geoms 8 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1720 280 1720 290 {lab=dn8b}
C {lab_pin.sym} 1720 220 0 0 {name=l100 lab=dn}
C {lab_pin.sym} 1720 290 0 1 {name=l101 lab=dn8b}
C {lab_pin.sym} 1680 320 0 0 {name=l102 lab=vg}
C {lab_pin.sym} 1720 350 0 0 {name=l103 lab=0}
N 1720 320 1740 320 {lab=0}
C {lab_pin.sym} 1740 320 0 1 {name=l104 lab=0}
C {ammeter.sym} 1820 250 0 0 {name=vmn9a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=xn9a
W="tcleval([lindex $pairs::geoms 9 0])"
L="tcleval([lindex $pairs::geoms 9 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1820 280 1820 290 {lab=dn9a}
C {lab_pin.sym} 1820 220 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 1820 290 0 1 {name=l106 lab=dn9a}
C {lab_pin.sym} 1780 320 0 0 {name=l107 lab=vg}
C {lab_pin.sym} 1820 350 0 0 {name=l108 lab=0}
N 1820 320 1840 320 {lab=0}
C {lab_pin.sym} 1840 320 0 1 {name=l109 lab=0}
C {ammeter.sym} 1920 250 0 0 {name=vmn9b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=xn9b
W="tcleval([lindex $pairs::geoms 9 0])"
L="tcleval([lindex $pairs::geoms 9 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1920 280 1920 290 {lab=dn9b}
C {lab_pin.sym} 1920 220 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1920 290 0 1 {name=l111 lab=dn9b}
C {lab_pin.sym} 1880 320 0 0 {name=l112 lab=vg}
C {lab_pin.sym} 1920 350 0 0 {name=l113 lab=0}
N 1920 320 1940 320 {lab=0}
C {lab_pin.sym} 1940 320 0 1 {name=l114 lab=0}
C {ammeter.sym} 2020 250 0 0 {name=vmn10a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=xn10a
W="tcleval([lindex $pairs::geoms 10 0])"
L="tcleval([lindex $pairs::geoms 10 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2020 280 2020 290 {lab=dn10a}
C {lab_pin.sym} 2020 220 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 2020 290 0 1 {name=l116 lab=dn10a}
C {lab_pin.sym} 1980 320 0 0 {name=l117 lab=vg}
C {lab_pin.sym} 2020 350 0 0 {name=l118 lab=0}
N 2020 320 2040 320 {lab=0}
C {lab_pin.sym} 2040 320 0 1 {name=l119 lab=0}
C {ammeter.sym} 2120 250 0 0 {name=vmn10b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=xn10b
W="tcleval([lindex $pairs::geoms 10 0])"
L="tcleval([lindex $pairs::geoms 10 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2120 280 2120 290 {lab=dn10b}
C {lab_pin.sym} 2120 220 0 0 {name=l120 lab=dn}
C {lab_pin.sym} 2120 290 0 1 {name=l121 lab=dn10b}
C {lab_pin.sym} 2080 320 0 0 {name=l122 lab=vg}
C {lab_pin.sym} 2120 350 0 0 {name=l123 lab=0}
N 2120 320 2140 320 {lab=0}
C {lab_pin.sym} 2140 320 0 1 {name=l124 lab=0}
C {ammeter.sym} 2220 250 0 0 {name=vmn11a savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=xn11a
W="tcleval([lindex $pairs::geoms 11 0])"
L="tcleval([lindex $pairs::geoms 11 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2220 280 2220 290 {lab=dn11a}
C {lab_pin.sym} 2220 220 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 2220 290 0 1 {name=l126 lab=dn11a}
C {lab_pin.sym} 2180 320 0 0 {name=l127 lab=vg}
C {lab_pin.sym} 2220 350 0 0 {name=l128 lab=0}
N 2220 320 2240 320 {lab=0}
C {lab_pin.sym} 2240 320 0 1 {name=l129 lab=0}
C {ammeter.sym} 2320 250 0 0 {name=vmn11b savecurrent=false}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=xn11b
W="tcleval([lindex $pairs::geoms 11 0])"
L="tcleval([lindex $pairs::geoms 11 1])"
nf=1 mult=1 model=nfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2320 280 2320 290 {lab=dn11b}
C {lab_pin.sym} 2320 220 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 2320 290 0 1 {name=l131 lab=dn11b}
C {lab_pin.sym} 2280 320 0 0 {name=l132 lab=vg}
C {lab_pin.sym} 2320 350 0 0 {name=l133 lab=0}
N 2320 320 2340 320 {lab=0}
C {lab_pin.sym} 2340 320 0 1 {name=l134 lab=0}
C {ammeter.sym} 20 690 0 0 {name=vmp0a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=xp0a
W="tcleval([lindex $pairs::geoms 0 0])"
L="tcleval([lindex $pairs::geoms 0 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 20 650 20 660 {lab=dp0a}
C {lab_pin.sym} 20 720 0 0 {name=l135 lab=dp}
C {lab_pin.sym} 20 650 0 1 {name=l136 lab=dp0a}
C {lab_pin.sym} -20 620 0 0 {name=l137 lab=vgp}
C {lab_pin.sym} 20 590 0 0 {name=l138 lab=vdd}
N 20 620 40 620 {lab=vdd}
C {lab_pin.sym} 40 620 0 1 {name=l139 lab=vdd}
C {ammeter.sym} 120 690 0 0 {name=vmp0b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=xp0b
W="tcleval([lindex $pairs::geoms 0 0])"
L="tcleval([lindex $pairs::geoms 0 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 120 650 120 660 {lab=dp0b}
C {lab_pin.sym} 120 720 0 0 {name=l140 lab=dp}
C {lab_pin.sym} 120 650 0 1 {name=l141 lab=dp0b}
C {lab_pin.sym} 80 620 0 0 {name=l142 lab=vgp}
C {lab_pin.sym} 120 590 0 0 {name=l143 lab=vdd}
N 120 620 140 620 {lab=vdd}
C {lab_pin.sym} 140 620 0 1 {name=l144 lab=vdd}
C {ammeter.sym} 220 690 0 0 {name=vmp1a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=xp1a
W="tcleval([lindex $pairs::geoms 1 0])"
L="tcleval([lindex $pairs::geoms 1 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 220 650 220 660 {lab=dp1a}
C {lab_pin.sym} 220 720 0 0 {name=l145 lab=dp}
C {lab_pin.sym} 220 650 0 1 {name=l146 lab=dp1a}
C {lab_pin.sym} 180 620 0 0 {name=l147 lab=vgp}
C {lab_pin.sym} 220 590 0 0 {name=l148 lab=vdd}
N 220 620 240 620 {lab=vdd}
C {lab_pin.sym} 240 620 0 1 {name=l149 lab=vdd}
C {ammeter.sym} 320 690 0 0 {name=vmp1b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=xp1b
W="tcleval([lindex $pairs::geoms 1 0])"
L="tcleval([lindex $pairs::geoms 1 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 320 650 320 660 {lab=dp1b}
C {lab_pin.sym} 320 720 0 0 {name=l150 lab=dp}
C {lab_pin.sym} 320 650 0 1 {name=l151 lab=dp1b}
C {lab_pin.sym} 280 620 0 0 {name=l152 lab=vgp}
C {lab_pin.sym} 320 590 0 0 {name=l153 lab=vdd}
N 320 620 340 620 {lab=vdd}
C {lab_pin.sym} 340 620 0 1 {name=l154 lab=vdd}
C {ammeter.sym} 420 690 0 0 {name=vmp2a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 400 620 0 0 {name=xp2a
W="tcleval([lindex $pairs::geoms 2 0])"
L="tcleval([lindex $pairs::geoms 2 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 420 650 420 660 {lab=dp2a}
C {lab_pin.sym} 420 720 0 0 {name=l155 lab=dp}
C {lab_pin.sym} 420 650 0 1 {name=l156 lab=dp2a}
C {lab_pin.sym} 380 620 0 0 {name=l157 lab=vgp}
C {lab_pin.sym} 420 590 0 0 {name=l158 lab=vdd}
N 420 620 440 620 {lab=vdd}
C {lab_pin.sym} 440 620 0 1 {name=l159 lab=vdd}
C {ammeter.sym} 520 690 0 0 {name=vmp2b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=xp2b
W="tcleval([lindex $pairs::geoms 2 0])"
L="tcleval([lindex $pairs::geoms 2 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 520 650 520 660 {lab=dp2b}
C {lab_pin.sym} 520 720 0 0 {name=l160 lab=dp}
C {lab_pin.sym} 520 650 0 1 {name=l161 lab=dp2b}
C {lab_pin.sym} 480 620 0 0 {name=l162 lab=vgp}
C {lab_pin.sym} 520 590 0 0 {name=l163 lab=vdd}
N 520 620 540 620 {lab=vdd}
C {lab_pin.sym} 540 620 0 1 {name=l164 lab=vdd}
C {ammeter.sym} 620 690 0 0 {name=vmp3a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 0 0 {name=xp3a
W="tcleval([lindex $pairs::geoms 3 0])"
L="tcleval([lindex $pairs::geoms 3 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 620 650 620 660 {lab=dp3a}
C {lab_pin.sym} 620 720 0 0 {name=l165 lab=dp}
C {lab_pin.sym} 620 650 0 1 {name=l166 lab=dp3a}
C {lab_pin.sym} 580 620 0 0 {name=l167 lab=vgp}
C {lab_pin.sym} 620 590 0 0 {name=l168 lab=vdd}
N 620 620 640 620 {lab=vdd}
C {lab_pin.sym} 640 620 0 1 {name=l169 lab=vdd}
C {ammeter.sym} 720 690 0 0 {name=vmp3b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 700 620 0 0 {name=xp3b
W="tcleval([lindex $pairs::geoms 3 0])"
L="tcleval([lindex $pairs::geoms 3 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 720 650 720 660 {lab=dp3b}
C {lab_pin.sym} 720 720 0 0 {name=l170 lab=dp}
C {lab_pin.sym} 720 650 0 1 {name=l171 lab=dp3b}
C {lab_pin.sym} 680 620 0 0 {name=l172 lab=vgp}
C {lab_pin.sym} 720 590 0 0 {name=l173 lab=vdd}
N 720 620 740 620 {lab=vdd}
C {lab_pin.sym} 740 620 0 1 {name=l174 lab=vdd}
C {ammeter.sym} 820 690 0 0 {name=vmp4a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 800 620 0 0 {name=xp4a
W="tcleval([lindex $pairs::geoms 4 0])"
L="tcleval([lindex $pairs::geoms 4 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 820 650 820 660 {lab=dp4a}
C {lab_pin.sym} 820 720 0 0 {name=l175 lab=dp}
C {lab_pin.sym} 820 650 0 1 {name=l176 lab=dp4a}
C {lab_pin.sym} 780 620 0 0 {name=l177 lab=vgp}
C {lab_pin.sym} 820 590 0 0 {name=l178 lab=vdd}
N 820 620 840 620 {lab=vdd}
C {lab_pin.sym} 840 620 0 1 {name=l179 lab=vdd}
C {ammeter.sym} 920 690 0 0 {name=vmp4b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=xp4b
W="tcleval([lindex $pairs::geoms 4 0])"
L="tcleval([lindex $pairs::geoms 4 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 920 650 920 660 {lab=dp4b}
C {lab_pin.sym} 920 720 0 0 {name=l180 lab=dp}
C {lab_pin.sym} 920 650 0 1 {name=l181 lab=dp4b}
C {lab_pin.sym} 880 620 0 0 {name=l182 lab=vgp}
C {lab_pin.sym} 920 590 0 0 {name=l183 lab=vdd}
N 920 620 940 620 {lab=vdd}
C {lab_pin.sym} 940 620 0 1 {name=l184 lab=vdd}
C {ammeter.sym} 1020 690 0 0 {name=vmp5a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1000 620 0 0 {name=xp5a
W="tcleval([lindex $pairs::geoms 5 0])"
L="tcleval([lindex $pairs::geoms 5 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1020 650 1020 660 {lab=dp5a}
C {lab_pin.sym} 1020 720 0 0 {name=l185 lab=dp}
C {lab_pin.sym} 1020 650 0 1 {name=l186 lab=dp5a}
C {lab_pin.sym} 980 620 0 0 {name=l187 lab=vgp}
C {lab_pin.sym} 1020 590 0 0 {name=l188 lab=vdd}
N 1020 620 1040 620 {lab=vdd}
C {lab_pin.sym} 1040 620 0 1 {name=l189 lab=vdd}
C {ammeter.sym} 1120 690 0 0 {name=vmp5b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1100 620 0 0 {name=xp5b
W="tcleval([lindex $pairs::geoms 5 0])"
L="tcleval([lindex $pairs::geoms 5 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1120 650 1120 660 {lab=dp5b}
C {lab_pin.sym} 1120 720 0 0 {name=l190 lab=dp}
C {lab_pin.sym} 1120 650 0 1 {name=l191 lab=dp5b}
C {lab_pin.sym} 1080 620 0 0 {name=l192 lab=vgp}
C {lab_pin.sym} 1120 590 0 0 {name=l193 lab=vdd}
N 1120 620 1140 620 {lab=vdd}
C {lab_pin.sym} 1140 620 0 1 {name=l194 lab=vdd}
C {ammeter.sym} 1220 690 0 0 {name=vmp6a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1200 620 0 0 {name=xp6a
W="tcleval([lindex $pairs::geoms 6 0])"
L="tcleval([lindex $pairs::geoms 6 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1220 650 1220 660 {lab=dp6a}
C {lab_pin.sym} 1220 720 0 0 {name=l195 lab=dp}
C {lab_pin.sym} 1220 650 0 1 {name=l196 lab=dp6a}
C {lab_pin.sym} 1180 620 0 0 {name=l197 lab=vgp}
C {lab_pin.sym} 1220 590 0 0 {name=l198 lab=vdd}
N 1220 620 1240 620 {lab=vdd}
C {lab_pin.sym} 1240 620 0 1 {name=l199 lab=vdd}
C {ammeter.sym} 1320 690 0 0 {name=vmp6b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1300 620 0 0 {name=xp6b
W="tcleval([lindex $pairs::geoms 6 0])"
L="tcleval([lindex $pairs::geoms 6 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1320 650 1320 660 {lab=dp6b}
C {lab_pin.sym} 1320 720 0 0 {name=l200 lab=dp}
C {lab_pin.sym} 1320 650 0 1 {name=l201 lab=dp6b}
C {lab_pin.sym} 1280 620 0 0 {name=l202 lab=vgp}
C {lab_pin.sym} 1320 590 0 0 {name=l203 lab=vdd}
N 1320 620 1340 620 {lab=vdd}
C {lab_pin.sym} 1340 620 0 1 {name=l204 lab=vdd}
C {ammeter.sym} 1420 690 0 0 {name=vmp7a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1400 620 0 0 {name=xp7a
W="tcleval([lindex $pairs::geoms 7 0])"
L="tcleval([lindex $pairs::geoms 7 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1420 650 1420 660 {lab=dp7a}
C {lab_pin.sym} 1420 720 0 0 {name=l205 lab=dp}
C {lab_pin.sym} 1420 650 0 1 {name=l206 lab=dp7a}
C {lab_pin.sym} 1380 620 0 0 {name=l207 lab=vgp}
C {lab_pin.sym} 1420 590 0 0 {name=l208 lab=vdd}
N 1420 620 1440 620 {lab=vdd}
C {lab_pin.sym} 1440 620 0 1 {name=l209 lab=vdd}
C {ammeter.sym} 1520 690 0 0 {name=vmp7b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1500 620 0 0 {name=xp7b
W="tcleval([lindex $pairs::geoms 7 0])"
L="tcleval([lindex $pairs::geoms 7 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1520 650 1520 660 {lab=dp7b}
C {lab_pin.sym} 1520 720 0 0 {name=l210 lab=dp}
C {lab_pin.sym} 1520 650 0 1 {name=l211 lab=dp7b}
C {lab_pin.sym} 1480 620 0 0 {name=l212 lab=vgp}
C {lab_pin.sym} 1520 590 0 0 {name=l213 lab=vdd}
N 1520 620 1540 620 {lab=vdd}
C {lab_pin.sym} 1540 620 0 1 {name=l214 lab=vdd}
C {ammeter.sym} 1620 690 0 0 {name=vmp8a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1600 620 0 0 {name=xp8a
W="tcleval([lindex $pairs::geoms 8 0])"
L="tcleval([lindex $pairs::geoms 8 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1620 650 1620 660 {lab=dp8a}
C {lab_pin.sym} 1620 720 0 0 {name=l215 lab=dp}
C {lab_pin.sym} 1620 650 0 1 {name=l216 lab=dp8a}
C {lab_pin.sym} 1580 620 0 0 {name=l217 lab=vgp}
C {lab_pin.sym} 1620 590 0 0 {name=l218 lab=vdd}
N 1620 620 1640 620 {lab=vdd}
C {lab_pin.sym} 1640 620 0 1 {name=l219 lab=vdd}
C {ammeter.sym} 1720 690 0 0 {name=vmp8b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=xp8b
W="tcleval([lindex $pairs::geoms 8 0])"
L="tcleval([lindex $pairs::geoms 8 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1720 650 1720 660 {lab=dp8b}
C {lab_pin.sym} 1720 720 0 0 {name=l220 lab=dp}
C {lab_pin.sym} 1720 650 0 1 {name=l221 lab=dp8b}
C {lab_pin.sym} 1680 620 0 0 {name=l222 lab=vgp}
C {lab_pin.sym} 1720 590 0 0 {name=l223 lab=vdd}
N 1720 620 1740 620 {lab=vdd}
C {lab_pin.sym} 1740 620 0 1 {name=l224 lab=vdd}
C {ammeter.sym} 1820 690 0 0 {name=vmp9a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1800 620 0 0 {name=xp9a
W="tcleval([lindex $pairs::geoms 9 0])"
L="tcleval([lindex $pairs::geoms 9 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1820 650 1820 660 {lab=dp9a}
C {lab_pin.sym} 1820 720 0 0 {name=l225 lab=dp}
C {lab_pin.sym} 1820 650 0 1 {name=l226 lab=dp9a}
C {lab_pin.sym} 1780 620 0 0 {name=l227 lab=vgp}
C {lab_pin.sym} 1820 590 0 0 {name=l228 lab=vdd}
N 1820 620 1840 620 {lab=vdd}
C {lab_pin.sym} 1840 620 0 1 {name=l229 lab=vdd}
C {ammeter.sym} 1920 690 0 0 {name=vmp9b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 1900 620 0 0 {name=xp9b
W="tcleval([lindex $pairs::geoms 9 0])"
L="tcleval([lindex $pairs::geoms 9 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 1920 650 1920 660 {lab=dp9b}
C {lab_pin.sym} 1920 720 0 0 {name=l230 lab=dp}
C {lab_pin.sym} 1920 650 0 1 {name=l231 lab=dp9b}
C {lab_pin.sym} 1880 620 0 0 {name=l232 lab=vgp}
C {lab_pin.sym} 1920 590 0 0 {name=l233 lab=vdd}
N 1920 620 1940 620 {lab=vdd}
C {lab_pin.sym} 1940 620 0 1 {name=l234 lab=vdd}
C {ammeter.sym} 2020 690 0 0 {name=vmp10a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 2000 620 0 0 {name=xp10a
W="tcleval([lindex $pairs::geoms 10 0])"
L="tcleval([lindex $pairs::geoms 10 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2020 650 2020 660 {lab=dp10a}
C {lab_pin.sym} 2020 720 0 0 {name=l235 lab=dp}
C {lab_pin.sym} 2020 650 0 1 {name=l236 lab=dp10a}
C {lab_pin.sym} 1980 620 0 0 {name=l237 lab=vgp}
C {lab_pin.sym} 2020 590 0 0 {name=l238 lab=vdd}
N 2020 620 2040 620 {lab=vdd}
C {lab_pin.sym} 2040 620 0 1 {name=l239 lab=vdd}
C {ammeter.sym} 2120 690 0 0 {name=vmp10b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=xp10b
W="tcleval([lindex $pairs::geoms 10 0])"
L="tcleval([lindex $pairs::geoms 10 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2120 650 2120 660 {lab=dp10b}
C {lab_pin.sym} 2120 720 0 0 {name=l240 lab=dp}
C {lab_pin.sym} 2120 650 0 1 {name=l241 lab=dp10b}
C {lab_pin.sym} 2080 620 0 0 {name=l242 lab=vgp}
C {lab_pin.sym} 2120 590 0 0 {name=l243 lab=vdd}
N 2120 620 2140 620 {lab=vdd}
C {lab_pin.sym} 2140 620 0 1 {name=l244 lab=vdd}
C {ammeter.sym} 2220 690 0 0 {name=vmp11a savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 2200 620 0 0 {name=xp11a
W="tcleval([lindex $pairs::geoms 11 0])"
L="tcleval([lindex $pairs::geoms 11 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2220 650 2220 660 {lab=dp11a}
C {lab_pin.sym} 2220 720 0 0 {name=l245 lab=dp}
C {lab_pin.sym} 2220 650 0 1 {name=l246 lab=dp11a}
C {lab_pin.sym} 2180 620 0 0 {name=l247 lab=vgp}
C {lab_pin.sym} 2220 590 0 0 {name=l248 lab=vdd}
N 2220 620 2240 620 {lab=vdd}
C {lab_pin.sym} 2240 620 0 1 {name=l249 lab=vdd}
C {ammeter.sym} 2320 690 0 0 {name=vmp11b savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} 2300 620 0 0 {name=xp11b
W="tcleval([lindex $pairs::geoms 11 0])"
L="tcleval([lindex $pairs::geoms 11 1])"
nf=1 mult=1 model=pfet_01v8
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L nf=@nf"}
N 2320 650 2320 660 {lab=dp11b}
C {lab_pin.sym} 2320 720 0 0 {name=l250 lab=dp}
C {lab_pin.sym} 2320 650 0 1 {name=l251 lab=dp11b}
C {lab_pin.sym} 2280 620 0 0 {name=l252 lab=vgp}
C {lab_pin.sym} 2320 590 0 0 {name=l253 lab=vdd}
N 2320 620 2340 620 {lab=vdd}
C {lab_pin.sym} 2340 620 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 900 0 0 {name=xc0a
W="tcleval([lindex $pairs::caps 0 0])"
L="tcleval([lindex $pairs::caps 0 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 20 970 0 0 {name=vmc0a savecurrent=false}
N 20 930 20 940 {lab=bc0a}
C {lab_pin.sym} 20 870 0 0 {name=l255 lab=cac}
C {lab_pin.sym} 20 930 0 1 {name=l256 lab=bc0a}
C {lab_pin.sym} 20 1000 0 0 {name=l257 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 900 0 0 {name=xc0b
W="tcleval([lindex $pairs::caps 0 0])"
L="tcleval([lindex $pairs::caps 0 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 120 970 0 0 {name=vmc0b savecurrent=false}
N 120 930 120 940 {lab=bc0b}
C {lab_pin.sym} 120 870 0 0 {name=l258 lab=cac}
C {lab_pin.sym} 120 930 0 1 {name=l259 lab=bc0b}
C {lab_pin.sym} 120 1000 0 0 {name=l260 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 900 0 0 {name=xc1a
W="tcleval([lindex $pairs::caps 1 0])"
L="tcleval([lindex $pairs::caps 1 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 220 970 0 0 {name=vmc1a savecurrent=false}
N 220 930 220 940 {lab=bc1a}
C {lab_pin.sym} 220 870 0 0 {name=l261 lab=cac}
C {lab_pin.sym} 220 930 0 1 {name=l262 lab=bc1a}
C {lab_pin.sym} 220 1000 0 0 {name=l263 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 900 0 0 {name=xc1b
W="tcleval([lindex $pairs::caps 1 0])"
L="tcleval([lindex $pairs::caps 1 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 320 970 0 0 {name=vmc1b savecurrent=false}
N 320 930 320 940 {lab=bc1b}
C {lab_pin.sym} 320 870 0 0 {name=l264 lab=cac}
C {lab_pin.sym} 320 930 0 1 {name=l265 lab=bc1b}
C {lab_pin.sym} 320 1000 0 0 {name=l266 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 900 0 0 {name=xc2a
W="tcleval([lindex $pairs::caps 2 0])"
L="tcleval([lindex $pairs::caps 2 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 420 970 0 0 {name=vmc2a savecurrent=false}
N 420 930 420 940 {lab=bc2a}
C {lab_pin.sym} 420 870 0 0 {name=l267 lab=cac}
C {lab_pin.sym} 420 930 0 1 {name=l268 lab=bc2a}
C {lab_pin.sym} 420 1000 0 0 {name=l269 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 900 0 0 {name=xc2b
W="tcleval([lindex $pairs::caps 2 0])"
L="tcleval([lindex $pairs::caps 2 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 520 970 0 0 {name=vmc2b savecurrent=false}
N 520 930 520 940 {lab=bc2b}
C {lab_pin.sym} 520 870 0 0 {name=l270 lab=cac}
C {lab_pin.sym} 520 930 0 1 {name=l271 lab=bc2b}
C {lab_pin.sym} 520 1000 0 0 {name=l272 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 900 0 0 {name=xc3a
W="tcleval([lindex $pairs::caps 3 0])"
L="tcleval([lindex $pairs::caps 3 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 620 970 0 0 {name=vmc3a savecurrent=false}
N 620 930 620 940 {lab=bc3a}
C {lab_pin.sym} 620 870 0 0 {name=l273 lab=cac}
C {lab_pin.sym} 620 930 0 1 {name=l274 lab=bc3a}
C {lab_pin.sym} 620 1000 0 0 {name=l275 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 900 0 0 {name=xc3b
W="tcleval([lindex $pairs::caps 3 0])"
L="tcleval([lindex $pairs::caps 3 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 720 970 0 0 {name=vmc3b savecurrent=false}
N 720 930 720 940 {lab=bc3b}
C {lab_pin.sym} 720 870 0 0 {name=l276 lab=cac}
C {lab_pin.sym} 720 930 0 1 {name=l277 lab=bc3b}
C {lab_pin.sym} 720 1000 0 0 {name=l278 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 900 0 0 {name=xc4a
W="tcleval([lindex $pairs::caps 4 0])"
L="tcleval([lindex $pairs::caps 4 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 820 970 0 0 {name=vmc4a savecurrent=false}
N 820 930 820 940 {lab=bc4a}
C {lab_pin.sym} 820 870 0 0 {name=l279 lab=cac}
C {lab_pin.sym} 820 930 0 1 {name=l280 lab=bc4a}
C {lab_pin.sym} 820 1000 0 0 {name=l281 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 900 0 0 {name=xc4b
W="tcleval([lindex $pairs::caps 4 0])"
L="tcleval([lindex $pairs::caps 4 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 920 970 0 0 {name=vmc4b savecurrent=false}
N 920 930 920 940 {lab=bc4b}
C {lab_pin.sym} 920 870 0 0 {name=l282 lab=cac}
C {lab_pin.sym} 920 930 0 1 {name=l283 lab=bc4b}
C {lab_pin.sym} 920 1000 0 0 {name=l284 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 900 0 0 {name=xc5a
W="tcleval([lindex $pairs::caps 5 0])"
L="tcleval([lindex $pairs::caps 5 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 1020 970 0 0 {name=vmc5a savecurrent=false}
N 1020 930 1020 940 {lab=bc5a}
C {lab_pin.sym} 1020 870 0 0 {name=l285 lab=cac}
C {lab_pin.sym} 1020 930 0 1 {name=l286 lab=bc5a}
C {lab_pin.sym} 1020 1000 0 0 {name=l287 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 900 0 0 {name=xc5b
W="tcleval([lindex $pairs::caps 5 0])"
L="tcleval([lindex $pairs::caps 5 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 1120 970 0 0 {name=vmc5b savecurrent=false}
N 1120 930 1120 940 {lab=bc5b}
C {lab_pin.sym} 1120 870 0 0 {name=l288 lab=cac}
C {lab_pin.sym} 1120 930 0 1 {name=l289 lab=bc5b}
C {lab_pin.sym} 1120 1000 0 0 {name=l290 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 900 0 0 {name=xc6a
W="tcleval([lindex $pairs::caps 6 0])"
L="tcleval([lindex $pairs::caps 6 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 1220 970 0 0 {name=vmc6a savecurrent=false}
N 1220 930 1220 940 {lab=bc6a}
C {lab_pin.sym} 1220 870 0 0 {name=l291 lab=cac}
C {lab_pin.sym} 1220 930 0 1 {name=l292 lab=bc6a}
C {lab_pin.sym} 1220 1000 0 0 {name=l293 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 900 0 0 {name=xc6b
W="tcleval([lindex $pairs::caps 6 0])"
L="tcleval([lindex $pairs::caps 6 1])"
MF=1 model=cap_mim_m3_1
format="@name @pinlist sky130_fd_pr__@model w=@W l=@L"}
C {ammeter.sym} 1320 970 0 0 {name=vmc6b savecurrent=false}
N 1320 930 1320 940 {lab=bc6b}
C {lab_pin.sym} 1320 870 0 0 {name=l294 lab=cac}
C {lab_pin.sym} 1320 930 0 1 {name=l295 lab=bc6b}
C {lab_pin.sym} 1320 1000 0 0 {name=l296 lab=0}
T {The sky130_fd_pr symbols' own format adds ad/as/pd/ps/nrd/nrs (and MF for the MIM) that this study
never had: nrd/nrs of 0.29/W instead of the model's 0.14/w would move the currents. Each device's format= keeps
the study's line (w, l, nf=1), so the same seeds give the same figures as before the bench was drawn.} 0 1060 0 0 0.2 0.2 {}
T {CONTROL, for each seed of this job: setseed and reset draw the mismatch anew, then alter sets the drain biases (after
reset, which restores the deck's source values). main: the linear sweep at |Vds| = vlin, the saturation sweep at vsat,
and C = Im(I)/(2 pi f V) with V = 1 at f = fac. indep: the 1 mV sweep at vlin, then the charge each bottom plate takes
from the 1 V step (integ of its current), settled long before 20 ns. One wrdata column per ammeter, in device order.} 2500 -640 0 0 0.2 0.2 {}
C {code_shown.sym} 0 1140 0 0 {name=MODELS only_toplevel=true value="tcleval([tb::models 1])"}
C {code_shown.sym} 0 1220 0 0 {name=SETTINGS only_toplevel=true value="tcleval([pairs::controls])"}
C {code_shown.sym} 2500 -520 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach seed $seeds
  setseed $seed
  reset
  alter vdn dc=$vlin
  alter vdp dc=$vdp_lin
  if $indep
    dc vg $ccsweep
    wrdata cc_\{$seed\}.txt i(vmn0a) i(vmn0b) i(vmn1a) i(vmn1b) i(vmn2a) i(vmn2b) i(vmn3a) i(vmn3b) i(vmn4a) i(vmn4b) i(vmn5a) i(vmn5b) i(vmn6a) i(vmn6b) i(vmn7a) i(vmn7b) i(vmn8a) i(vmn8b) i(vmn9a) i(vmn9b) i(vmn10a) i(vmn10b) i(vmn11a) i(vmn11b) i(vmp0a) i(vmp0b) i(vmp1a) i(vmp1b) i(vmp2a) i(vmp2b) i(vmp3a) i(vmp3b) i(vmp4a) i(vmp4b) i(vmp5a) i(vmp5b) i(vmp6a) i(vmp6b) i(vmp7a) i(vmp7b) i(vmp8a) i(vmp8b) i(vmp9a) i(vmp9b) i(vmp10a) i(vmp10b) i(vmp11a) i(vmp11b)
    tran 20p 20n
    wrdata q_\{$seed\}.txt integ(i(vmc0a)) integ(i(vmc0b)) integ(i(vmc1a)) integ(i(vmc1b)) integ(i(vmc2a)) integ(i(vmc2b)) integ(i(vmc3a)) integ(i(vmc3b)) integ(i(vmc4a)) integ(i(vmc4b)) integ(i(vmc5a)) integ(i(vmc5b)) integ(i(vmc6a)) integ(i(vmc6b))
  else
    dc vg $linsweep
    wrdata lin_\{$seed\}.txt i(vmn0a) i(vmn0b) i(vmn1a) i(vmn1b) i(vmn2a) i(vmn2b) i(vmn3a) i(vmn3b) i(vmn4a) i(vmn4b) i(vmn5a) i(vmn5b) i(vmn6a) i(vmn6b) i(vmn7a) i(vmn7b) i(vmn8a) i(vmn8b) i(vmn9a) i(vmn9b) i(vmn10a) i(vmn10b) i(vmn11a) i(vmn11b) i(vmp0a) i(vmp0b) i(vmp1a) i(vmp1b) i(vmp2a) i(vmp2b) i(vmp3a) i(vmp3b) i(vmp4a) i(vmp4b) i(vmp5a) i(vmp5b) i(vmp6a) i(vmp6b) i(vmp7a) i(vmp7b) i(vmp8a) i(vmp8b) i(vmp9a) i(vmp9b) i(vmp10a) i(vmp10b) i(vmp11a) i(vmp11b)
    alter vdn dc=$vsat
    alter vdp dc=$vdp_sat
    dc vg $satsweep
    wrdata sat_\{$seed\}.txt i(vmn0a) i(vmn0b) i(vmn1a) i(vmn1b) i(vmn2a) i(vmn2b) i(vmn3a) i(vmn3b) i(vmn4a) i(vmn4b) i(vmn5a) i(vmn5b) i(vmn6a) i(vmn6b) i(vmn7a) i(vmn7b) i(vmn8a) i(vmn8b) i(vmn9a) i(vmn9b) i(vmn10a) i(vmn10b) i(vmn11a) i(vmn11b) i(vmp0a) i(vmp0b) i(vmp1a) i(vmp1b) i(vmp2a) i(vmp2b) i(vmp3a) i(vmp3b) i(vmp4a) i(vmp4b) i(vmp5a) i(vmp5b) i(vmp6a) i(vmp6b) i(vmp7a) i(vmp7b) i(vmp8a) i(vmp8b) i(vmp9a) i(vmp9b) i(vmp10a) i(vmp10b) i(vmp11a) i(vmp11b)
    ac lin 1 $fac $fac
    wrdata cap_\{$seed\}.txt imag(i(vmc0a))/(2*pi*$fac) imag(i(vmc0b))/(2*pi*$fac) imag(i(vmc1a))/(2*pi*$fac) imag(i(vmc1b))/(2*pi*$fac) imag(i(vmc2a))/(2*pi*$fac) imag(i(vmc2b))/(2*pi*$fac) imag(i(vmc3a))/(2*pi*$fac) imag(i(vmc3b))/(2*pi*$fac) imag(i(vmc4a))/(2*pi*$fac) imag(i(vmc4b))/(2*pi*$fac) imag(i(vmc5a))/(2*pi*$fac) imag(i(vmc5b))/(2*pi*$fac) imag(i(vmc6a))/(2*pi*$fac) imag(i(vmc6b))/(2*pi*$fac)
  end
  destroy all
end
quit 0
.endc"}
