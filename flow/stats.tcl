# Sample statistics of a Monte Carlo figure and the confidence bound of its sigma: one place for the
# checker (flow/check.tcl) and the datasheet (flow/datasheet.tcl).
#
# A sigma row is judged on the sample sigma s of its n fixed-seed runs. How far the true sigma may lie
# above s: for normal draws (n-1) s^2 / sigma^2 follows chi-square with n-1 degrees of freedom, so the
# one-sided 95 % upper confidence bound of sigma is
#     sigma_95 = s * sqrt((n-1) / chi2_{0.05; n-1})
# with chi2_{0.05; k} the value a chi-square variable of k degrees of freedom stays below with
# probability 0.05 (k = 39: 25.695, factor 1.232; k = 99: 77.046, factor 1.134). The bound is printed
# beside the sigma; the row's verdict stays the sigma against the specification's limit.
# The quantile inverts the regularized lower incomplete gamma function P(k/2, x/2) by bisection; P is
# its power series below a+1 and the continued fraction of Q = 1 - P above (Lentz's method).
# tests/mc_bound.tcl holds it against a direct calculation (the chi-square density integrated by
# Simpson's rule) and the checker's and datasheet's printed bounds against the figures.
namespace eval stats {}

# {n mean sd worst}: sd with n-1 (0 for one run), worst the value of largest |x| with its sign
proc stats::sample {vals} {
  set n [llength $vals]; set s 0.0; foreach v $vals { set s [expr {$s+$v}] }
  set m [expr {$s/$n}]; set q 0.0; foreach v $vals { set q [expr {$q+($v-$m)**2}] }
  set sd [expr {$n>1 ? sqrt($q/($n-1)) : 0.0}]
  set w 0.0; foreach v $vals { if {abs($v)>abs($w)} { set w $v } }
  list $n $m $sd $w
}

# ln Gamma(a), a > 0: Lanczos (g = 7, 9 terms), relative error below 1e-14
proc stats::lngamma {a} {
  set c {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
         -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6
         1.5056327351493116e-7}
  if {$a < 0.5} {
    # reflection: Gamma(a) Gamma(1-a) = pi / sin(pi a)
    return [expr {log(acos(-1)/abs(sin(acos(-1)*$a))) - [lngamma [expr {1.0-$a}]]}]
  }
  set a [expr {$a - 1.0}]
  set x [lindex $c 0]
  for {set i 1} {$i < 9} {incr i} { set x [expr {$x + [lindex $c $i]/($a + $i)}] }
  set t [expr {$a + 7.5}]
  expr {0.5*log(2*acos(-1)) + ($a+0.5)*log($t) - $t + log($x)}
}

# P(a, x): the regularized lower incomplete gamma function
proc stats::gammp {a x} {
  if {$x <= 0} { return 0.0 }
  set lf [expr {-$x + $a*log($x) - [lngamma $a]}]
  if {$x < $a + 1} {
    set ap $a; set del [expr {1.0/$a}]; set sum $del
    for {set i 0} {$i < 10000} {incr i} {
      set ap [expr {$ap + 1}]; set del [expr {$del*$x/$ap}]; set sum [expr {$sum + $del}]
      if {abs($del) < abs($sum)*1e-16} break
    }
    return [expr {$sum*exp($lf)}]
  }
  set tiny 1e-300
  set b [expr {$x + 1 - $a}]; set c [expr {1.0/$tiny}]; set d [expr {1.0/$b}]; set h $d
  for {set i 1} {$i < 10000} {incr i} {
    set an [expr {-$i*($i - $a)}]; set b [expr {$b + 2}]
    set d [expr {$an*$d + $b}]; if {abs($d) < $tiny} { set d $tiny }
    set c [expr {$b + $an/$c}]; if {abs($c) < $tiny} { set c $tiny }
    set d [expr {1.0/$d}]; set del [expr {$d*$c}]; set h [expr {$h*$del}]
    if {abs($del - 1) < 1e-16} break
  }
  expr {1.0 - exp($lf)*$h}
}

# the p-quantile of chi-square with k degrees of freedom (0 < p < 1, k > 0)
proc stats::chi2_quantile {p k} {
  if {!($p > 0 && $p < 1) || !($k > 0)} { error "chi2_quantile: want 0 < p < 1 and k > 0 (got $p, $k)" }
  set lo 0.0; set hi [expr {double($k)}]
  while {[gammp [expr {$k/2.0}] [expr {$hi/2.0}]] < $p} { set hi [expr {2*$hi}] }
  for {set i 0} {$i < 200 && $hi - $lo > 1e-13*$hi} {incr i} {
    set mid [expr {($lo + $hi)/2}]
    if {[gammp [expr {$k/2.0}] [expr {$mid/2.0}]] < $p} { set lo $mid } else { set hi $mid }
  }
  expr {($lo + $hi)/2}
}

# the one-sided upper confidence bound (confidence conf, default 0.95) of sigma, from the sample sigma
# sd of n runs; "" for fewer than two runs
proc stats::sigma_upper {sd n {conf 0.95}} {
  if {$n < 2} { return "" }
  expr {$sd*sqrt(($n - 1)/[chi2_quantile [expr {1.0 - $conf}] [expr {$n - 1}]])}
}

# a row's verdict on its values: {worst margin}, margin >= 0 when met (max: the largest; min: the smallest;
# absmax: the largest |x| with its sign; sigma: the sample sigma)
proc stats::judge {stat limit vals} {
  switch $stat {
    max    { set x [tcl::mathfunc::max {*}$vals]; return [list $x [expr {$limit-$x}]] }
    min    { set x [tcl::mathfunc::min {*}$vals]; return [list $x [expr {$x-$limit}]] }
    absmax { set x 0; foreach v $vals { if {abs($v)>abs($x)} {set x $v} }; return [list $x [expr {$limit-abs($x)}]] }
    sigma  { lassign [sample $vals] n m sd w; return [list $sd [expr {$limit-$sd}]] }
  }
}
