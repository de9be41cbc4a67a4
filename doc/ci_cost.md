# CI cost

CI runs `bash .ci/run`, which installs its packages and runs `make test`: the Python environment, the control logic's synthesis and the OpenROAD flow, the column's drawing, the project's tests, and then `signoff run` on the column's configuration beside the macro's. The macro's configuration takes six jobs at once (`signoff run -j 6`). `.ci/run` prints the wall time and the core-minutes (user and system time of everything it started) on its last line. The budget is 35 minutes and 140 core-minutes on the machine that lands the change, and 120 minutes on a machine with two cores, where the core-minutes alone set the time.

## Where the time goes

The table gives each bench's CPU minutes at each corner in the clean-clone run named below it, the last one of this change. The CPU time of every ngspice process was read from `ps` once a second while the run went on, and summed by the bench and corner in the name of its run folder. A process's last reading can be up to a second short, so benches of many short runs (sa_offset's 150 runs of about 2 s) read low, and the sum of the table falls short of `.ci/run`'s closing figure by those seconds and by everything that is not ngspice (the flow, synthesis, Python, KLayout, Magic and netgen).

| bench | runs | tt | ss | ff | sf | fs | 1.62 V, 85 C (tt, ss, ff) | total | what dominates |
|---|---|---|---|---|---|---|---|---|---|
| array | one a corner, two simulations each | 16.4 | 17.2 | 16.1 | 15.5 | 15.0 | | 80.2 | the column run, 11.2 to 12.8 minutes a corner: 126 cycles of 10 ns on the column netlist (1690 transistors) at about 164 points a cycle, 100 of them set by the 100 ps maximum step; the row run, 3.9 to 4.4 minutes: 14 cycles on the row-run netlist (4587 transistors) at 5.6 Newton iterations a point |
| model | plain run and two mismatch samples a corner | 8.4 | 9.9 | 8.1 | 7.9 | 7.4 | | 41.8 | the plain run's read in both modes, 153.5 ns at the timing setting (209 to 240 s a corner), its two stage decks (71 to 92 s), and each sample's read (56 to 77 s) and offset bisection (26 to 62 s) |
| read_lp | one a corner | 5.4 | 6.1 | 5.0 | 5.2 | 5.2 | | 26.9 | about 8300 points at the timing setting, 640 a read, set by the edges of the low-power reads |
| read_fast | one a corner | 4.8 | 5.2 | 4.7 | 5.0 | 4.6 | | 24.2 | 14 cycles at the timing setting, about 7200 points, 574 of them at the maximum step |
| read_fast_low_hot | three | | | | | | 3.2, 3.0, 2.9 | 9.1 | 9 cycles at the timing setting, about 4000 points |
| energy_lp | one, tt | 5.2 | | | | | | 5.2 | one low-power read on the critical-row netlist (4929 transistors) at the timing setting |
| energy | one, tt | 4.8 | | | | | | 4.8 | one fast read on the same netlist |
| leakage | one, ff | | | 3.9 | | | | 3.9 | 45 ns of the critical-row netlist and one copy of each block, 4.5 GB |
| sa_offset | 30 samples a corner | 0.6 | 0.7 | 0.5 | 0.5 | 0.3 | | 2.5 (about 5) | 150 runs of about 2 s: 40 operating points and two 100 ns transients of one extracted column |
| model_split | one, tt | 1.2 | | | | | | 1.2 | one fast read stopped after its split curve |
| planted faults | three | | | | | | | 1.1 | the model_split rerun of the narrow wordline driver; the cell fault's rsnm runs and the logic fault take seconds |
| rsnm | 5 corners and 30 samples | | | | | | | under 0.1 | DC butterflies of one cell |

In the clean-clone run of 2026-12-26 at commit b50b485 (`bash .ci/run` in a fresh clone with an empty HOME and a copy of ../shared beside it), `.ci/run` closed on 40.6 minutes and 210.3 core-minutes. The table's ngspice processes add up to 200 minutes, and sa_offset's runs read about half their CPU time because each lasts about 2 s. The rest (about 5 core-minutes) is the package install, the Python environment, synthesis, the flow (run once by make for the clock tree and once by signoff's flow bench), the column's drawing and configuration, the tests (43 s) and signoff's own work. The run before it, at 5172b9b with five jobs and the leakage bench at 60 ns, closed on 45.4 minutes and 206.1 core-minutes; the array took 80.5 core-minutes there, read_fast 24.1, read_lp 25.8 and the model 39.1, so the CPU figures of one bench vary by a few per cent between runs on this machine.

## What was cut, and how each cut was shown equal

Each cut was run before and after at tt and ss on the same circuits, and the figures of both runs are recorded beside each other in `doc/convergence.md`. The rules were: access and latch times within 10 ps, splits within 1 mV, offset samples within 0.3 mV, energies within 1% and errors equal.

| bench | cut | CPU before and after (tt, ss) | figures | record |
|---|---|---|---|---|
| sa_offset | each tail's offset bisected by 20 operating points in place of two slow ramps, and the 100 mV splits checked in two 100 ns transients | 2.92 and 3.39 s against 1.96 and 2.25 s a run | every sample's offset within 0.2 mV | Offsets by bisection |
| model | the ensemble's 16 offsets bisected at once by operating points with KLU | 69.4 against 32.2 s a sample (tt, side by side) | every amplifier within 0.3 mV (0.293 mV at most, ss), failure probabilities of the same order | Offsets by bisection |
| model | the plain run reads low power without writing rows 30 and 31 again and stops after the last read; the stage decks stop after the third clock fall | read 291.8 against 245.9 s (tt, side by side) | low-power access within 2.2 ps, every other figure unchanged | The model bench, shortened for CI's budget |
| array | each critical cell written and read once a pattern (126 cycles in place of 131 in the column run), one deselected cycle before the mode change, stop after the last check | column run 13.94 and 14.46 against 14.04 and 14.77 CPU minutes (load noise about 7%), 4% fewer points | errors 0 before and after | Cheaper array runs |
| array | the row run on the row-run netlist, whose decoder keeps group 3 whole (342 transistors fewer) | row run 5.11 and 5.41 against 4.30 and 4.51 CPU minutes | errors 0, crossings within 0.11 ns | Cheaper array runs |
| read_fast_low_hot | the three reads that set the 1.62 V, 85 C rows, in a bench of their own (9 cycles against 14) | 6253 against 3972 points (ss, 1.62 V, 85 C) | access and splits unchanged within 0.03 mV, open and hold within 2 ps | read_fast_low_hot |
| read_lp | a 200 ps maximum step, shown converged by halving | 8970 against 8259 points (ss) | within 7.9 ps and 0.82 mV of the 100 ps step | read_lp's maximum step |
| leakage | stop at 45 ns in place of 60 ns | a quarter fewer points | standby within 0.03% | The leakage bench's settling |

Together these cuts did not bring CI within its budget. The array bench, the largest, fell by only 3 to 4%. Its column run reads 62 cells and writes 63 words before them, every transistor of its netlist switches in some cycle, and two thirds of its time points are set by the 100 ps maximum step that the array's setting fixes, so its work does not shrink without a looser setting or less coverage, and neither is taken.

## Tried and not kept

| change | measured | why not kept |
|---|---|---|
| timing benches at trtol 15 (default 7) | read_fast 20% less CPU at tt and ss (295 against 235 s) | splits moved by 1.5 to 2.3 mV and access by 4.5 ps |
| vntol 1e-4 and abstol 1e-9 at the timing setting and at the array's | on the first 85 ns of the column deck at tt, 8% fewer iterations at the timing setting (crossings within 1.7 ps) and 4% fewer at the array's, 6 to 10% less analysis time | a saving within the machine's noise, not worth a change of setting |
| leakage at a 1 ns maximum step | 40% less CPU | the lone cell and the data bits' latches stayed metastable, 26912 uA against 70.17 uA |
| the read benches at a longer maximum step | only 574 of read_fast's 7201 points sit at the 100 ps cap | nothing to gain |
| row-run decoder with the drivers of rows 30 and 31 only | 1% more saved than group 3 whole | moved edges by 28.8 ps |

The array's looser integration settings (chgtol 1e-13, reltol 2e-3, trtol 30, a 200 or 400 ps step) were tried in an earlier round and are recorded in `doc/convergence.md`.

## Running more jobs

A whole-macro simulation takes 1.1 GB on the read netlist, 1.3 GB on the column netlist, 3.0 GB in the model's offset ensemble, 3.3 GB on the row-run netlist, 3.6 GB on the critical-row netlist and 4.4 GB in the leakage bench. Eight copies of the array's 85 ns column stretch run side by side took the same CPU time as one alone (47 to 50 s against 51 s), so more jobs shorten the wall time without raising the core-minutes. Six jobs keep the worst case (five row-run or critical-row simulations and the leakage run) within the machine's 24 GB.
