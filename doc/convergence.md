# Integration settings of the macro benches

Every macro transient (array_converged, read_fast, read_fast_low_hot, read_lp, energy and trim in `scripts/sram_bench.py`) runs with the gear method, reltol 1e-4, the simulator's default chgtol of 1e-14 and a maximum step of 100 ps, except read_lp, which runs at 200 ps (the last section). The array bench of CI runs looser (see below). The settings sit in one place at the top of `scripts/sram_bench.py`.

The setting was chosen by halving the maximum step on read_fast at tt until access time and d0 margin moved by less than 20 ps, and then checked against a tenfold tighter reltol. `scripts/convergence.sh` (`make convergence`) runs the series through `signoff sim` with `--out`, four settings at a time. The runs at reltol 1e-4 with chgtol 1e-14 and a 200, 50 or 25 ps step were started by hand with the same command and variables, and the run at reltol 1e-3 with a 12.5 ps step was stopped unfinished. The table holds the runs of 2026-12-25 on the extracted column with the circuits of commit 2ef937c, unchanged since, at the trim code of tt (1). The CPU times come from a machine that ran eight to eleven simulations at once, so they compare only roughly.

| method | reltol | chgtol | maximum step | access (ns) | d0 margin (ns) | split at tail (mV) | latch margin (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| gear | 1e-4 | 1e-14 | 200 ps | 3.4989 | 0.2327 | 115.22 | 0.3171 | 394 |
| gear | 1e-4 | 1e-14 | 100 ps | 3.4989 | 0.2327 | 115.14 | 0.3173 | 255 |
| gear | 1e-4 | 1e-14 | 50 ps | 3.4999 | 0.2334 | 115.18 | 0.3166 | 411 |
| gear | 1e-4 | 1e-14 | 25 ps | 3.5037 | 0.2340 | 115.39 | 0.3191 | 431 |
| gear | 1e-5 | 1e-14 | 100 ps | 3.4856 | 0.2250 | 113.97 | 0.3201 | 614 |
| gear | 1e-3 | 1e-14 | 100 ps | 3.5203 | 0.2852 | 115.83 | 0.2692 | 118 |
| gear | 1e-3 | 1e-14 | 50 ps | 3.5715 | 0.2402 | 128.01 | 0.3184 | 189 |
| gear | 1e-3 | 1e-14 | 25 ps | 3.5479 | 0.2503 | 119.89 | 0.3263 | 263 |
| gear | 1e-4 | 1e-13 | 200 ps | 3.4588 | 0.2540 | 125.61 | 0.2272 | 155 |
| gear | 1e-4 | 1e-13 | 100 ps | 3.5225 | 0.2457 | 125.15 | 0.2806 | 149 |
| gear | 1e-4 | 1e-13 | 50 ps | 3.5557 | 0.2487 | 124.47 | 0.3176 | 185 |
| gear | 1e-4 | 1e-13 | 25 ps | 3.5465 | 0.2466 | 119.15 | 0.3253 | 220 |

At reltol 1e-4 the local error control sets the step on every edge, so halving the maximum step from 200 ps to 25 ps moves access time by under 5 ps and the d0 margin by under 2 ps. Tightening reltol to 1e-5 moves them by 13 ps and 8 ps. At reltol 1e-3 the figures still move by 24 to 51 ps a halving, and chgtol 1e-13, which halves the cost of the extracted column's many small capacitors, shifts access time by 57 ps. Neither is used for a timing figure.

An earlier series on the schematic column (scratch runs of scripts/sram_bench.py outside signoff, not kept) showed the same pattern: at reltol 1e-3 access time moved 15, 15, 36 and 18 ps as the step was halved from 100 ps to 6.25 ps, and at reltol 1e-4 it moved under 3 ps from 200 ps to 25 ps. The first landing's setting (trapezoidal, reltol 1e-3, 100 ps) put access time 10% late.

## The array benches

The array benches judge an error count, read 20 ps before the clock falls, about 2 ns after dout has settled; no timing figure is taken from them. CI's array bench runs gear at reltol 1e-3 with a truncation-error tolerance (trtol) of 15 instead of ngspice's 7 and with device bypass, at the same 100 ps maximum step. `array_converged` (`make array-converged`) runs the same checks at the timing benches' setting, outside CI.

The array's setting was chosen on the first 85 ns of its column run at tt (the idle cycle, the first write and the reads of rows 0 to 2, with every control edge of a read and a write), by `scripts/array_settings.py` (`make array-settings`). It reruns that stretch of the column deck at each setting, four at a time, and compares every half-supply crossing of dout31, d0, dse, dlat, pre_n, tail_fast, sa_out31, latch_en, wr_en and row_en with the timing setting's run. The run below used the deck of the array run at tt of 2026-12-25 (`signoff sim signoff/sram.toml array --corner tt --out build/try/array`, extracted column, circuits of commit cbfdb13); its seconds come from a machine running about eight simulations at once, so they compare only roughly, while the iteration counts are exact.

| setting | iterations | accepted points | analysis (s) | largest crossing shift against reltol 1e-4 (ps) |
|---|---|---|---|---|
| reltol 1e-4 (timing benches) | 16772 | 3259 | 153.3 | 0 |
| reltol 1e-3 | 7777 | 1560 | 77.6 | 67.0 |
| reltol 1e-3, bypass | 7791 | 1560 | 56.0 | 69.5 |
| reltol 1e-3, trtol 15 | 6192 | 1275 | 60.1 | 59.3 |
| reltol 1e-3, trtol 15, bypass (array) | 6277 | 1273 | 42.2 | 62.1 |

trtol 15 cuts the iterations by a fifth and bypass cuts the cost of an iteration by about a quarter, and together they move no crossing further than reltol 1e-3 alone does. In scratch runs of the same stretch by hand (build/prof, not kept), the trapezoidal rule at reltol 1e-3 moved crossings by up to 228 ps and a 1 ns maximum step by up to 777 ps, so neither is used. The margins that the array's reads depend on are set out under the second table below.

With this setting the whole array bench at tt (then both checkerboards on all 32 rows of the critical column, then both checkerboards on the critical row in both modes in one run) read 0 errors in 13.4 minutes (column run 8.7, row run 4.6) in the run named above. At the timing setting the same checks (`signoff sim signoff/sram.toml array_converged --corner tt --out build/try/array_converged`, started beside the run above, same commit) also read 0 errors, in 49.1 minutes (column run 37.1, row run 12.0). array_converged has run at tt only.

### Looser settings tried for CI's budget (2026-12-26)

For CI's time budget the same stretch was run again on 2026-12-26 with the circuits of commit 0b59036, at tt and at ff, each on the deck of that day's array run at the corner (`signoff sim signoff/sram.toml array --corner tt --out /tmp/arr_tt`, and the same at ff). The first seven rows of each table, and the chgtol row, come from `scripts/array_settings.py` (four settings at a time, beside two to four other simulations); the rows for the array's setting at a 50 ps step, reltol 2e-3 and trtol 30 were run by hand on the same deck with the same option and step edits, and compared the same way; the script now lists them all. Seconds are rough, as the machine's load varied; iterations and points are exact. The shift is the largest of any half-supply crossing of the ten nodes against the timing setting.

| setting | tt: iterations | points | seconds | shift (ps) | ff: iterations | points | seconds | shift (ps) |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-4 (timing benches) | 21232 | 3963 | 139.9 | 0 | 19476 | 3760 | 149.9 | 0 |
| reltol 1e-3, trtol 15, bypass (array) | 7419 | 1343 | 35.2 | 56.2 | 7080 | 1362 | 41.0 | 57.8 |
| the same at a 50 ps step | 8697 | 1972 | 42.4 | 70.3 | 8299 | 1999 | 42.8 | 48.8 |
| the same at a 200 ps step | 6987 | 1097 | 34.2 | 205.9 | 6790 | 1114 | 37.3 | 132.0 |
| the same at a 400 ps step | 7029 | 1019 | 31.2 | 157.5 | 6574 | 1005 | 29.9 | 131.7 |
| the same with chgtol 1e-13 | 5292 | 1060 | 23.7 | 65.6 | 4873 | 1067 | 20.1 | 413.3 |
| the same with reltol 2e-3 | 5506 | 1100 | 29.8 | 91.1 | 5374 | 1128 | 31.7 | 251.5 |
| the same with trtol 30 | 5593 | 1100 | 31.1 | 91.1 | 5443 | 1128 | 30.2 | 251.5 |

None of the looser settings is taken. A longer maximum step saves little, since the edges, not the step, set the points, and moves edges by up to 206 ps. chgtol 1e-13, reltol 2e-3 and trtol 30 each cut the iterations by a quarter or more, but at ff they run the delay line's tracking stage fast: with chgtol 1e-13 the whole array run at ff read 0 errors, yet its dse came on average 71 ps and its dout 308 ps (at most 376 ps) earlier than with the array's setting (`--out /tmp/arrn_ff` against `/tmp/arro_ff`, 2026-12-26), and the stretch above moved an edge by 413 ps. Device bypass at the timing setting's reltol 1e-4 (a scratch run by hand of the tt stretch, build/array_settings/bp, not kept) moved every crossing by under 1 ps except sa_out31's rise, which came 73 ps later, so the timing benches keep it off.

Halving the array setting's step from 100 to 50 ps moves an edge by up to 110 ps at tt and 82 ps at ff, while each run stays within 70 ps of the timing setting: at this reltol the error control, not the step, sets the edges, and the edges wander by about a tenth of a nanosecond around the timing setting's. The error count does not depend on edges that close: a read goes wrong in the array bench only if sa_out switches after the output latch closes, or the decode misses d0. In the clean-clone CI run at d183ed4 the smallest of those margins at the timing setting is 0.727 ns (sa_out held after the latches close, low-power mode at ff); the latch's open window plus the latch margin is at least 0.886 ns (fast mode at ff), and d0 comes at least 1.200 ns after the decode (ss). Each is more than six times the largest shift above.

### Cheaper array runs (2026-12-26)

The array bench writes and reads each cell of the critical row and column once a pattern. The column run reads rows 0 to 30 of column 31 with both checkerboards in 126 cycles, in place of all 32 rows in 131. Row 31's cell of that column is read in the row run, in both modes, and row 0 is no longer written a second time at the end of each pattern. Each read still follows a write of the opposite word to another row: the next row, or row 0's inverse word at the turn of the patterns, or row 31's inverse word before the last read. The row run changes mode and trim at the end of one deselected cycle, as the pins allow, without the low-power deselected cycle of 24 ns that followed it. Both runs stop 0.5 ns after the last read's clock falls, since no check looks later. The row run takes the row-run netlist (doc/macro_netlists.md), whose decoder holds groups 0 to 2 as unselected loads, 342 transistors fewer. `tests/test_array_sequences.py` checks with a model of the memory that the two runs together write and read 0 and 1 in every cell of row 31 and column 31, in both modes on row 31.

The table compares the bench at commit 322caba (before) with commit 6b0b863 (after). Both print ngspice's CPU minutes (user and system time of the simulator) and its accepted time points since commit 4877542, and the before runs used a copy of 322caba's tree with those print lines added, which change no deck. The commands were `signoff sim signoff/sram.toml array --corner tt --out build/try/array_before_tt`, and the same with `array_after_tt`, `array_before_ss` and `array_after_ss`. The ss pair ran side by side. At tt the before run ran beside an after run with an earlier row-run netlist (below), and the after run 40 minutes later beside the runs by hand named below. The machine ran five to twenty other simulations at the time, so the CPU minutes compare to within about 7%, while the points are exact.

| | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| errors (column, row fast, row low power) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| column run, cycles and simulated ns | 131, 1315 | 126, 1261.5 | 131, 1315 | 126, 1261.5 |
| column run, accepted points | 21498 | 20639 | 20078 | 19255 |
| column run, CPU minutes | 13.94 | 14.04 | 14.46 | 14.77 |
| row run, cycles and simulated ns | 15, 197 | 14, 169.5 | 15, 197 | 14, 169.5 |
| row run, accepted points | 2746 | 2433 | 2616 | 2305 |
| row run, CPU minutes | 5.11 | 4.30 | 5.41 | 4.51 |
| bench, CPU minutes | 19.05 | 18.34 | 19.87 | 19.28 |
| largest crossing shift, column run (ps) | | 33.6 | | 100.7 |
| largest crossing shift, row run (ps) | | 72.2 | | 82.7 |

The column run takes 4.0% (tt) and 4.1% (ss) fewer points and the row run 11% and 12% fewer, as the shorter sequences give, and the row run's points cost less on the smaller netlist, so its CPU time falls by 16% (tt) and 17% (ss). The column run's CPU minutes did not fall with its points, since on this machine they vary by about 7%: the same column deck of the after run took 13.13 CPU minutes in the run at tt with the earlier row-run netlist and 14.04 in the one above. The bench's CPU time fell by 3.7% at tt and 3.0% at ss.

The shifts are the largest of any half-supply crossing of dout31, d0, dse, dlat, pre_n, tail_fast, sa_out31, latch_en, wr_en and row_en, timed from each cycle's rising edge, over the cycles that both runs hold in the same order (`scripts/array_compare.py BEFORE_DIR AFTER_DIR column`, and `row`). They exceed 10 ps, for three reasons.

- Some reads now come from another access. In the column run the read of row 30 with the checkerboard follows the write of row 0's inverse word in place of row 31's checkerboard word, so its decode starts from another address; its row_en and d0 moved by 34 and 23 ps at tt, and by 31 and 28 ps at ss. The inverse pattern's first read (row 0) now moves dout31, which it did not before, so that cycle holds one dout31 crossing more.
- The rest is the array setting's own wander. The first 62 cycles of the column run have the same pins in both runs up to the last one's falling edge, and there no crossing moved by more than 4.4 ps (tt) or 3.5 ps (ss). The cycles of the inverse pattern, with the same pins but reached 50 ns sooner, moved by up to 7.8 ps at tt and 100.7 ps at ss (sa_out31 in the last read). In the row run the fast cycles have the same pins in both runs and differ only in the decoder of groups 0 to 2, which never switches. They moved by up to 6.9 ps at tt and 37.0 ps at ss (row_en and dlat), while the same first 45 ns at ss at the timing setting (reltol 1e-4 without bypass, run by hand on copies of the after deck on both netlists, /tmp/prof/tim, not kept) moved by 2.0 ps at most. Halving the array setting's step moves edges by up to 110 ps (above), which is the same size.
- The low-power reads of the row run now come 24 ns sooner after the mode change. Their crossings moved by up to 72.2 ps at tt (sa_out31 in the first low-power read) and 82.7 ps at ss (row_en in the same read). That part was not rerun at the timing setting, so how much of it is wander and how much the low-power mode's settling is not known.

Every shift is at most 0.11 ns, against the reads' margins of at least 0.7 ns named above, and every read gave the right bit at tt and ss. The other three corners were not run.

Where the time goes, measured on the runs before the change: the column run takes about 164 points a 10 ns cycle, of which 100 are set by the 100 ps maximum step, and the rest sit in the 1.5 ns after the rising edge (34 points) and the 1 ns after the falling edge (33). On the first 45 ns of the row run at tt (ngspice's rusage, run by hand) device evaluation took 62 of the 83 s of analysis, at 5.6 Newton iterations a point. The column netlist holds 1690 transistors (row decoder 628, control core 277, extracted column 242, clock tree 132) and the critical-row netlist 4929 (data bits 2048, lumped columns 1271, row decoder 628). Device bypass halves the cost of a device that holds still but does not remove it: on that stretch, the 342 decoder transistors that the row-run netlist leaves out (7% of the netlist) took 5% of the analysis time (79.2 against 83.4 s, 678 points either way).

The bench does not reach the 40% cut that CI's budget asked for. The column run, three quarters of the bench, reads 62 cells and needs at least 63 writes before them, every device of its netlist switches in some read, and two thirds of its points are set by the maximum step that the array's setting fixes. Tried and not kept:

| change | measured | why not kept |
|---|---|---|
| row-run decoder with the drivers of rows 30 and 31 only, the gates of the other six drivers of group 3 lumped on its enable (376 transistors fewer) | row run at tt 4.35 CPU minutes and 2467 points (`--out build/try/array_elump_tt`, beside the before run); its fast cycles moved by up to 28.8 ps (dlat), where a whole group 3 moved them by 2.1 ps at most on the first 45 ns | moves edges for 34 transistors more saved |
| clock edges 50 ps later, so that the clock's corners fall on those of the inputs, which halves the pwl breakpoints at each falling edge | on the first 85 ns of the column deck at tt (before run's deck, by hand): 1270 against 1343 points, 7229 against 7419 iterations, 47.6 against 49.3 s | 3% for moving every input 50 ps against the clock |

## The model bench

The model bench's read on the critical column runs at the timing benches' setting, and its stage decks (the delay line, sense enable, amplifiers and output latches without the array) use the same method, reltol and 100 ps maximum step. Its offset ensemble is found by operating points (below). Until 2026-12-26 it swept blb over 160 mV each way in 200 ns at a 2.5 ns maximum step. The run below halves every maximum step at once (`SRAM_BENCH_MAX_STEP=50e-12 MODEL_BENCH_SWEEP_STEP=1.25e-9 signoff sim signoff/sram.toml model --corner tt`, 2026-12-25, against the same command without the variables; MODEL_BENCH_SWEEP_STEP went with the sweep). Both runs predate four later changes: the routed clock tree in place of two clock-buffer levels, the plain run's column reads after a read instead of right after a write, the sweep's 200 mV in 350 ns a direction, later 160 mV in 200 ns, and the bisection in place of the sweep.

| figure | at the bench's steps | halved | shift |
|---|---|---|---|
| access_model_fast_ns | 3.4282 | 3.4272 | 1.0 ps |
| access_column_fast_ns | 3.5711 | 3.5710 | 0.1 ps |
| split_model_mv, plain | 141.92 | 141.69 | 0.23 mV |
| split_column_mv, plain | 116.68 | 116.59 | 0.09 mV |
| split_model_mv, sample 1 | 173.37 | 172.15 | 1.22 mV |
| offset_mean_mv, sample 1 | -3.552 | -3.548 | 0.004 mV |
| offset_sigma_mv, sample 1 | 7.892 | 7.893 | 0.001 mV |
| fail_probability, sample 1 | 6.8e-83 | 6.1e-82 | |

Faster sweeps moved the offsets by little. At tt, sample 1, the ensemble gave a mean and sigma of -3.542 and 7.894 mV swept 300 mV each way in 600 ns at a 2 ns step, -3.552 and 7.892 mV at 200 mV in 350 ns, and -3.594 and 7.895 mV at 200 mV in 250 ns. At ss, sample 1, 160 mV in 200 ns gave -5.882 and 8.484 mV against -5.902 and 8.484 mV at 200 mV in 250 ns (runs of 2026-12-25).

### The model bench, shortened for CI's budget (2026-12-26)

Each deck of the model bench now simulates only what its figures need:

- The plain run's read keeps its fast reads as they were, and then reads in low-power mode the words that the fast reads left in rows 30 and 31, without writing them again. The deselected cycle in low-power mode takes the fast cycle, as the writes do, and the run stops 0.5 ns after the last timed read's clock falls, where its access time is read. The read is 11 cycles and 153.5 ns long, against 13 cycles and 191 ns.
- The stage decks stop 0.5 ns after the third cycle's clock falls (27.5 ns and 69.5 ns, against 31 and 73 ns). Their figures are equal, so dout0 does not cross half supply after that edge.
- The offset ensemble is found by bisection (under "Offsets by bisection" below).
- The samples' and the split run's read (a write of 0 to row 31, a write of 1s to row 30 and the fast read of row 31, stopped 3.5 ns after its clock edge), the bitline's single-frequency AC point and the cells' operating point and wordline sweep are unchanged.

The runs below compare the bench at commit 322caba, run from a copy of it, with the working tree at commit bb79213 (`signoff sim signoff/sram.toml model --corner tt,ss --samples 2 -j 2 --out build/try/model_final`); the old runs were `signoff sim ... model --corner tt --samples 0` and `--corner tt --samples 2 -j 1`, and `--corner ss --samples 2 -j 1`. The CPU seconds come from the bench's own log at bb79213 and from the simulator's processes at 322caba, sampled every 2 s. The machine ran 6 to 18 simulations at once, so they compare only roughly. The pairs in the paragraph after the table ran side by side.

| figure | tt, 322caba | tt, bb79213 | ss, 322caba | ss, bb79213 |
|---|---|---|---|---|
| bitline_ff, cell_current_ua | 36.649, 73.245 | the same | 37.329, 60.461 | the same |
| wordline_to_tail_ns, plain | 0.1748 | 0.1748 | 0.2416 | 0.2416 |
| split_model_mv / split_column_mv, plain | 200.78 / 177.65 | the same | 205.30 / 184.41 | the same |
| stage delays, fast: dse, dlat, open, dout (ns) | 0.9548, 1.5383, 0.2318, 0.2730 | the same | 1.4641, 2.2491, 0.3649, 0.4785 | the same |
| stage delays, low power (ns) | 0.9554, 3.0695, 0.2384, 0.2729 | the same | 1.4643, 6.8414, 0.3704, 0.4773 | the same |
| access_model_fast_ns / access_column_fast_ns | 2.9979 / 3.0946 | the same | 4.5567 / 4.7436 | the same |
| access_model_lp_ns / access_column_lp_ns | 4.5362 / 4.6282 | 4.5362 / 4.6268 | 9.1535 / 9.3305 | 9.1535 / 9.3327 |
| access_error_fast_pct / access_error_lp_pct | 3.125 / 1.987 | 3.125 / 1.958 | 3.940 / 1.897 | 3.940 / 1.920 |
| access_error_pct (the row) | 3.125 | 3.125 | 3.940 | 3.940 |
| split_model_mv / split_column_mv, samples 1 and 2 | 187.09 / 164.55, 205.66 / 180.52 | the same | 182.64 / 162.20, 213.78 / 190.13 | the same |
| offset_mean_mv, sample 1 / 2 | -3.594 / -4.412 | -3.685 / -4.505 | -5.882 / -6.677 | -6.120 / -6.922 |
| offset_sigma_mv, sample 1 / 2 | 7.896 / 6.406 | 7.894 / 6.406 | 8.484 / 6.721 | 8.499 / 6.723 |
| change of each amplifier's offset, samples 1 and 2 | | -0.127 to -0.058 mV | | -0.293 to -0.197 mV |
| fail_probability, sample 1 / 2 (the row) | 2.4e-93 / 9.9e-134 | 2.7e-93 / 1.3e-133 | 6.0e-72 / 7.5e-110 | 1.4e-71 / 1.4e-109 |
| CPU, plain run: read, fast stages, low-power stages (s) | 300, 46, 50 | 250, 50, 56 | 306, 41, 60 | 256, 48, 67 |
| CPU, samples 1 and 2: read, offsets (s) | 75 and 70, 91 and 94 | 70 and 73, 35 and 33 | 73 and 68, 95 and 105 | 75 and 71, 54 and 45 |

The bitline and cell decks took under 3 s each in every run. The low-power access moved by 1.4 ps at tt and 2.2 ps at ss, and every other plain figure is unchanged to the printed digit. The plain run's pins are the same as before until its last fast read ends, and every sample's read is the same deck as before, so their figures are equal. Each amplifier's offset moved by under 0.3 mV (largest at ss) and the same way, as in sa_offset: the 200 ns ramps' mean of the two directions had not converged. The failure probabilities keep their order of magnitude.

The CPU seconds in the table drift with the machine's load. Run in pairs, side by side, from the same run folders and with the simulator's resource report (tt, 2026-12-26), the plain run's read took 291.8 s of CPU, 35,587 iterations and 6,853 time points at 322caba against 245.9 s, 30,187 iterations and 5,734 time points at bb79213, and the offsets deck of tt sample 1 took 69.4 s (a 420 ns transient, 301 time points, 1,415 iterations) against 32.2 s (22 operating points, 633 iterations), of which about 11 s each is the reading of the 16 extracted columns. The stage decks, rerun side by side the same way, took 40.8 s and 47.3 s (fast and low power, 6704 and 7956 iterations) at 322caba against 37.7 s and 46.3 s (6412 and 7670 iterations) at bb79213, with equal figures.

The split run of the planted fault (tests/faults/wordline_driver_narrow.patch) reads the same deck as before. On a patched copy of the working tree at bb79213, `signoff sim signoff/sram.toml model_split --corner tt` gave split_model_mv = 0.03 mV, below the row's 81 mV, as before. Without the patch the same command gave 206.24 mV at bb79213 and at 322caba.

Three other cuts were tried and not kept:

- Starting the read with the write of row 31, without the deselected cycle after reset, moved the split at the tail by up to 1.08 mV (split_model_mv 205.30 to 204.22 at ss, plain run) and by 0.87 mV at tt, sample 1, more than the 1 mV that a split may move, so the cycle stays.
- KLU in the stage decks took 3749 iterations for the operating point against 44 with Sparse, and 48 s against 37 s for the fast deck at tt, with dse 0.4 ps later.
- DC sweeps in place of the bisection in sa_offset (301 points of 1 mV and 401 of 10 uV around the crossing, each way) took 13,863 iterations for the 1,404 points, 8.5 s of CPU against 3.9 s for the ramps of that sample (tt, sample 1), and the bisection of the model's 16 amplifiers with Sparse took 246 s against 30 to 54 s with KLU.

## The offset benches, shortened for CI's budget

sa_offset (`benches/sa_offset.sp`, 30 mismatch samples at each of five corners, 150 runs in CI) swept blb 300 mV up and down in 1.5 us a direction with the fast tail and in 3 us with the low-power tail, at a 2 ns maximum step. On 2026-12-26 the sweeps were halved to 0.75 and 1.5 us, and the step then doubled to 4 ns. Each change was run at tt and ss with the same 30 seeds (`signoff sim signoff/sram.toml sa_offset --corner tt,ss -j 2 --out DIR`; the old deck from a worktree of commit 0b59036, the others from the working tree on the same circuits), and compared sample by sample:

| deck | offset sigma, tt (mV) | offset sigma, ss (mV) | low-power offset sigma, tt / ss (mV) | largest change of a sample's offset, fast / low power (mV) | CPU for both corners (min) |
|---|---|---|---|---|---|
| sweeps 1.5 and 3 us, 2 ns step (before) | 6.8781 | 7.1803 | 7.29 / 7.37 | | 6.4 |
| sweeps 0.75 and 1.5 us, 2 ns step | 6.8785 | 7.1763 | 7.28 / 7.35 | 0.08 / 0.27 against the row above | 4.2 |
| sweeps 0.75 and 1.5 us, 4 ns step (until the bisection below) | 6.8765 | 7.1753 | 7.28 / 7.35 | 0.05 / 0.03 against the row above | 2.6 |

Halving the sweep time moved each direction's crossing by about 1 mV (fast) and 2 mV (low power), the amplifier's lag, which cancels in the mean of the two directions; the input pair's margin, read on the up sweep, moved by 3 mV (it is printed, not judged). Halving the new deck's 4 ns step to 2 ns moved no sample's offset by more than 0.05 mV. Every sample still resolved the 100 mV splits in both modes.

The model bench's offset ensemble (16 amplifiers, each in its own extracted column, 160 mV each way in 200 ns) then ran with device bypass, which skips the 512 cells that hold still with their wordlines low. On the ensemble of tt sample 1 (scratch runs by hand of the bench's offsets deck of 2026-12-26, /tmp/offb, not kept) it moved no offset by more than 3 uV, and took 46 s of CPU against 56 s. Halving that sweep's time instead was tried and not taken: it moved every amplifier's offset by 0.18 to 0.23 mV the same way, so the ensemble's mean by 0.21 mV.

### Offsets by bisection (2026-12-26)

Both offset benches now find each amplifier's offset without a ramp. The split between bl and blb is set by its own source (dc value) and bisected by operating points, twenty halvings from the whole range, towards the split at which out sits at half supply. The range is 150 mV each way in sa_offset and 80 mV each way in the model's ensemble, and a run whose output does not cross inside it fails. sa_offset bisects once with each tail, takes the input pair's margin at the fast tail's balance point, and then checks the 100 mV splits in two 100 ns transients at the 4 ns step that the ramps had. Each transient starts from the operating point at a split of +100 mV, where out must be above 90% of the supply, reverses the split over 5 to 6 ns, as the ramp deck did after its sweeps, and must read below 10% at 100 ns, 94 ns after the reversal, as before. The model's ensemble bisects all 16 splits at once, one operating point for every halving, with KLU, because Sparse reorders the 16 columns' matrix at every operating point (3.4 s of the 4.7 s that one took). Device bypass is off there, since it saves nothing on an operating point.

The runs below compare the two decks sample by sample with the same seeds, at the circuits of commit 322caba. The ramps ran from a copy of that commit (`signoff sim signoff/sram.toml sa_offset --corner tt -j 2 --out build/try/sa_before_tt`, and the same at ss), the bisection from the working tree with the deck of commit 1183a44 (the same command with `--out build/try/sa_after_tt`). The CPU seconds are the mean of samples 1 to 5 at the corner, rerun one at a time by hand from the same run folders; the signoff runs themselves, beside about eight other simulations, took 139 and 160 s of CPU (ramps) against 91 and 98 s (bisection) at tt and ss.

| figure | tt, ramps | tt, bisection | ss, ramps | ss, bisection |
|---|---|---|---|---|
| offset_mv, sigma of 30 (the row) | 6.8765 | 6.8799 | 7.1753 | 7.1832 |
| offset_mv, change of each sample | | -0.148 to -0.091 | | -0.195 to -0.151 |
| offset_lp_mv, sigma of 30 | 7.2787 | 7.2859 | 7.3481 | 7.3683 |
| offset_lp_mv, change of each sample | | -0.414 to -0.350 | | -0.697 to -0.567 |
| pair_margin_mv, mean of 30 | 221.86 | 226.74 | 88.18 | 93.78 |
| pair_margin_mv, change of each sample | | +4.63 to +5.24 | | +5.23 to +6.04 |
| split100_fast_ok, split100_lp_ok | 1 in all 30 | 1 in all 30 | 1 in all 30 | 1 in all 30 |
| out at split100's 1, fast / low power (V) | 1.7922 to 1.7940 / 1.7867 to 1.7892 | the same within 0.01 mV | 1.6196 to 1.6198 / 1.6182 to 1.6189 | the same within 0.01 mV |
| out at split100's 0, fast / low power (mV) | 1.5 / 0.9 at most | 2.0 / 1.2 at most | 0.4 / 0.5 at most | 0.03 / 0.01 at most |
| CPU a run (s) | 2.92 | 1.96 | 3.39 | 2.25 |

Every sample's fast offset, the figure that the row judges, moved by under 0.2 mV. The low-power offset and the pair margin moved further, all the same way, because the ramps' mean of the two directions had not converged there. Slower ramps of the old deck move both towards the bisection (a copy of each sample's deck with longer sweeps, run by hand):

| sample | ramps of 0.75 / 1.5 us (bench) | 1.5 / 3 us | 3 / 6 us | 6 / 12 us | bisection |
|---|---|---|---|---|---|
| tt 1, offset_mv | 4.742 | 4.721 | 4.640 | 4.635 | 4.637 |
| tt 1, offset_lp_mv | 13.434 | 13.388 | 13.257 | 13.010 | 13.064 |
| tt 1, pair_margin_mv | 228.29 | 231.04 | 232.26 | 232.68 | 233.12 |
| ss 28, offset_mv | -18.957 | -19.024 | -19.128 | -19.179 | -19.138 |
| ss 28, offset_lp_mv | -11.347 | -11.612 | -11.797 | -12.106 | -12.045 |
| ss 28, pair_margin_mv | 81.48 | 84.28 | 85.86 | 86.49 | 87.05 |

The amplifier and its output stage hold no second state. DC sweeps of the split on every one of the 60 samples, each tail, up and down over 150 mV each way in 2 mV steps and then over 0.5 mV each way around the offset in 10 uV steps, crossed half supply once, at the same split both ways to the last printed digit, and within 0.3 uV of the bisection. A DC sweep in ngspice starts each point from the last one, so it would show a hysteresis: a latch swept the same way crossed at 1.45 V going up and 0.35 V going down. Halving the transients' 4 ns step to 2 ns moved no output level by more than 0.8 mV on samples 1 and 2 at tt and ss.

On the model bench, each amplifier's bisected offset lies within 0.13 mV of its ramp's at tt and within 0.3 mV (0.293 mV at most) at ss (samples 1 and 2, in the model bench's table above).

## The leakage bench's settling

The leakage bench averages the macro's supply current over the end of a transient with every input at its standby level. A run at ff (85 C) on 2026-12-26 at commit 53c919a's circuits, with three more averaging windows added to a copy of `benches/leakage.sp` (`signoff sim signoff/sram.toml leakage --corner ff`, 120 ns, 5.7 minutes), gave:

| window (ns) | macro current (uA) |
|---|---|
| 30 to 45 | 70.1412 |
| 40 to 60 | 70.1413 |
| 60 to 90 | 70.1453 |
| 90 to 120 | 70.1439 |

The four agree within 0.01%, so the bench now stops at 60 ns and averages from 40 to 60 ns, in place of 120 ns and 90 to 120 ns. The single cell's own current, which the bench scales by 961, was not compared by window: in the clean-clone CI run at d183ed4 the cells' share came out 0.04 uA against 0.07 uA at baa2598 (120 ns), and the macro's standby figure 70.17 against 70.24 uA, 0.1% apart. The bench took 4.7 minutes in that run against 5.3 minutes at baa2598, on a machine that ran every other bench slower than at baa2598.

A second check on 2026-12-26, with the replica's NAND3 group enable (merged circuits of commit 5172b9b), ran the same copy with the four windows to 120 ns and the bench cut to 45 ns with its average over 30 to 45 ns, both at ff (`signoff sim signoff/sram.toml leakage --corner ff --out build/try/leak120`, and `leak45`). The macro current came out 68.959 uA in all four windows of the long run and over 30 to 45 ns in the short one, and the standby figure 69.007 uA (40 to 60 ns) against 68.984 uA (30 to 45 ns), 0.03% apart, since the single cell's current moves slightly between windows. The bench now stops at 45 ns and averages from 30 to 45 ns, which takes a quarter fewer time points. A run with a 1 ns maximum step (`tran 0.1n 60n 0 1n`, 322caba's circuits, `leak_after`) was tried and not kept: the lone cell and the data bits' latches stayed near their metastable operating point, so the cell drew 26 uA and the standby figure came out 26912 uA against 70.17 uA at the bench's 0.1 ns step, while saving only 40% of the run.

## The read benches' write margin, hold and cost (2026-12-26)

Five changes to the read benches and the replica were compared before and after on the same circuits. Every run below is `signoff sim signoff/sram.toml BENCH --corner C -j 1 --out build/try/NAME` of 2026-12-26, with `--at vdd=1.62 --at temp=85` for the points at 1.62 V and 85 C and `SRAM_BENCH_MAX_STEP` set for the step series, on the circuits of commit 322caba (the replica wordline's group enable a NAND2) or of 7ed514e (a copy of the row decoder's NAND3):

| runs | bench | points | circuits | maximum step |
|---|---|---|---|---|
| b_fast_tt, b_fast_ss, b_fast_ff_lh | read_fast | tt, ss, and tt, ss, ff at 1.62 V, 85 C | 322caba | 100 ps |
| b_lp_tt, b_lp_ss; s2_lp_tt, s2_lp_ss; s4_lp_tt, s4_lp_ss | read_lp | tt, ss | 322caba | 100, 200, 400 ps |
| c_lh_ss | read_fast_low_hot | ss at 1.62 V, 85 C | 322caba | 100 ps |
| a_fast_tt, a_fast_ss | read_fast | tt, ss | 7ed514e | 100 ps |
| a_lp_tt, a_lp_ss | read_lp | tt, ss | 7ed514e | 200 ps |
| a_lh_tt, a_lh_ss, a_lh_ff | read_fast_low_hot | tt, ss, ff at 1.62 V, 85 C | 7ed514e | 100 ps |
| f_fast_ff, f_fast_sf, f_fast_fs; f_lp_ff, f_lp_sf, f_lp_fs | read_fast; read_lp | ff, sf, fs | 7ed514e | 100 ps; 200 ps |

Each run's figures were taken again from its waveform table with the measuring code of commit 4a32a33, so that the tables compare circuits and settings and not measuring code. The machine ran 8 to 13 simulations at once, so CPU times compare only roughly, while time points are exact.

### Precharge after a write's wordline, and the replica's NAND3

precharge_after_wordline_fast and _lp took pre_n's fall through 90% minus wordline 31's fall through 10% in the timed reads only. A read's wordline is cut about 1.6 ns after it rises, so those margins read 4.5 to 5.2 ns in fast mode and 18.5 to 19.2 ns in low-power mode whatever precharge does. A write keeps its wordline on until the clock falls, and it then takes 0.4 to 0.5 ns to fall. The read benches now also take the margin in the two writes of row 31 of their sequence, print each read's and write's margin (`write1_cycle1_precharge_margin_ns` and so on) and report the least, which a write sets at every point run (ns; read_lp at its 200 ps step, below):

| bench, corner | NAND2 replica (322caba) | NAND3 replica (7ed514e) |
|---|---|---|
| read_fast, tt | 0.8061 | 0.8099 |
| read_fast, ss | 1.4347 | 1.4468 |
| read_lp, tt | 0.8043 | 0.8097 |
| read_lp, ss | 1.4324 | 1.4333 |
| read_fast, ff | | 0.5315 |
| read_lp, ff | | 0.5313 |
| read_fast, sf | | 1.0639 |
| read_lp, sf | | 1.0639 |
| read_fast, fs | | 1.0177 |
| read_lp, fs | | 1.0176 |
| read_fast, tt, 1.62 V, 85 C | 1.0198 | 1.0283 (read_fast_low_hot) |
| read_fast, ss, 1.62 V, 85 C | 1.3349 | 1.3437 (read_fast_low_hot) |
| read_fast, ff, 1.62 V, 85 C | 0.8090 | 0.8136 (read_fast_low_hot) |

The replica wordline gates the access latches and precharge. Its group enable was a NAND2 of row_en and a tied-on input, while a real row's is a NAND3 of row_en, the predecoded group and cut_n, with a 3.36 um stack below row_en's 1.68 um device and a third pfet drain on its output. The replica now copies that NAND3 with both other inputs tied on. The writes' margins grow by 1 to 13 ps. No other time moves by more than 6.7 ps (the d0 margin, which the replica's later fall moves through the access latches' capture window) and no split by more than 2.4 mV (the read of 0 right after the write of row 0, in read_lp at ss). The energy benches on the NAND3 replica (`signoff sim signoff/sram.toml energy --corner tt -j 1 --out build/try/e_energy_tt`, and the same for energy_lp) gave 16.711 pJ (12.009 pJ high phase, 4.702 pJ low) and 15.947 pJ (12.568 and 3.380 pJ), against 16.71 and 15.95 pJ in the clean-clone CI run at 647515c, whose circuits are those of 322caba. With the NAND3 replica read_fast and read_lp met every row of theirs at all five corners, and read_fast_low_hot every row at its three points. Every printed figure of read_fast at tt and ss, with the NAND2 replica and with the NAND3:

| figure | read_fast tt, NAND2 replica | NAND3 replica | read_fast ss, NAND2 replica | NAND3 replica |
|---|---|---|---|---|
| read1_after_write_ns | 3.1613 | 3.1605 | 4.8296 | 4.8279 |
| read1_after_read_ns | 3.0947 | 3.0949 | 4.7387 | 4.7396 |
| read0_after_write_ns | 3.0673 | 3.0673 | 4.6776 | 4.6777 |
| read0_after_deselect_ns | 3.0620 | 3.0625 | 4.6709 | 4.6717 |
| read0_after_read_ns | 3.0513 | 3.0513 | 4.6522 | 4.6522 |
| disturb_errors | 0 | 0 | 0 | 0 |
| d0_margin_ns | 2.3297 | 2.3270 | 1.1997 | 1.1930 |
| read1_after_write_split_mv | 194.07 | 194.20 | 202.65 | 203.09 |
| read1_after_read_split_mv | 187.37 | 187.41 | 195.67 | 194.93 |
| read0_after_write_split_mv | 177.99 | 178.16 | 193.71 | 192.15 |
| read0_after_deselect_split_mv | 178.88 | 178.85 | 188.37 | 187.81 |
| read0_after_read_split_mv | 178.49 | 178.13 | 185.69 | 184.61 |
| split_mv | 177.99 | 178.13 | 185.69 | 184.61 |
| split_max_mv | 194.07 | 194.20 | 202.65 | 203.09 |
| read1_after_write_latch_margin_ns | 0.2566 | 0.2565 | 0.5569 | 0.5571 |
| read1_after_write_latch_open_ns | 0.9966 | 0.9967 | 1.6326 | 1.6340 |
| read1_after_write_output_held_ns | 2.1427 | 2.1424 | 2.9640 | 2.9622 |
| read1_after_read_latch_margin_ns | 0.3309 | 0.3312 | 0.6575 | 0.6588 |
| read1_after_read_latch_open_ns | 0.9971 | 0.9972 | 1.6386 | 1.6388 |
| read1_after_read_output_held_ns | 2.1863 | 2.1864 | 3.0444 | 3.0451 |
| read0_after_write_latch_margin_ns | 1.6554 | 1.6553 | 2.4757 | 2.4760 |
| read0_after_write_latch_open_ns | 0.9953 | 0.9955 | 1.6323 | 1.6310 |
| read0_after_write_output_held_ns | 6.0219 | 6.0214 | 3.8750 | 3.8765 |
| read0_after_deselect_latch_margin_ns | 1.6498 | 1.6501 | 2.4683 | 2.4686 |
| read0_after_deselect_latch_open_ns | 0.9957 | 0.9954 | 1.6321 | 1.6285 |
| read0_after_deselect_output_held_ns | 6.0270 | 6.0270 | 3.8843 | 3.8860 |
| read0_after_read_latch_margin_ns | 1.6384 | 1.6386 | 2.4472 | 2.4482 |
| read0_after_read_latch_open_ns | 0.9954 | 0.9955 | 1.6363 | 1.6330 |
| read0_after_read_output_held_ns | 6.0383 | 6.0378 | 3.8983 | 3.9021 |
| latch_margin_ns | 0.2566 | 0.2565 | 0.5569 | 0.5571 |
| latch_open_ns | 0.9953 | 0.9954 | 1.6321 | 1.6285 |
| output_held_ns | 2.1427 | 2.1424 | 2.9640 | 2.9622 |
| read1_after_write_done_lead_ns | 2.6307 | 2.6313 | 0.8651 | 0.8629 |
| read1_after_read_done_lead_ns | 2.6974 | 2.6972 | 0.9542 | 0.9545 |
| read0_after_write_done_lead_ns | 2.6824 | 2.6821 | 0.9288 | 0.9304 |
| read0_after_deselect_done_lead_ns | 2.6880 | 2.6874 | 0.9388 | 0.9410 |
| read0_after_read_done_lead_ns | 2.6965 | 2.6960 | 0.9530 | 0.9562 |
| done_lead_ns | 2.6307 | 2.6313 | 0.8651 | 0.8629 |
| read1_after_write_precharge_margin_ns | 4.9631 | 4.9634 | 4.5822 | 4.5814 |
| read1_after_read_precharge_margin_ns | 4.9630 | 4.9629 | 4.5858 | 4.5881 |
| read0_after_write_precharge_margin_ns | 4.9635 | 4.9631 | 4.5860 | 4.5859 |
| read0_after_deselect_precharge_margin_ns | 4.9633 | 4.9632 | 4.5884 | 4.5863 |
| read0_after_read_precharge_margin_ns | 4.9608 | 4.9605 | 4.5838 | 4.5855 |
| write1_cycle1_precharge_margin_ns | 0.8061 | 0.8106 | 1.4347 | 1.4482 |
| write0_cycle6_precharge_margin_ns | 0.8066 | 0.8099 | 1.4392 | 1.4468 |
| precharge_margin_ns | 0.8061 | 0.8099 | 1.4347 | 1.4468 |
| access_ns | 3.1613 | 3.1605 | 4.8296 | 4.8279 |
| trim_code | 1 | 1 | 0 | 0 |
| read1_after_write_lowest_bitline_v | 0.9072 | 0.9069 | 0.6220 | 0.6213 |
| read1_after_write_kick_mv | 204.23 | 204.20 | 198.03 | 198.02 |
| read1_after_read_lowest_bitline_v | 0.9168 | 0.9167 | 0.6326 | 0.6330 |
| read1_after_read_kick_mv | 206.68 | 206.70 | 203.47 | 203.52 |
| read0_after_write_lowest_bitline_v | 0.9782 | 0.9780 | 0.6703 | 0.6712 |
| read0_after_write_kick_mv | 54.25 | 54.26 | 29.04 | 29.04 |
| read0_after_deselect_lowest_bitline_v | 0.9769 | 0.9768 | 0.6782 | 0.6782 |
| read0_after_deselect_kick_mv | 54.17 | 54.16 | 27.08 | 27.08 |
| read0_after_read_lowest_bitline_v | 0.9787 | 0.9790 | 0.6850 | 0.6860 |
| read0_after_read_kick_mv | 55.08 | 55.08 | 25.32 | 25.32 |
| lowest_bitline_v | 0.9072 | 0.9069 | 0.6220 | 0.6213 |
| kick_mv | 206.68 | 206.70 | 203.47 | 203.52 |
| kick_split_mv | 171.89 | 171.90 | 181.90 | 181.93 |

The same for read_lp, both at its 200 ps step (below):

| figure | read_lp tt, NAND2 replica | NAND3 replica | read_lp ss, NAND2 replica | NAND3 replica |
|---|---|---|---|---|
| read1_after_write_ns | 5.0137 | 5.0132 | 9.7396 | 9.7435 |
| read1_after_read_ns | 4.6278 | 4.6288 | 9.3291 | 9.3297 |
| read0_after_write_ns | 4.5988 | 4.6005 | 9.2255 | 9.2223 |
| read0_after_deselect_ns | 4.6065 | 4.6069 | 9.2346 | 9.2329 |
| read0_after_read_ns | 4.5801 | 4.5787 | 9.2366 | 9.2366 |
| disturb_errors | 0 | 0 | 0 | 0 |
| d0_margin_ns | 2.3317 | 2.3253 | 1.2028 | 1.1965 |
| read1_after_write_split_mv | 185.72 | 185.91 | 195.58 | 194.72 |
| read1_after_read_split_mv | 183.15 | 183.17 | 192.97 | 192.49 |
| read0_after_write_split_mv | 181.42 | 181.67 | 191.93 | 189.50 |
| read0_after_deselect_split_mv | 182.76 | 182.83 | 190.26 | 190.03 |
| read0_after_read_split_mv | 183.54 | 183.56 | 191.38 | 191.71 |
| split_mv | 181.42 | 181.67 | 190.26 | 189.50 |
| split_max_mv | 185.72 | 185.91 | 195.58 | 194.72 |
| read1_after_write_latch_margin_ns | 0.7938 | 0.7893 | 1.7200 | 1.7221 |
| read1_after_write_latch_open_ns | 0.9973 | 0.9981 | 1.6398 | 1.6389 |
| read1_after_write_output_held_ns | 0.9094 | 0.9075 | 1.6878 | 1.6881 |
| read1_after_read_latch_margin_ns | 1.1184 | 1.1187 | 2.1386 | 2.1402 |
| read1_after_read_latch_open_ns | 0.9984 | 0.9980 | 1.6400 | 1.6399 |
| read1_after_read_output_held_ns | 0.9463 | 0.9466 | 1.7530 | 1.7532 |
| read0_after_write_latch_margin_ns | 3.1895 | 3.1914 | 7.0229 | 7.0228 |
| read0_after_write_latch_open_ns | 0.9960 | 0.9972 | 1.6357 | 1.6352 |
| read0_after_write_output_held_ns | 18.4907 | 18.4868 | 13.3243 | 13.3273 |
| read0_after_deselect_latch_margin_ns | 3.1973 | 3.1977 | 7.0335 | 7.0320 |
| read0_after_deselect_latch_open_ns | 0.9975 | 0.9973 | 1.6366 | 1.6379 |
| read0_after_deselect_output_held_ns | 18.4802 | 18.4800 | 13.3150 | 13.3154 |
| read0_after_read_latch_margin_ns | 3.1698 | 3.1686 | 7.0333 | 7.0348 |
| read0_after_read_latch_open_ns | 0.9975 | 0.9969 | 1.6344 | 1.6322 |
| read0_after_read_output_held_ns | 18.5070 | 18.5088 | 13.3166 | 13.3175 |
| latch_margin_ns | 0.7938 | 0.7893 | 1.7200 | 1.7221 |
| latch_open_ns | 0.9960 | 0.9969 | 1.6344 | 1.6322 |
| output_held_ns | 0.9094 | 0.9075 | 1.6878 | 1.6881 |
| read1_after_write_done_lead_ns | 14.7775 | 14.7781 | 9.9493 | 9.9464 |
| read1_after_read_done_lead_ns | 15.1613 | 15.1613 | 10.3630 | 10.3636 |
| read0_after_write_done_lead_ns | 15.1511 | 15.1482 | 10.3793 | 10.3830 |
| read0_after_deselect_done_lead_ns | 15.1415 | 15.1412 | 10.3702 | 10.3704 |
| read0_after_read_done_lead_ns | 15.1664 | 15.1678 | 10.3672 | 10.3689 |
| done_lead_ns | 14.7775 | 14.7781 | 9.9493 | 9.9464 |
| read1_after_write_precharge_margin_ns | 18.9493 | 18.9495 | 18.5608 | 18.5598 |
| read1_after_read_precharge_margin_ns | 18.9477 | 18.9477 | 18.5614 | 18.5613 |
| read0_after_write_precharge_margin_ns | 18.9505 | 18.9496 | 18.5590 | 18.5614 |
| read0_after_deselect_precharge_margin_ns | 18.9492 | 18.9493 | 18.5611 | 18.5612 |
| read0_after_read_precharge_margin_ns | 18.9463 | 18.9464 | 18.5566 | 18.5568 |
| write1_cycle1_precharge_margin_ns | 0.8047 | 0.8111 | 1.4324 | 1.4333 |
| write0_cycle6_precharge_margin_ns | 0.8043 | 0.8097 | 1.4372 | 1.4467 |
| precharge_margin_ns | 0.8043 | 0.8097 | 1.4324 | 1.4333 |
| access_ns | 5.0137 | 5.0132 | 9.7396 | 9.7435 |
| trim_code | 1 | 1 | 0 | 0 |
| read1_after_write_lowest_bitline_v | 0.9153 | 0.9153 | 0.6089 | 0.6093 |
| read1_after_write_kick_mv | 61.18 | 61.16 | 43.36 | 43.35 |
| read1_after_read_lowest_bitline_v | 0.9230 | 0.9229 | 0.6153 | 0.6146 |
| read1_after_read_kick_mv | 65.38 | 65.39 | 46.93 | 46.92 |
| read0_after_write_lowest_bitline_v | 0.9485 | 0.9483 | 0.6404 | 0.6433 |
| read0_after_write_kick_mv | 60.97 | 60.97 | 42.42 | 43.29 |
| read0_after_deselect_lowest_bitline_v | 0.9469 | 0.9468 | 0.6431 | 0.6428 |
| read0_after_deselect_kick_mv | 60.86 | 60.85 | 43.30 | 43.29 |
| read0_after_read_lowest_bitline_v | 0.9465 | 0.9463 | 0.6422 | 0.6418 |
| read0_after_read_kick_mv | 60.85 | 60.85 | 43.14 | 43.13 |
| lowest_bitline_v | 0.9153 | 0.9153 | 0.6089 | 0.6093 |
| kick_mv | 65.38 | 65.39 | 46.93 | 46.92 |
| kick_split_mv | 58.17 | 58.17 | 42.56 | 42.55 |

### The hold, between time points

output_held took the first time point at which sa_out31 had moved by a tenth of the supply. In a low-power read sa_out31 drifts at about 0.6 V/ns once the tails are off, so the figure came out late by up to a step: 1.741 ns at the 100 ps step and 1.793 ns at 400 ps in read_lp at ss. Interpolated between time points, as now, they are 1.689 and 1.687 ns. Every output_held figure in this section is interpolated. On the circuits of 322caba that takes the CI run's output_held_ns from 2.152 to 2.143 ns (tt) and from 3.004 to 2.964 ns (ss) in read_fast, and from 0.916 to 0.908 ns (tt) and from 1.741 to 1.689 ns (ss) in read_lp at its old 100 ps step.

### read_fast_low_hot

split_at_tail_fast_low_hot, its max row and fast_access_low_hot ran read_fast's whole sequence (14 cycles, five timed reads) at 1.62 V and 85 C at tt, ss and ff. Each read's figures there, from read_fast on the circuits of 322caba, with the access time, split, open time and hold in ns, mV, ns and ns:

| corner | read | access | split | latch open | held |
|---|---|---|---|---|---|
| tt | read1 after write | 4.0077 | 155.23 | 1.1872 | 2.2840 |
| tt | read1 after read | 3.8828 | 147.17 | 1.1863 | 2.3750 |
| tt | read0 after write | 3.8683 | 145.84 | 1.1857 | 5.0653 |
| tt | read0 after deselect | 3.8572 | 142.48 | 1.1847 | 5.0768 |
| tt | read0 after read | 3.8339 | 140.82 | 1.1840 | 5.1010 |
| ss | read1 after write | 5.1875 | 158.61 | 1.5701 | 2.3543 |
| ss | read1 after read | 5.0051 | 149.50 | 1.5698 | 2.5753 |
| ss | read0 after write | 5.0036 | 144.50 | 1.5663 | 3.6135 |
| ss | read0 after deselect | 4.9858 | 145.60 | 1.5683 | 3.6296 |
| ss | read0 after read | 4.9457 | 143.30 | 1.5679 | 3.6696 |
| ff | read1 after write | 3.2244 | 145.92 | 0.9149 | 1.8601 |
| ff | read1 after read | 3.1380 | 139.24 | 0.9150 | 1.9193 |
| ff | read0 after write | 3.1260 | 133.58 | 0.9144 | 6.0389 |
| ff | read0 after deselect | 3.1181 | 134.11 | 0.9148 | 6.0464 |
| ff | read0 after read | 3.1038 | 133.69 | 0.9142 | 6.0615 |

The read of 1 after a write sets the access time, the greatest split and the shortest hold at all three corners. The read of 0 after a read sets the least split at tt and ss and the shortest open time at tt and ff, and the read of 0 after a write the least split at ff and the shortest open time at ss. The read of 1 after a read and the read of 0 after a deselected cycle never set a row's figure: the nearest they came was 0.53 mV above the least split at ff and 0.7 ps above the shortest open time at tt. read_fast_low_hot keeps the other three reads, each after the same two cycles as in read_sequence, in 9 cycles (95 ns in place of 145 ns), and takes the rows at 1.62 V and 85 C, including the new latch_open_fast_low_hot and output_held_fast_low_hot. read_sequence is unchanged, so the energy and trim benches that call it are too. At ss, 1.62 V and 85 C on the circuits of 322caba, the full sequence (`read_fast`, 6253 time points) against read_fast_low_hot (`read_fast_low_hot`, 3972 time points), every figure the short bench prints:

| figure | full sequence (14 cycles) | read_fast_low_hot (9 cycles) |
|---|---|---|
| read1_after_write_ns | 5.1875 | 5.1875 |
| read0_after_write_ns | 5.0036 | 5.0025 |
| read0_after_read_ns | 4.9457 | 4.9473 |
| read1_after_write_split_mv | 158.61 | 158.61 |
| read0_after_write_split_mv | 144.50 | 144.35 |
| read0_after_read_split_mv | 143.30 | 143.33 |
| split_mv | 143.30 | 143.33 |
| split_max_mv | 158.61 | 158.61 |
| read1_after_write_latch_margin_ns | 0.3012 | 0.3012 |
| read1_after_write_latch_open_ns | 1.5701 | 1.5695 |
| read1_after_write_output_held_ns | 2.3543 | 2.3563 |
| read0_after_write_latch_margin_ns | 2.8404 | 2.8403 |
| read0_after_write_latch_open_ns | 1.5663 | 1.5666 |
| read0_after_write_output_held_ns | 3.6135 | 3.6130 |
| read0_after_read_latch_margin_ns | 2.7801 | 2.7815 |
| read0_after_read_latch_open_ns | 1.5679 | 1.5677 |
| read0_after_read_output_held_ns | 3.6696 | 3.6683 |
| latch_margin_ns | 0.3012 | 0.3012 |
| latch_open_ns | 1.5663 | 1.5666 |
| output_held_ns | 2.3543 | 2.3563 |
| read1_after_write_done_lead_ns | 0.4640 | 0.4639 |
| read0_after_write_done_lead_ns | 0.5921 | 0.5921 |
| read0_after_read_done_lead_ns | 0.6441 | 0.6429 |
| done_lead_ns | 0.4640 | 0.4639 |
| read1_after_write_precharge_margin_ns | 4.4978 | 4.4979 |
| read0_after_write_precharge_margin_ns | 4.5003 | 4.5003 |
| read0_after_read_precharge_margin_ns | 4.4939 | 4.4936 |
| write1_cycle1_precharge_margin_ns | 1.3383 | 1.3383 |
| write0 precharge margin (cycle 6 of 14, cycle 4 of 9) | 1.3349 | 1.3349 |
| precharge_margin_ns | 1.3349 | 1.3349 |
| access_ns | 5.1875 | 5.1875 |
| trim_code | 0 | 0 |
| read1_after_write_lowest_bitline_v | 0.9332 | 0.9332 |
| read1_after_write_kick_mv | 119.70 | 119.72 |
| read0_after_write_lowest_bitline_v | 0.9805 | 0.9806 |
| read0_after_write_kick_mv | 23.05 | 23.05 |
| read0_after_read_lowest_bitline_v | 0.9883 | 0.9883 |
| read0_after_read_kick_mv | 20.17 | 20.17 |
| lowest_bitline_v | 0.9332 | 0.9332 |
| kick_mv (the full sequence's from its read of 1 after a read) | 121.11 | 119.72 |
| kick_split_mv | 104.59 | 104.61 |

Every kept figure agrees within 1.6 ps and 0.15 mV, except the read of 1's hold, 2.0 ps longer. kick_mv, which no row at 1.62 V and 85 C takes, came from a read that the short bench leaves out. The short bench's whole run took 181 s of CPU, where the full sequence's ngspice alone had taken 329 s of wall time on a busier machine.

### read_lp's maximum step

read_lp's reads resolve and reset in the first 12 ns of a 20 ns high phase and its two deselected cycles hold still, so at ss 1575 of its 8970 time points sat at the 100 ps cap, 120 to 190 in each 24 ns cycle. Most of the rest come at 5 to 20 ps steps on the edges of each cycle, about 640 points a read, which the step cap does not touch. read_lp was run on the circuits of 322caba at 100, 200 and 400 ps (`SRAM_BENCH_MAX_STEP`):

| corner, maximum step | access_ns | split_mv | split_max_mv | latch_margin_ns | latch_open_ns | output_held_ns | precharge_margin_ns | largest change of a per-read time / split against the row above | time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 100 ps | 5.0144 | 181.25 | 185.88 | 0.7917 | 0.9970 | 0.9081 | 0.8043 |  | 8677 | 350 |
| tt, 200 ps | 5.0137 | 181.42 | 185.72 | 0.7938 | 0.9960 | 0.9094 | 0.8043 | 6.9 ps / 0.55 mV | 7773 | 339 |
| tt, 400 ps | 5.0123 | 181.39 | 185.58 | 0.7954 | 0.9950 | 0.9082 | 0.8043 | 2.3 ps / 0.14 mV | 7360 | 331 |
| ss, 100 ps | 9.7417 | 190.45 | 194.78 | 1.7206 | 1.6309 | 1.6892 | 1.4340 |  | 8970 | 402 |
| ss, 200 ps | 9.7396 | 190.26 | 195.58 | 1.7200 | 1.6344 | 1.6878 | 1.4324 | 7.9 ps / 0.82 mV | 8259 | 365 |
| ss, 400 ps | 9.7401 | 190.26 | 193.78 | 1.7208 | 1.6326 | 1.6869 | 1.4325 | 13.3 ps / 1.80 mV | 7969 | 356 |

Halving 200 ps to 100 ps moves no printed time by more than 7.9 ps and no split by more than 0.82 mV at tt or ss, so read_lp now runs at a 200 ps cap (`LOW_POWER_MAX_STEP`, `SRAM_BENCH_LP_MAX_STEP` in `scripts/sram_bench.py`) with the timing setting's gear, reltol 1e-4 and chgtol 1e-14. A 400 ps cap was tried and not kept: against 200 ps at ss it moved the read of 1's split, and so split_max_mv, by 1.8 mV and the read of 0 after a write's times by up to 13.3 ps, since the low-power amplifier and its replica resolve slowly enough for the cap to set their steps. The cap saves 8 to 10% of read_lp's time points. read_fast keeps 100 ps; only 574 of its 7201 points sat at the cap at tt.

### Cost

In CI, read_fast runs at the five corners only, read_fast_low_hot at tt, ss and ff at 1.62 V and 85 C with 36% fewer time points than read_fast there, and read_lp with 8 to 10% fewer. On a machine where read_fast took 43 core-minutes (eight runs) and read_lp 31 (five), that is about 37 and 28 core-minutes, a saving of about 9 core-minutes of CI's 257 there (about 6 of 185 here). This estimate scales the recorded bench times by time points and was not measured in a CI run.
