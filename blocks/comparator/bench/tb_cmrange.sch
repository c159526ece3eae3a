v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator input common-mode range and decision time} 0 -420 0 0 0.4 0.4 {}
T {Scan vcm with 1 mV differential (0.28 LSB of the 10-bit, 3.6 Vpp-diff range), both polarities. Decision time: from the
clk edge (50%) to the deciding output crossing avdd/2; no crossing, or the other output also high, reads 99 ns.
The two decisions at the nominal vcm (0.9 V, the first point) are the tdec figures. A vcm passes when the right output
rises within the spec limit comp_tdec of the clk edge and the other stays low. Reports the ends of the passing range
around 0.9 V and tdec per vcm (up to and including the first failing point on each side).} 0 -380 0 0 0.25 0.25 {}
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
C {code_shown.sym} 0 140 0 0 {name=MODELS only_toplevel=true value="tcleval([tb::models 0])"}
C {code_shown.sym} 0 220 0 0 {name=PARAMS only_toplevel=true value="tcleval(.param vdd=[tb::vdd] vcm=0.9 tclk=25n)"}
C {code_shown.sym} 600 140 0 0 {name=SETTINGS only_toplevel=true value="tcleval([tb::controls comp_tdec])"}
C {code_shown.sym} 1200 -400 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
* Walk down from 0.9 V (dir 0), then up from 1.0 V (dir 1); each walk stops at its first failing point.
set vlo = 0.9
set vhi = 0.9
foreach dir 0 1
  if $dir = 0
    set vcms = ( 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 )
  else
    set vcms = ( 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 )
  end
  set inside = 1
  foreach vcm $vcms
    if $inside > 0
      set worst = 0
      foreach vid 0.001 -0.001
        alter vcm dc = $vcm
        let hv = $vid/2
        alter vp dc = $&hv
        let hv = -$vid/2
        alter vn dc = $&hv
        tran 5p 13n
        let vh = v(avdd)[0]/2
        let tout = 0
        meas tran tclk when v(clk)=$&vh rise=1
        if $vid > 0
          meas tran tout when v(outp)=$&vh rise=1
          meas tran vwrong find v(outn) at=12.9n
        else
          meas tran tout when v(outn)=$&vh rise=1
          meas tran vwrong find v(outp) at=12.9n
        end
        let td = 99
        if tout > 0
          if vwrong < vh
            let td = (tout - tclk)*1e9
          end
        end
        if $vcm = 0.9
          echo \\"FIG tdec $&td\\"
        end
        if td > $worst
          set worst = \\"$&td\\"
        end
        destroy all
      end
      echo \\"FIG tdec_vcm$vcm $worst\\"
      if $worst > $lim_comp_tdec
        set inside = 0
      else
        if $dir = 0
          set vlo = $vcm
        else
          set vhi = $vcm
        end
      end
    end
  end
end
echo \\"FIG vcm_min $vlo\\"
echo \\"FIG vcm_max $vhi\\"
.endc"}
