* Input common-mode range and decision time: scan vcm, 1 mV differential (0.28 LSB of the
* 10-bit, 3.6 Vpp-diff range), both polarities. Decision time: from the clk edge (50%) to the
* deciding output crossing vdd/2; no crossing, or the other output also high, reads 99 ns.
* The two decisions at the nominal vcm (0.9 V, the first point) are the tdec figures.
* A vcm passes when the right output rises within @LIMIT(comp_tdec)@ ns of the clk edge and the
* other stays low. Reports the ends of the passing range around 0.9 V and tdec per vcm
* (up to and including the first failing point on each side).
.lib @LIB@ @SECTION@
.include @DUT@
.include @BENCHDIR@/tb_common.spice
.temp @TEMP@
.control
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
          echo "FIG tdec $&td"
        end
        if td > $worst
          set worst = "$&td"
        end
        destroy all
      end
      echo "FIG tdec_vcm$vcm $worst"
      if $worst > @LIMIT(comp_tdec)@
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
echo "FIG vcm_min $vlo"
echo "FIG vcm_max $vhi"
.endc
.end
