# avesar

A 10-bit 1 MS/s differential SAR ADC on the open SKY130 kit (sky130A), built to sit beside a
noisy microcontroller: cap_mim_m3_1 capacitor DAC, nfet_01v8/pfet_01v8 at 1.8 V, a dynamic
comparator, SAR logic in Verilog (Yosys to sky130_fd_sc_hd, XSPICE d_cosim + Verilator).
Schematics in xschem, benches as ngspice control scripts, layout in Magic, all driven by Tcl;
numpy only for FFTs and fits.

## Set-up: two commands

    make          # the main job
    make test     # what CI runs; ends with "N passed, N failed"

`make` runs the mismatch study (Monte Carlo on matched pairs, Pelgrom and Croon fits), sizes the
comparator from the fits, takes the comparator through simulation at five corners, layout, DRC,
LVS, extraction and post-layout simulation, prints the spec table with the UNMET list and writes
`blocks/comparator/datasheet.md`. `make test` runs the same chain at CI counts (40 Monte Carlo
runs) and then plants faults that the spec, DRC and LVS checks must catch.

Both commands first run `flow/deps.sh`, which checks the tools and installs numpy from PyPI if it
is missing. The project relies on what the `chip` machine carries: the sky130A kit in `$PDK_ROOT`
(default /opt/pdk), ngspice 45, xschem 3.4, Magic 8.3, Netgen 1.5, KLayout 0.30, tclsh 8.6 (with
tcllib), Python 3 with numpy. No package named in the brief is missing here.

## Flow, per block

    make sim|layout|drc|lvs|pex|postsim|check BLOCK=comparator
    make sim BLOCK=comparator BENCH=offset SEED0=1 RUNS=40
    make fits FIT_RUNS=100 FIT_SEED0=1000      # mismatch Monte Carlo and fits
    make sizing                                # build/sizing/comparator.tcl from the fits
    make datasheet BLOCK=comparator
    make release                               # refuses while the UNMET list holds a row

Each target builds what it needs, prints its figures and exits non-zero on a miss. Every Monte
Carlo bench takes its first seed and run count from `SEED0`/`RUNS` (defaults 1 and 100; CI uses 40,
the brief's count for the offset row). A missing kit makes every kit step print `nokit: <name>` and
fail.

| where | what |
|---|---|
| `spec/avesar.spec` | the one spec table: every row of the brief plus the comparator's derived rows |
| `flow/` | shared scripts: netlist (xschem), sim (ngspice), layout, DRC, guard-ring check, LVS, PEX, spec check, datasheet |
| `blocks/mismatch/` | matched-pair Monte Carlo, `fit.py` (Pelgrom, constant-term form, Croon), `size.tcl` (sizing as code), `report.md` |
| `blocks/comparator/` | StrongARM schematic and symbol, layout script, benches, `benches.mk`, generated `datasheet.md` |
| `tests/` | `run.tcl` (the suite), `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` (planted faults) |
| `build/` | run folders, never committed |

## One source of truth for sizes

`blocks/mismatch/size.tcl` turns the fitted A_VT (and the offset target) into the comparator's
sizes and writes `build/sizing/comparator.tcl`. The xschem schematic reads those values through
`tcleval($::comp(...))` attributes, and the Magic layout script sources the same file. The
schematic draws each multi-finger device as one device per finger (`W` = finger width, `mult` =
fingers), as the layout is drawn and extracted: the kit's mismatch model takes its narrow-width
factor from the instance's `W`, so an `nf` device of the same total width would read less offset
in the schematic Monte Carlo than its layout does.

## Specification and the UNMET list

`flow/check.tcl` holds every figure in `build/results` against `spec/avesar.spec` per view
(schematic, post-layout) and corner and prints margin and pass/fail, Monte Carlo as mean, sigma
and worst. It ends with the UNMET list: every binding row not yet met or not yet measured. `make
release` refuses while the list holds a row; once a release tag exists, any UNMET row fails CI.
A limit may be revised once, by a factor of 2 (6 dB) at most, with a written reason; the checker
rejects other revisions and prints the brief's figure beside every limit.
