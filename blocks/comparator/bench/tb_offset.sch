v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator input-referred offset, Monte Carlo} 0 -420 0 0 0.4 0.4 {}
T {Over the kit's mismatch models (section *_mm): run k draws with seed seed0+k. Each run's offset is found by
bisection of the differential input (11 steps over +/-60 mV: 59 uV resolution), one decision per step,
read 2 ns after the clk edge, beyond the 1 mV decision time at every corner and view (comp_tdec).} 0 -380 0 0 0.25 0.25 {}
T {The comparator bench: avdd from the corner's supply, clk high = evaluate (12 ns of a 25 ns period,
rising at 1 ns so the first reset starts from a settled operating point), vinp/vinn = vcm +/- vid/2
(the control script alters vp and vn), each output loaded by one sky130_fd_sc_hd flop input plus
a few um of wire (5 fF). Settings reach the bench through tcleval attributes (flow/tb.tcl).} 0 320 0 0 0.2 0.2 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 120 0 0 0 {name=Vss value=0}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=avss}
C {gnd.sym} 120 30 0 0 {name=l4 lab=GND}
C {vsource.sym} 240 0 0 0 {name=Vclk value="pulse(0 \{vdd\} 1n 50p 50p 12n \{tclk\})"}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=clk}
C {gnd.sym} 240 30 0 0 {name=l6 lab=GND}
C {vsource.sym} 360 -100 0 0 {name=Vp value=0}
C {lab_pin.sym} 360 -130 0 0 {name=l7 lab=vinp}
C {lab_pin.sym} 360 -70 0 0 {name=l8 lab=cmn}
C {vsource.sym} 480 -100 0 0 {name=Vn value=0}
C {lab_pin.sym} 480 -130 0 0 {name=l9 lab=vinn}
C {lab_pin.sym} 480 -70 0 0 {name=l10 lab=cmn}
C {vsource.sym} 420 60 0 0 {name=Vcm value=\{vcm\}}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=cmn}
C {gnd.sym} 420 90 0 0 {name=l12 lab=GND}
C {comparator/comparator.sym} 740 0 0 0 {name=x1
schematic="tcleval([tb::cell comparator])"
spice_sym_def="tcleval([tb::dut comparator \{vinp vinn clk outp outn avdd avss\}])"}
C {lab_pin.sym} 640 -40 0 0 {name=l13 lab=vinp}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=vinn}
C {lab_pin.sym} 640 40 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 840 -20 0 1 {name=l16 lab=outp}
C {lab_pin.sym} 840 20 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 740 -80 0 0 {name=l18 lab=avdd}
C {lab_pin.sym} 740 80 0 0 {name=l19 lab=avss}
C {capa.sym} 960 0 0 0 {name=Cl1 value=5f m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l20 lab=outp}
C {gnd.sym} 960 30 0 0 {name=l21 lab=GND}
C {capa.sym} 1060 0 0 0 {name=Cl2 value=5f m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l22 lab=outn}
C {gnd.sym} 1060 30 0 0 {name=l23 lab=GND}
C {code_shown.sym} 0 140 0 0 {name=MODELS only_toplevel=true value="tcleval([tb::models 1])"}
C {code_shown.sym} 0 220 0 0 {name=PARAMS only_toplevel=true value="tcleval(.param vdd=[tb::vdd] vcm=0.9 tclk=25n)"}
C {code_shown.sym} 600 140 0 0 {name=SETTINGS only_toplevel=true value="tcleval([tb::controls])"}
C {code_shown.sym} 1200 -400 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
let run = 0
while run < $runs
  let seed = $seed0 + run
  setseed $&seed
  reset
  set lo = -0.06
  set hi = 0.06
  let it = 0
  while it < 11
    let mid = ($lo + $hi)/2
    let hv = mid/2
    alter vp dc = $&hv
    let hv = -mid/2
    alter vn dc = $&hv
    set midv = \\"$&mid\\"
    tran 10p 3n
    let last = length(v(outp)) - 1
    let d = v(outp)[last] - v(outn)[last]
    if d > 0
      set hi = $midv
    else
      set lo = $midv
    end
    destroy all
    let it = it + 1
  end
  let os = ($lo + $hi)/2*1000
  echo \\"FIG offset $&os\\"
  let run = run + 1
end
.endc"}
