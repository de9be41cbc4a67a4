# Integration settings of the macro benches

Every macro transient (array, array_full, read_fast, read_lp, energy and trim in `scripts/sram_bench.py`) runs with the gear method, reltol 1e-4, the simulator's default chgtol of 1e-14 and a maximum step of 100 ps. The array benches run at reltol 1e-3 (see below). The settings sit in one place at the top of `scripts/sram_bench.py`.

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

The array benches judge an error count, read 20 ps before the clock falls, about 2 ns after dout has settled. They run at reltol 1e-3, because the critical-column run alone took 28 minutes at reltol 1e-4 on the schematic column (`doc/failures/array_bench_cost.md`). Its error count was 0 at reltol 1e-4 in that run (tt, scratch run of 2026-12-25 with an interim sense enable, not kept) and 0 at reltol 1e-3 in the CI runs named in the README. No timing figure is taken from the array benches.
