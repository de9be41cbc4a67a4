# Integration settings of the macro benches

Every macro transient (array_converged, read_fast, read_lp, energy and trim in `scripts/sram_bench.py`) runs with the gear method, reltol 1e-4, the simulator's default chgtol of 1e-14 and a maximum step of 100 ps. The array bench of CI runs looser (see below). The settings sit in one place at the top of `scripts/sram_bench.py`.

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

The model bench's read on the critical column runs at the timing benches' setting, and its stage decks (the delay line, sense enable, amplifiers and output latches without the array) use the same method, reltol and 100 ps maximum step. Its offset ensemble sweeps blb over 160 mV each way in 200 ns at a 2.5 ns maximum step. The run below halves every maximum step at once (`SRAM_BENCH_MAX_STEP=50e-12 MODEL_BENCH_SWEEP_STEP=1.25e-9 signoff sim signoff/sram.toml model --corner tt`, 2026-12-25, against the same command without the variables). Both runs predate three later changes: the routed clock tree in place of two clock-buffer levels, the plain run's column reads after a read instead of right after a write, and the sweep's 200 mV in 350 ns a direction, now 160 mV in 200 ns.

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

Faster sweeps move the offsets by little. At tt, sample 1, the ensemble gave a mean and sigma of -3.542 and 7.894 mV swept 300 mV each way in 600 ns at a 2 ns step, -3.552 and 7.892 mV at 200 mV in 350 ns, and -3.594 and 7.895 mV at 200 mV in 250 ns. At ss, sample 1, 160 mV in 200 ns gave -5.882 and 8.484 mV against -5.902 and 8.484 mV at 200 mV in 250 ns (runs of 2026-12-25).

## The offset benches, shortened for CI's budget

sa_offset (`benches/sa_offset.sp`, 30 mismatch samples at each of five corners, 150 runs in CI) swept blb 300 mV up and down in 1.5 us a direction with the fast tail and in 3 us with the low-power tail, at a 2 ns maximum step. On 2026-12-26 the sweeps were halved to 0.75 and 1.5 us, and the step then doubled to 4 ns. Each change was run at tt and ss with the same 30 seeds (`signoff sim signoff/sram.toml sa_offset --corner tt,ss -j 2 --out DIR`; the old deck from a worktree of commit 0b59036, the others from the working tree on the same circuits), and compared sample by sample:

| deck | offset sigma, tt (mV) | offset sigma, ss (mV) | low-power offset sigma, tt / ss (mV) | largest change of a sample's offset, fast / low power (mV) | CPU for both corners (min) |
|---|---|---|---|---|---|
| sweeps 1.5 and 3 us, 2 ns step (before) | 6.8781 | 7.1803 | 7.29 / 7.37 | | 6.4 |
| sweeps 0.75 and 1.5 us, 2 ns step | 6.8785 | 7.1763 | 7.28 / 7.35 | 0.08 / 0.27 against the row above | 4.2 |
| sweeps 0.75 and 1.5 us, 4 ns step (sa_offset now) | 6.8765 | 7.1753 | 7.28 / 7.35 | 0.05 / 0.03 against the row above | 2.6 |

Halving the sweep time moved each direction's crossing by about 1 mV (fast) and 2 mV (low power), the amplifier's lag, which cancels in the mean of the two directions; the input pair's margin, read on the up sweep, moved by 3 mV (it is printed, not judged). Halving the new deck's 4 ns step to 2 ns moved no sample's offset by more than 0.05 mV. Every sample still resolved the 100 mV splits in both modes.

The model bench's offset ensemble (16 amplifiers, each in its own extracted column, 160 mV each way in 200 ns) now runs with device bypass, which skips the 512 cells that hold still with their wordlines low. On the ensemble of tt sample 1 (scratch runs by hand of the bench's offsets deck of 2026-12-26, /tmp/offb, not kept) it moved no offset by more than 3 uV, and took 46 s of CPU against 56 s. Halving that sweep's time instead was tried and not taken: it moved every amplifier's offset by 0.18 to 0.23 mV the same way, so the ensemble's mean by 0.21 mV.

## The leakage bench's settling

The leakage bench averages the macro's supply current over the end of a transient with every input at its standby level. A run at ff (85 C) on 2026-12-26 at commit 53c919a's circuits, with three more averaging windows added to a copy of `benches/leakage.sp` (`signoff sim signoff/sram.toml leakage --corner ff`, 120 ns, 5.7 minutes), gave:

| window (ns) | macro current (uA) |
|---|---|
| 30 to 45 | 70.1412 |
| 40 to 60 | 70.1413 |
| 60 to 90 | 70.1453 |
| 90 to 120 | 70.1439 |

The four agree within 0.01%, so the bench now stops at 60 ns and averages from 40 to 60 ns, in place of 120 ns and 90 to 120 ns. The single cell's own current, which the bench scales by 961, was not compared by window: in the clean-clone CI run at d183ed4 the cells' share came out 0.04 uA against 0.07 uA at baa2598 (120 ns), and the macro's standby figure 70.17 against 70.24 uA, 0.1% apart. The bench took 4.7 minutes in that run against 5.3 minutes at baa2598, on a machine that ran every other bench slower than at baa2598.
