# StrongARM comparator layout, drawn flat from ::comp (build/sizing/comparator.tcl).
# Run by flow/layout.sh inside build/comparator/layout (env AVESAR_SIZING, AVESAR_OUT).
# Layers: met1 = device straps, met2 = horizontal net tracks, met3 = vertical trunks/pins.
# Devices are drawn here (not with the kit generator) so every terminal position is known.
crashbackups stop
source $env(AVESAR_SIZING)
set out $env(AVESAR_OUT)
cd $out
units internal
snap internal
file delete -force $out/comparator.mag   ;# always draw from scratch
load comparator -force
cellname filepath comparator $out

# --- geometry helpers (um in, 5 nm internal grid out) ---------------------------------
set T {0 0 1 1}
proc u {x} { return [format %.3fum [expr {round($x * 200.0)/200.0}]] }
proc R {layer x1 y1 x2 y2} {
  # local (device) coordinates -> global via the current transform T(ox oy sx sy)
  lassign $::T ox oy sx sy
  set a [expr {$ox + $sx*$x1}]; set b [expr {$ox + $sx*$x2}]
  set c [expr {$oy + $sy*$y1}]; set d [expr {$oy + $sy*$y2}]
  box [u [expr {min($a,$b)}]] [u [expr {min($c,$d)}]] [u [expr {max($a,$b)}]] [u [expr {max($c,$d)}]]
  paint $layer
}
proc G {layer x1 y1 x2 y2} { set t $::T; set ::T {0 0 1 1}; R $layer $x1 $y1 $x2 $y2; set ::T $t }
# via1 / via2 stacks centred on a global point; metal enclosures follow the kit rules
proc via1 {x y} {
  lappend ::vias($y) $x
  G metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  G metal2 [expr {$x-0.16}] [expr {$y-0.15}] [expr {$x+0.16}] [expr {$y+0.15}]
  G via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
  G metal2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
  G metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  G via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc track {y x1 x2} { G metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc trunk {x y1 y2} { G metal3 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}] }

# --- one multi-finger MOS --------------------------------------------------------------
# Local frame: diffusion [0,dw]x[0,wf], gate bar above it, gate contact left of it.
# Column i (0..nf) is source when even.  Targets are global y of the met2 track (via1) or
# of a ring (plain met1 overlap, flagged by a leading "r").
set P(cg) 0.06 ;# licon to gate
proc pitch {l} { return [expr {$l + 0.17 + 2*$::P(cg)}] }
proc dwidth {nf l} { return [expr {$nf*[pitch $l] + 0.29}] }
proc footprint {nf l} { return [expr {[dwidth $nf $l] + 1.15}] }
proc mos {type X oy flip mirror nf wf l stgt dtgt gtgt {name ""}} {
  set dw [dwidth $nf $l]; set fw [footprint $nf $l]
  set ox [expr {$mirror ? $X + $fw - 0.75 : $X + 0.75}]
  set sx [expr {$mirror ? -1 : 1}]; set sy [expr {$flip ? -1 : 1}]
  set ::T [list $ox $oy $sx $sy]
  if {$type eq "n"} {lassign {ndiff ndiffc nfet} diff dc gate} else {lassign {pdiff pdiffc pfet} diff dc gate}
  R $diff 0 0 $dw $wf
  set p [pitch $l]
  set bar0 [expr {$wf + 0.13}]; set bar1 [expr {$wf + 0.40}]
  set xs {}
  for {set i 0} {$i <= $nf} {incr i} {
    set cx [expr {0.145 + $i*$p}]
    R $dc    [expr {$cx-0.085}] 0.06 [expr {$cx+0.085}] [expr {$wf-0.06}]
    R locali [expr {$cx-0.085}] -0.02 [expr {$cx+0.085}] [expr {$wf+0.02}]
    R mcon   [expr {$cx-0.085}] 0.06 [expr {$cx+0.085}] [expr {$wf-0.06}]
    set tgt [expr {$i % 2 ? $dtgt : $stgt}]
    set ring [string match r* $tgt]; set ty [string trimleft $tgt r]
    set ly [expr {($ty - $oy)*$sy}]
    set lo [expr {min(0,$ly-0.16)}]; set hi [expr {max($wf,$ly+0.16)}]
    R metal1 [expr {$cx-0.13}] $lo [expr {$cx+0.13}] $hi
    if {!$ring} { via1 [expr {$ox + $sx*$cx}] $ty }
    if {$i < $nf} {
      set gx [expr {$cx + 0.085 + $::P(cg)}]
      R poly $gx -0.13 [expr {$gx+$l}] $bar1
      R $gate $gx 0 [expr {$gx+$l}] $wf
    }
  }
  # gate bar and its contact pad at local x=-0.35
  R poly -0.515 $bar0 [expr {0.145 + ($nf-1)*$p + 0.085 + $::P(cg) + $l}] $bar1
  set gy [expr {($bar0+$bar1)/2}]
  R polycont -0.435 [expr {$gy-0.085}] -0.265 [expr {$gy+0.085}]
  R locali -0.435 [expr {$gy-0.165}] -0.265 [expr {$gy+0.165}]
  R mcon   -0.435 [expr {$gy-0.085}] -0.265 [expr {$gy+0.085}]
  R metal1 -0.48 [expr {$gy-0.16}] -0.22 [expr {$gy+0.16}]
  if {$gtgt ne ""} {
    set ly [expr {($gtgt - $oy)*$sy}]
    R metal1 -0.48 [expr {min($gy,$ly)-0.16}] -0.22 [expr {max($gy,$ly)+0.16}]
    via1 [expr {$ox - $sx*0.35}] $gtgt
  }
  # record the device's global diffusion box and gate x spans (fault scripts use them)
  if {$name ne ""} {
    set g [list [expr {min($ox, $ox+$sx*$dw)}] [expr {min($oy, $oy+$sy*$wf)}] \
                [expr {max($ox, $ox+$sx*$dw)}] [expr {max($oy, $oy+$sy*$wf)}]]
    for {set i 0} {$i < $nf} {incr i} {
      set gx [expr {0.145 + $i*$p + 0.085 + $::P(cg)}]
      lappend g [expr {min($ox+$sx*$gx, $ox+$sx*($gx+$l))}] [expr {max($ox+$sx*$gx, $ox+$sx*($gx+$l))}]
    }
    set ::geom($name) $g
  }
  # global centre of the gate pad (the dummies strap it to the ring)
  return [list [expr {$ox - $sx*0.35}] [expr {$oy + $sy*$gy}]]
}
# height of a device from diffusion edge to top of the gate-contact li
proc mosh {wf} { return [expr {$wf + 0.43}] }

# --- sizes -----------------------------------------------------------------------------
array set C [array get ::comp]
if {![info exists C(nflp)]} { set C(nflp) 1 }   ;# older sizing files had no nflp
if {$C(nfin) % 2} { error "layout needs an even nfin (got $C(nfin))" }
set hin [expr {$C(nfin)/2}]
set wfin [expr {double($C(win))/$C(nfin)}]
set wft  [expr {double($C(wtail))/$C(nftail)}]
set wfln [expr {double($C(wln))/$C(nfln)}]
set wflp [expr {double($C(wlp))/$C(nflp)}]
# every device: name -> {type nf wf l}
array set D [list \
  MT  [list n $C(nftail) $wft 0.15] \
  M1  [list n $hin $wfin $C(lin)] M2 [list n $hin $wfin $C(lin)] \
  MD  [list n 1 $C(wdum) $C(lin)] \
  M3  [list n $C(nfln) $wfln $C(lln)] M11 [list n 1 $C(winvn) 0.15] \
  M5  [list p $C(nflp) $wflp $C(llp)] M7 [list p 1 $C(wrst) 0.15] \
  M9  [list p 1 $C(wrst) 0.15] M12 [list p 1 $C(winvp) 0.15] ]
proc fw {d} { lassign $::D($d) t nf wf l; return [footprint $nf $l] }
proc wf {d} { lassign $::D($d) t nf wf l; return $wf }
proc maxwf {args} { set m 0; foreach d $args { set m [expr {max($m,[wf $d])}] }; return $m }
# half-row widths (left halves, centre outward); the right halves mirror them
set half(P) [expr {[fw M1] + [fw M2] + [fw MD]}]
set half(L) [expr {[fw M3] + [fw M11]}]
set half(U) [expr {[fw M5] + [fw M7] + [fw M9] + [fw M12]}]
set half(T) [expr {[fw MT]/2.0}]
set hw 0; foreach r {P L U T} { set hw [expr {max($hw,$half($r))}] }
set hw [expr {max($hw, 4.6)}]      ;# room for the met3 trunk columns
set rw 0.41                        ;# ring width
set xin [expr {$hw + 0.5}]         ;# inner half-width of both rings
set xrc [expr {$xin + $rw/2}]      ;# ring centre line x
set tx [expr {$xin - 0.2}]         ;# met2 tracks span -tx..tx (avss tracks reach the ring)
set TP 0.55                        ;# track pitch
# trunk columns: clk at 0, pairs mirror
array set col {xn -1.0 xp 1.0 on -2.0 op 2.0 outp -3.0 outn 3.0 vinp -4.0 vinn 4.0 clk 0.0}

# --- vertical plan (y up), p-ring from y=0 ----------------------------------------------
set y [expr {$rw + 0.9}]
set yT $y;                          set y [expr {$y + [mosh [wf MT]] + 0.45}]
set t(clkT) $y; set t(tail) [expr {$y + $TP}]; set y [expr {$t(tail) + 0.6}]
set yP $y;                          set y [expr {$y + [mosh [maxwf M1 MD]] + 0.45}]
foreach n {vinp vinn xnP xpP xnL xpL avssL} { set t($n) $y; set y [expr {$y + $TP}] }
set y [expr {$y + 0.05}]
set yL $y;                          set y [expr {$y + [mosh [maxwf M3 M11]] + 0.45}]
foreach n {onL opL outpL outnL} { set t($n) $y; set y [expr {$y + $TP}] }
set pr_top [expr {$y + 0.25}]       ;# inner edge of the p-ring top side
set nr_bot [expr {$pr_top + $rw + 1.2}]
set y [expr {$nr_bot + $rw + 0.55}]
foreach n {outpU xnU onU clkU opU xpU outnU} { set t($n) $y; set y [expr {$y + $TP}] }
set yU [expr {$y - $TP + 0.6 + 0.43}]     ;# pfet diffusion edge on the gate-bar side
set nr_top [expr {$yU + [maxwf M5 M7 M9 M12] + 0.9}]

# --- guard rings ---------------------------------------------------------------------------
proc ring {tap ct x1 y1 x2 y2} {
  # closed tap ring whose outer edge is x1,y1,x2,y2; contacted li+mcon+met1 all round
  set w $::rw; set h [expr {$w/2}]
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                          $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
    G $tap $a $b $c $d; G metal1 $a $b $c $d
  }
  set cx1 [expr {$x1+$h}]; set cx2 [expr {$x2-$h}]; set cy1 [expr {$y1+$h}]; set cy2 [expr {$y2-$h}]
  foreach {a b c d} [list $cx1 $cy1 $cx2 $cy1  $cx1 $cy2 $cx2 $cy2  $cx1 $cy1 $cx1 $cy2  $cx2 $cy1 $cx2 $cy2] {
    G $ct     [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    G locali  [expr {$a-0.165}] [expr {$b-0.165}] [expr {$c+0.165}] [expr {$d+0.165}]
    G mcon    [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
  }
}
set xo [expr {$xin + $rw}]
ring psd psc -$xo 0 $xo [expr {$pr_top + $rw}]
ring nsd nsc -$xo $nr_bot $xo [expr {$nr_top + $rw}]
G nwell [expr {-$xo-0.2}] [expr {$nr_bot-0.2}] [expr {$xo+0.2}] [expr {$nr_top+$rw+0.2}]
set ringB [expr {$rw/2}]; set ringT [expr {$nr_top + $rw/2}]

# --- devices -------------------------------------------------------------------------------
# place a mirrored pair: left copy grows leftward from -x (pad outside), right copy mirrors it
proc pair {d x oy flip st dt gt stR dtR gtR} {
  lassign $::D($d) type nf wf l
  set f [footprint $nf $l]
  if {$flip} { set oy [expr {$oy + $wf}] }
  set a [mos $type [expr {-$x-$f}] $oy $flip 0 $nf $wf $l $st $dt $gt ${d}L]
  set b [mos $type $x $oy $flip 1 $nf $wf $l $stR $dtR $gtR ${d}R]
  return [list $a $b]
}
# tail: sources to the p-ring bottom, drains to tail, gate to clk
lassign $D(MT) ty nf wf l
mos n [expr {-[fw MT]/2.0}] $yT 0 0 $nf $wf $l r$ringB $t(tail) $t(clkT) MT
# input row, ABBA: M1a M2a | M2b M1b with a dummy at each end
set x 0
pair M2 $x $yP 0 $t(tail) $t(xpP) $t(vinn) $t(tail) $t(xpP) $t(vinn); set x [expr {$x + [fw M2]}]
pair M1 $x $yP 0 $t(tail) $t(xnP) $t(vinp) $t(tail) $t(xnP) $t(vinp); set x [expr {$x + [fw M1]}]
# dummies: every terminal to avss with met1 straight into the ring side
set ys r[expr {$yP-0.45}]
set dpads [pair MD $x $yP 0 $ys $ys "" $ys $ys ""]
lassign $D(MD) ty nf wf l
foreach s {-1 1} pad $dpads {
  lassign $pad gx gy
  set xd [expr {$s*($x + [fw MD] - 0.75 - 0.145 - [pitch $l]) - $s*0.13}]
  G metal1 [expr {min($xd,$s*$xrc)}] [expr {$yP-0.61}] [expr {max($xd,$s*$xrc)}] [expr {$yP-0.29}]
  G metal1 [expr {min($gx,$s*$xrc)}] [expr {$gy-0.16}] [expr {max($gx,$s*$xrc)}] [expr {$gy+0.16}]
}
# latch nfets M3/M4 (centre) and output-inverter nfets M11/M13 (outside)
pair M3 0 $yL 0 $t(xnL) $t(onL) $t(opL) $t(xpL) $t(opL) $t(onL)
pair M11 [fw M3] $yL 0 $t(avssL) $t(outpL) $t(onL) $t(avssL) $t(outnL) $t(opL)
# pfet row, gate bars facing down: M5 M7 M9 M12 from the centre out, mirrored
set x 0
pair M5 $x $yU 1 r$ringT $t(onU) $t(opU) r$ringT $t(opU) $t(onU); set x [expr {$x + [fw M5]}]
pair M7 $x $yU 1 r$ringT $t(onU) $t(clkU) r$ringT $t(opU) $t(clkU); set x [expr {$x + [fw M7]}]
pair M9 $x $yU 1 r$ringT $t(xnU) $t(clkU) r$ringT $t(xpU) $t(clkU); set x [expr {$x + [fw M9]}]
pair M12 $x $yU 1 r$ringT $t(outpU) $t(onU) r$ringT $t(outnU) $t(opU)

# the tail track is reached from both rows: a met1 bar over it avoids same-net notches
set vx $vias($t(tail))
G metal1 [expr {[tcl::mathfunc::min {*}$vx]-0.13}] [expr {$t(tail)-0.16}] [expr {[tcl::mathfunc::max {*}$vx]+0.13}] [expr {$t(tail)+0.16}]

# --- tracks, trunks, pins --------------------------------------------------------------------
foreach n [array names t] { track $t($n) -$tx $tx }
foreach s {-1 1} { via1 [expr {$s*$xrc}] $t(avssL) }
G metal2 -$xrc [expr {$t(avssL)-0.15}] $xrc [expr {$t(avssL)+0.15}]
proc link {net args} {
  set ys {}; foreach k $args { lappend ys $::t($k); via2 $::col($net) $::t($k) }
  trunk $::col($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
link xn xnP xnL xnU; link xp xpP xpL xpU
link on onL onU;     link op opL opU
link outp outpL outpU; link outn outnL outnU
link vinp vinp; link vinn vinn; link clk clkT clkU
set ybot -1.0; set ytop [expr {$nr_top + $rw + 1.0}]
foreach n {vinp vinn clk} { trunk $col($n) $ybot $t([expr {$n eq "clk" ? "clkT" : $n}]) }
foreach n {outp outn} { trunk $col($n) $t(${n}U) $ytop }
# ports in the schematic's order
proc pin {name idx layer x1 y1 x2 y2} {
  box [u $x1] [u $y1] [u $x2] [u $y2]
  label $name c $layer
  port make $idx
}
set i 0
foreach n {vinp vinn clk} { pin $n [incr i] metal3 [expr {$col($n)-0.2}] $ybot [expr {$col($n)+0.2}] [expr {$ybot+0.4}] }
foreach n {outp outn} { pin $n [incr i] metal3 [expr {$col($n)-0.2}] [expr {$ytop-0.4}] [expr {$col($n)+0.2}] $ytop }
pin avdd [incr i] metal1 -1.0 [expr {$nr_top}] 1.0 [expr {$nr_top+$rw}]
pin avss [incr i] metal1 -$xo [expr {$pr_top}] -[expr {$xo-$rw}] [expr {$pr_top+$rw}]

# internal nets get names for readable extracted netlists
foreach n {xn xp on op} { box [u [expr {$col($n)-0.2}]] [u [expr {$t(${n}L)-0.2}]] [u [expr {$col($n)+0.2}]] [u [expr {$t(${n}L)+0.2}]]; label $n c metal3 }
box [u -0.2] [u [expr {$t(tail)-0.15}]] [u 0.2] [u [expr {$t(tail)+0.15}]]; label tail c metal2
# device boxes as cell properties: "x1 y1 x2 y2 (diffusion) gx1 gx2 ... (gates)", um
foreach d [lsort [array names geom]] { property avesar_dev_$d [lmap v $geom($d) {format %.3f $v}] }

select top cell
units microns
puts "LAYOUT comparator size [box size] um"
writeall force comparator
gds write $out/comparator.gds
quit -noprompt
