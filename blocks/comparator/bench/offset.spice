* Input-referred offset, Monte Carlo over the kit's mismatch models.
* Run k draws with seed @SEED0@+k. Each run's offset is found by bisection of the
* differential input (11 steps over +/-60 mV: 59 uV resolution), one decision per step.
* The decision is read 2 ns after the clk edge, beyond the 1 mV decision time at every corner
* and view (comp_tdec in the datasheet).
.lib @LIB@ @SECTION@
.include @DUT@
.include @BENCHDIR@/tb_common.spice
.temp @TEMP@
.control
set num_threads=1
let run = 0
while run < @RUNS@
  let seed = @SEED0@ + run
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
    set midv = "$&mid"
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
  echo "FIG offset $&os"
  let run = run + 1
end
.endc
.end
