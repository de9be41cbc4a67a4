# Block benches at the range crossings

The locked corners hold each process at one supply and temperature (ss at 1.62 V and -40 C, ff at 1.98 V and 85 C, sf and fs at 1.62 V and 85 C). The specification allows 1.62 to 1.98 V and -40 to 85 C, so each block's shortest bench is also run once at the crossings that the corners leave out. The two macro reads are run once more at slow and hot, where the kit's logic is slowest.

| Crossing | Process | Supply | Temperature | Why |
|---|---|---|---|---|
| slow and cold | ss | 1.62 V | -40 C | the same point as the locked ss corner, run again for one complete table |
| slow and hot | ss | 1.62 V | 85 C | the kit's logic, the cell's read current and the amplifier's tail are weakest here |
| fast and hot at low supply | ff | 1.62 V | 85 C | fast devices with the least headroom |
| slow NMOS, fast PMOS, cold | fs | 1.62 V | -40 C | the rsnm_mismatch process at the other end of the temperature range |

Each crossing keeps the resistor and capacitor corner of its process (high at ss, low at ff, nominal at fs).

The sa_offset and periphery benches and the macro reads simulate the drawn column as its capacitance-only extraction (build/layout/sram_column.gds). The cell, rsnm, row_decoder, delay_line and sense_enable benches, and every block of the macro reads other than the column, use the schematic.

## Running the crossings

The script runs every bench at every crossing, one bench at a time on two cores, and keeps each run's folder and output in build/crossings/. The benches need the drawn column, so build it first or let make do it:

```
make crossings
```

It exits non-zero if any run fails or misses a row. Each run is

```
signoff sim signoff/sram.toml BENCH --corner PROCESS --at vdd=SUPPLY --at temp=TEMPERATURE --samples N -j 2
```

with 30 mismatch samples for rsnm and none for the other benches. The script empties only the folders of its own runs, so the macro reads stay in build/crossings/ between runs. The whole script took 15 minutes on a machine that was running a full sign-off beside it, and half of that is the sense_enable bench. It is not part of CI.

The script was run again on 2026-12-26 at commit 213e7c3 (circuits of the clean-clone CI run at add2e99), with nothing uncommitted, while two full-netlist runs shared the machine, and a third time on 2026-12-26 at commit 53c919a (the wordline cut at the group enables, the read-done latch and the quarter-scale replica), beside the trim sweep. Every bench ran at every crossing and none missed a row in either run. The delay line's table is from the second run (it has not changed since); the row decoder's and the sense enable's are from the third. The cell, rsnm, sa_offset and periphery tables come from the first run, on 2026-12-25 at commit 6847497, starting at the UTC times given; those blocks have not changed since, and the second and third runs met every row there too. In the first run every run passed except periphery at slow and hot and at fast and hot at low supply, whose bench set-up was mended and rerun (see below).

## Bit cell (cell)

The write margin is the bitline level at which a stored 1 flips in a static sweep with the wordline on.

| Crossing | Read current (uA) | Write time (ns) | Write margin (mV) | Standby (nA) | Run |
|---|---|---|---|---|---|
| slow and cold | 60.46 | 0.346 | 479.6 | 0.0088 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 10:52 |
| slow and hot | 40.96 | 0.541 | 370.6 | 0.0160 | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 10:52 |
| fast and hot at low supply | 55.84 | 0.390 | 401.6 | 0.0278 | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 10:52 |
| slow NMOS, fast PMOS, cold | 62.38 | 0.349 | 402.6 | 0.0087 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 10:52 |

The lowest read current of all corners and crossings (41 uA) is at slow and hot, below the 43.3 uA of the locked fs corner. The bitline therefore builds its split most slowly there, and the trim codes of ss must hold at 85 C as well as at -40 C (see the macro reads below).

## Read noise margin (rsnm)

The rsnm row asks for at least 150 mV and the rsnm_mismatch row for at least 50 mV at mean minus 3 sigma.

| Crossing | RSNM (mV) | Sigma, 30 samples (mV) | Mean minus 3 sigma (mV) | Run |
|---|---|---|---|---|
| slow and cold | 499.6 | 5.49 | 478.7 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 30`, 10:52 |
| slow and hot | 498.6 | 4.71 | 479.5 | `--corner ss --at vdd=1.62 --at temp=85 --samples 30`, 10:53 |
| fast and hot at low supply | 476.3 | 4.61 | 457.3 | `--corner ff --at vdd=1.62 --at temp=85 --samples 30`, 10:53 |
| slow NMOS, fast PMOS, cold | 530.2 | 4.61 | 511.5 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 30`, 10:53 |

## Sense amplifier (sa_offset, extracted column)

These runs have no mismatch, so the offset is the systematic part alone. Only sa_offset gives the offset and the input pair's drain-source margin, so it runs beside periphery.

| Crossing | Offset, fast (mV) | Offset, low power (mV) | Pair margin (mV) | 100 mV split resolved, both modes | Run |
|---|---|---|---|---|---|
| slow and cold | -6.53 | 0.37 | 93.3 | yes | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 10:53 |
| slow and hot | -3.59 | 4.98 | 233.3 | yes | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 10:53 |
| fast and hot at low supply | -5.25 | 10.84 | 344.6 | yes | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 10:54 |
| slow NMOS, fast PMOS, cold | -4.08 | 2.58 | 340.9 | yes | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 10:54 |

Note that the low-power amplifier carries a systematic offset of 10.8 mV at fast and hot at low supply, close to the 12 mV that the sa_offset row allows for its sigma alone.

## Column periphery (periphery, extracted column)

The amplifier delays are taken from the tail enable to out at half supply with a 100 mV split. Cell write is from wr_en to the flip of row 31, and write held means that row 31 holds each written value while row 30 keeps its own.

| Crossing | Precharge (ns) | Bitline write (ns) | Cell write (ns) | Write held | Amplifier, fast (ns) | Amplifier, low power (ns) | Reads correct | Run |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.842 | 0.498 | 0.787 | yes | 2.295 | 5.758 | yes | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 12:41 |
| slow and hot | 0.773 | 0.521 | 0.951 | yes | 3.125 | 4.992 | yes | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 12:33 |
| fast and hot at low supply | 0.583 | 0.371 | 0.716 | yes | 1.826 | 2.057 | yes | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 12:36 |
| slow NMOS, fast PMOS, cold | 0.637 | 0.428 | 0.720 | yes | 1.857 | 3.449 | yes | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 12:42 |

This table is the rerun of 2026-12-25 (times UTC) after the bench's start-up was mended, with the same commands and `--out build/try/peri_*` instead of build/crossings, and the circuits of commit cbfdb13. In the first run of the script, at 6847497, the two hot runs failed in the bench's first step, which wrote 0 to all 32 rows at once with every wordline on: the write driver pulls only bl down and leaves blb floating, while the cells that came out of the operating point holding 1 pulled blb down through their own access devices, and at 85 C on the extracted bitlines blb reached 0 V first, so every row was left at 1 and the later write of 1 to row 31 found nothing to flip. No real access turns on more than one wordline, so the bench now starts rows 0 to 30 holding 0 and row 31 holding 1 by `.ic` and writes row 31 alone (doc/failures/periphery_bench_start_up.md). The two cold rows moved by at most 15 ps in the amplifier delays against the first run, and the hot rows' cell writes equal those of the scratch copy with row 31 written alone.

The extracted column makes the amplifier much slower than the schematic (fast mode at slow and hot: 3.126 ns extracted, 1.735 ns schematic). No row reads this delay directly. The macro reads below show what it leaves of the access time.

## Row decoder (row_decoder)

Run of 2026-12-26 (`make crossings`) on commit 53c919a, with cut_n on the group enables' three-high stacks; the bench holds cut_n at the supply, as through a write.

| Crossing | Decode (ns) | Wordline rise (ns) | Wordline fall (ns) | Highest unselected wordline (mV) | Access energy (pJ) | Run |
|---|---|---|---|---|---|---|
| slow and cold | 0.434 | 0.450 | 0.520 | 0.43 | 1.034 | `--corner ss --at vdd=1.62 --at temp=-40 --samples 0`, 05:19 |
| slow and hot | 0.425 | 0.443 | 0.507 | 0.62 | 1.085 | `--corner ss --at vdd=1.62 --at temp=85 --samples 0`, 05:19 |
| fast and hot at low supply | 0.303 | 0.334 | 0.388 | 0.85 | 1.203 | `--corner ff --at vdd=1.62 --at temp=85 --samples 0`, 05:20 |
| slow NMOS, fast PMOS, cold | 0.345 | 0.369 | 0.419 | 0.50 | 1.052 | `--corner fs --at vdd=1.62 --at temp=-40 --samples 0`, 05:20 |

The decode is 7 to 11 ps slower than in the first run (0.415 to 0.423 ns at ss then), since each predecoded group line now drives a 3.36 um device in place of 1.68 um, and the wordline rise 3 to 5 ps slower.

## Delay line (delay_line)

The delay line takes d0 from stage 4, then one tracking stage whose node discharges through a copy of the cell's read stack, one plain stage, and the trim stage, whose switched gate load sets the four codes. Run of 2026-12-26 (`make crossings`):

| Crossing | d0 (ns) | Tracking stage (ps) | dse, code 0 (ns) | dse, code 3 (ns) | Step (ps) | Tap fall (ns) | Energy (pJ) | Late tap (mV) |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.850 | 277.0 | 1.425 | 1.531 | 35.2 to 35.4 | 0.161 | 0.329 | 0.37 |
| slow and hot | 0.826 | 303.6 | 1.436 | 1.553 | 36.3 to 40.9 | 0.160 | 0.340 | 0.59 |
| fast and hot at low supply | 0.534 | 188.2 | 0.898 | 0.962 | 19.1 to 22.8 | 0.116 | 0.344 | 0.53 |
| slow NMOS, fast PMOS, cold | 0.652 | 221.7 | 1.116 | 1.210 | 30.8 to 32.1 | 0.131 | 0.333 | 0.52 |

The tracking stage is 10% slower at slow and hot than at slow and cold, where a plain stage (128 against 130 ps) hardly moves. In the first run, with ten plain stages before d0 and three before the trim stage, dse at code 0 came 0.02 ns earlier at slow and hot than at slow and cold, while the cell's read current drops by a third there.

## Sense enable (sense_enable)

The bench drives 32 amplifiers at the far end of the tail nets, each reading 1 and then 0 at a 100 or 250 mV split, through the output latches. The tail delay is from dse to the tail at half supply, the worse of the two modes. dlat is timed from dse, and the latch margin is from the last amplifier output crossing half supply to dlat rising. The read-done latch ends dlat after its pulse and turns the tail off; the pulse and the tail's fall after dlat's are the shorter and the longer of the two reads, and the bits are checked after each clock's fall. Runs of 2026-12-27 on commit fcd5548, the sense_enable bench alone with the same `signoff sim` command that `make crossings` gives it:

| Crossing | Tail (ns) | Amplifier, fast (ns) | Amplifier, low power (ns) | dlat, fast (ns) | dlat, low power (ns) | Latch margin, fast (ns) | Latch margin, low power (ns) | dlat pulse, fast / low power (ns) | Tail off after dlat (ns) | Bits latched wrong |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.193 | 1.152 | 2.995 | 2.167 | 7.865 | 0.823 | 4.481 | 1.697 / 1.701 | 0.696 | 0 |
| slow and hot | 0.185 | 1.569 | 3.639 | 2.639 | 8.698 | 0.886 | 4.226 | 1.618 / 1.616 | 0.639 | 0 |
| fast and hot at low supply | 0.140 | 0.903 | 0.715 | 1.537 | 2.879 | 0.495 | 1.781 | 0.957 / 0.966 | 0.441 | 0 |
| slow NMOS, fast PMOS, cold | 0.154 | 0.915 | 1.315 | 1.675 | 4.315 | 0.607 | 2.848 | 1.283 / 1.291 | 0.517 | 0 |

The bench's amplifiers are the schematic, with fixed bitline levels, so its amplifier delays are shorter than those of the periphery bench on the extracted column. The tail delay is 4 to 6 ps longer than in the first run (0.179 to 0.187 ns), from the read-done latch's gates on dse and the static enables' new nand. The low-power amplifier and dlat come earlier than in the first run, because the tails now turn off after each read and the amplifiers start every read from their idle reset.

## Macro reads at slow and hot

The fast reads at ss, 1.62 V and 85 C are now rows of the sign-off, with tt and ff at the same point (split_at_tail_fast_low_hot, split_at_tail_fast_max_low_hot, fast_access_low_hot, latch_open_fast_low_hot, output_held_fast_low_hot). In the clean-clone CI run at add2e99 read_fast gave 5.145 ns and a split of 137.1 to 152.5 mV at ss (the datasheet has all three). Since 2026-12-26 the rows take read_fast_low_hot, the three of read_fast's timed reads that set them (`doc/convergence.md`). The first run's reads, below, were on the circuits of 6847497, before the tracking stage.

Both reads ran once at ss, 1.62 V and 85 C on 2026-12-25 at commit 6847497, one after the other, on the critical-column netlist with the extracted column and every other block as schematic. They take the trim code of ss from trim.toml (0 in both modes). Each took 3 to 4 minutes and 1.2 GB:

```
signoff sim signoff/sram.toml read_fast --corner ss --at vdd=1.62 --at temp=85 --out build/crossings/read_fast_slow_hot
signoff sim signoff/sram.toml read_lp --corner ss --at vdd=1.62 --at temp=85 --out build/crossings/read_lp_slow_hot
```

| Figure | Fast | Low power | Row limit |
|---|---|---|---|
| Access (ns) | 5.690 | 11.587 | at most 6 fast, at most 20 low power |
| Split at the tail, smaller (mV) | 89.15 | 88.47 | at least 100, fast only |
| Split at the tail, larger (mV) | 92.16 | 92.57 | at most 250, fast only |
| Latch margin (ns) | 0.507 | 2.597 | above 0 |
| Precharge margin (ns) | 1.236 | 1.236 | above 0 |
| d0 margin (ns) | 0.387 | 0.389 | at least 0.1, fast only |
| Bits of row 31 lost (disturb) | 0 | 0 | 0, fast only |
| CPU (s) | 198 | 235 | |
| Run (UTC start) | 11:07 | 11:11 | |

The fast read meets its access, latch, precharge, d0 and disturb rows at slow and hot but misses split_at_tail_fast, with 89.2 mV against 100 mV. Code 0 of ss was chosen at ss and -40 C, where the trim bench gives 143 mV. At 85 C the cell reads 41 uA instead of 60 uA while the delay line keeps its timing, so the same code senses a smaller split. The read still returns the right data, and the access time leaves 0.31 ns under the 6 ns limit. The low-power read meets its access, latch and precharge rows. Its split of 88.5 mV has no row of its own, but it is below the 100 mV that trim.toml aims at in both modes.

One code per process must hold from -40 to 85 C, so the ss codes have to be chosen at slow and hot as well. Code 1 gives 191 mV (fast) and 201 mV (low power) on the trim bench at ss and -40 C, inside the 250 mV limit, but it has not been run at slow and hot.
