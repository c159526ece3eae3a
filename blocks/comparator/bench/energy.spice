* Energy per decision: supply and clock-driver energy over one full clock cycle
* (evaluate + reset, 25 ns), 1 mV differential input, both polarities; the worse one is reported.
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
  tran 5p 26n
  let p = -(v(avdd)*i(vdd) + v(clk)*i(vclk))
  meas tran e integ p from=0.8n to=25.8n
  let epj = e*1e12
  echo "FIG energy $&epj"
  destroy all
end
.endc
.end
