* Comparator test bench core, included by every comparator bench.
* clk high = evaluate (12 ns, longer than the 10 ns decision limit); rises at 1 ns so the first
* reset phase starts from a settled operating point.
.param vdd=@VDD@ vcm=0.9 tclk=25n
Vdd avdd 0 {vdd}
Vss avss 0 0
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 12n {tclk})
Vp vinp cmn 0
Vn vinn cmn 0
Vcm cmn 0 {vcm}
X1 vinp vinn clk outp outn avdd avss comparator
* each output drives one sky130_fd_sc_hd flop input (~2 fF) plus a few um of wire
Cl1 outp 0 5f
Cl2 outn 0 5f
