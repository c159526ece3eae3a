* Smoke test of a netlist (flow/pex.sh runs it on each extraction): one decision each way at
* +/-10 mV, read 3.5 ns after the clk edge; the outputs must split by 2/3 of the supply.
.lib @LIB@ @SECTION@
.include @DUT@
.include @BENCHDIR@/tb_common.spice
.temp @TEMP@
.control
set num_threads=1
set ok = 1
foreach vid 0.01 -0.01
  let hv = $vid/2
  alter vp dc = $&hv
  let hv = -$vid/2
  alter vn dc = $&hv
  tran 10p 4.5n
  let last = length(v(outp)) - 1
  let d = v(outp)[last] - v(outn)[last]
  let lim = 2/3*v(avdd)[0]
  echo "FIG split$vid $&d"
  if $vid > 0
    if d < lim
      set ok = 0
    end
  else
    if d > -lim
      set ok = 0
    end
  end
  destroy all
end
echo "FIG smoke $ok"
.endc
.end
