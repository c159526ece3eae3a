* Decision time at 1 mV overdrive (0.28 LSB of the 10-bit, 3.6 Vpp-diff range):
* from the clk edge (50%) to the deciding output crossing vdd/2. Both polarities.
.lib @LIB@ @SECTION@
.include @DUT@
.include @BENCHDIR@/tb_common.spice
.temp @TEMP@
.control
set num_threads=1
foreach vid 0.001 -0.001
  let hv = $vid/2
  alter vp dc = $&hv
  let hv = -$vid/2
  alter vn dc = $&hv
  tran 2p 13n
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
  * no crossing, or the other output also high: report 99 ns (fails)
  let td = 99
  if tout > 0
    if vwrong < vh
      let td = (tout - tclk)*1e9
    end
  end
  echo "FIG tdec $&td"
  destroy all
end
.endc
.end
