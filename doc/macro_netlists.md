# Macro netlists

`scripts/make_netlists.py` types out five netlists of the macro from the blocks in `cells/` and the synthesised logic. Only the full netlist holds every cell; the others keep the cells that set the read timing and replace the rest with loads that weigh as much as the drawn array.

| netlist | contents | used by |
|---|---|---|
| `sram_macro_column.spice` | column 31 as the drawn column's extraction, and the other 31 columns as loads on the wordlines and the shared nets | array (column run) |
| `sram_macro_reads.spice` | the critical-column netlist with the row decoder of rows 0 to 7 and 24 to 31 only (below) | read_fast, read_lp, model, model_split, the critical half of full_netlist, trim benches |
| `sram_macro_critical.spice` | row 31 in all 32 columns: column 31 extracted, the other 31 as `sram_column_lumped` | energy, energy_lp, leakage |
| `sram_macro_row_run.spice` | the critical-row netlist with the row decoder of rows 24 to 31 only (below) | array (row run) |
| `sram_macro.spice` | all 32 columns as the drawn column's extraction, 1024 cells | full_netlist, outside CI |

Run `make netlists` after a block changes. Sign-off compares the committed netlists with fresh ones.

## Wiring of the lumped columns

A lumped column holds the cell of row 31, its precharge, write driver and amplifier as schematics, and the other 31 cells of each bitline as one held-off access device. Every lumped column, and every load column of the critical-column netlist, also carries the wiring that the drawn column's extraction puts on each net. The figures come from `layout/column_wiring.tsv`, which `make column-wiring` writes from `signoff extract signoff/sram_column.toml sram_column`: each net's figure is the sum of every extracted capacitor on it, to any other net, placed to ground. The inner nets of the amplifier, the write driver and the cell go on copies of those blocks (`sense_amp_wired`, `write_driver_wired`, `sram_cell_wired`) that the generator writes into the netlist.

The table was generated on 2026-12-25 from the layout of commit 0d4572c (`make column-wiring`). The figures per column:

| net | wiring (fF) | where it goes |
|---|---|---|
| bl, blb | 22.89, 21.62 | lumped column |
| out1, mirror, tail (amplifier) | 12.11, 11.54, 4.69 | lumped column, inside `sense_amp_wired` |
| out | 8.47 | lumped column |
| din | 9.67 | lumped column |
| write driver's inner nets | 9.0 to 11.3 each | lumped column, inside `write_driver_wired` |
| tail_fast, tail_lp | 9.64, 9.28 | lumped column, or 31 times on the net in the critical-column netlist |
| wr_en, pre_n | 8.91, 0.39 | as the tails |
| wordline | 1.70 (row 31), 1.70 to 1.88 (mean 1.87) | lumped column for row 31; 31 times each row's own figure on every other wordline |

Over 31 lumped columns this adds 299 fF to tail_fast, 288 fF to tail_lp and 53 fF to wordline 31.

## Row wires

32 columns at the 8.16 um pitch make a row 261 um wide. Each wordline is the drawn met1 strap, 0.28 um wide across the pitch, which at the kit's nominal 0.124 ohm per square is 3.61 ohm a pitch and 115.6 ohm over the row. Its capacitance is already in the columns' wiring, so the netlists give each wordline the strap's resistance alone, between the driver and the columns. The resistance lies in front of all 32 columns, which makes the far end later than a distributed line would, by up to half the product of the resistance and the row's load (about 10 ps on a wordline).

The buses along the row (tail_fast and tail_lp in `cells/sense_enable.spice`, and pre_n, wr_en and latch_en in the netlists) are not drawn yet. Each is taken as the same strap over 32 pitches: 115.6 ohm with the mean wordline capacitance of 32 pitches, 59.8 fF, split into a pi section. The wordline replica (`cells/wordline_replica.spice`) is a quarter-scale copy of a macro wordline from the group enable on: 462.4 ohm and 14.95 fF at its far end, a quarter of the access gates and of every driver, so its stage delays and its strap's RC are a real wordline's for a quarter of the charge. `tests/test_column_wiring.py` checks these hand-written figures against the committed table.

## Tail drivers

With the columns' wiring, each tail carries about 0.5 pF at its far end (308 fF of column wiring, 60 fF of bus and the gates of 32 amplifiers and the replica), about 3.5 times the load that the 6 um driver was sized for. The output stage of each tail driver is now 30 um (pfet) and 12 um (nfet), and its NAND has a 4 um nfet on dse over an 8 um nfet on the static enable, so dse's load grows by 2 um of gate a driver. The read-done latch adds 0.84 um of gate on dse (its minimum clear devices), and its enables reach the drivers' 8 um nfets through their own nand and inverter.

## The read netlist

The read benches select rows 31, 30 and 0 only, which lie in the row decoder's groups 3 and 0. The decoders of groups 1 and 2 are never selected in them, so none of their NAND4 outputs and none of the sixteen wordline drivers of rows 8 to 23 ever switches, yet in the critical-column netlist the simulator evaluates all 256 of those devices (80 in each of the two decoders, 96 in the drivers) at every iteration; the read netlist puts 28 lumped gates in their place, 228 devices fewer. `sram_macro_reads.spice` is the critical-column netlist with `row_decoder_reads` in place of `row_decoder`: groups 1 and 2 take `decoder_3to8_unselected`, which keeps each decoder's twelve address-buffer devices as drawn and lumps the gates that those buffers and the enable drive into one kit device a net; the drivers of rows 8 to 23 are left out, and their wordlines are held at ground through 131 ohm, the on-resistance of the driver's held-on 6/0.15 pull-down at tt (1.8 V, 50 mV across it). Everything else, the shared nets and their loads included, is the critical-column netlist line for line, which `tests/test_read_netlist.py` checks, with the rows kept and left out. The two reduced blocks are typed out of `cells/` into each run's folder when the deck is written (`make_netlists.read_decoder_text`), so a change to the row decoder, or a planted fault in it, reaches the read benches without `make netlists` (`doc/failures/read_netlist_decoder_copy.md`); the committed `sram_macro_reads.spice` holds the rest. `sram_bench.simulate` refuses a sequence that selects another row on the read netlist, so the array's column run, which reads every row, keeps the critical-column netlist. Splitting that run in two halves, each on a read netlist with its own rows' decoder groups, was tried on 2026-12-26 and not kept: the first half (67 cycles at tt, beside the CI run of fd895f2) took 325 s, 4.85 s a cycle against 4.88 s for the whole run on the critical-column netlist in the CI run at 647515c, since the array's setting uses device bypass, which already skips devices that hold still.

On 2026-12-26 read_fast at tt and ss and read_lp at ss ran on both netlists with the same circuits (commit 0b59036's, the read netlist from the working tree and the column netlist from a worktree of 0b59036; ss pairs run at the same time, `signoff sim signoff/sram.toml read_fast --corner ss --out DIR`, and the same for the others; the tt column run is the one of the morning):

| figure | read_fast tt, column / read netlist | read_fast ss | read_lp ss |
|---|---|---|---|
| access (ns) | 3.1620 / 3.1613 | 4.8302 / 4.8296 | 9.7486 / 9.7417 |
| largest change of any of the five reads' access (ps) | 0.7 | 2.4 | 6.9 |
| d0 margin (ns) | 2.3298 / 2.3297 | 1.2000 / 1.1997 | 1.1990 / 1.1998 |
| split at the tail, least / greatest (mV) | 178.17 / 177.99, 194.16 / 194.07 | 184.81 / 185.69, 203.70 / 202.65 | 190.74 / 190.45, 195.88 / 194.78 |
| latch margin (ns) | 0.2567 / 0.2566 | 0.5569 / 0.5569 | 1.7218 / 1.7206 |
| latch open (ns) | 0.9953 / 0.9953 | 1.6294 / 1.6321 | 1.6347 / 1.6309 |
| sa_out held (ns) | 2.1520 / 2.1518 | 3.0679 / 3.0036 | 1.7417 / 1.7407 |
| lowest read bitline (V) | 0.9069 / 0.9072 | 0.6215 / 0.6220 | 0.6089 / 0.6102 |
| ngspice time (s) | 293 / 274 | 317 / 269 | 373 / 323 |

Every half-supply crossing of sa_out31, latch_en, tail_fast and dlat in read_fast at ss moved by 7 ps at most. The one larger change, sa_out held at ss (64 ps on 3.0 ns), is taken at the first time point after the latch closes at which sa_out has left its level by a tenth of the supply, with no interpolation, while sa_out drifts slowly as the amplifier resets, so it moves by about a time step. The model bench at tt (plain run and two mismatch samples, `signoff sim signoff/sram.toml model --corner tt --samples 2`) gave the same access figures to 0.6 ps and its split model to 0.1 mV on plain models; in the mismatch samples the cells and amplifiers of column 31 draw other mismatch values, since the netlist holds fewer devices before them, so sample 1's column split moved from 173.5 to 164.6 mV and sample 2's from 176.2 to 180.5 mV, as two other draws would; the offset ensembles, in their own deck, are unchanged. In a controlled pair run by hand at once on the tt read_fast deck (145 ns), a first and cruder reduction, with groups 1 and 2's decoders removed outright, took 199 s of analysis against 250 s; the netlist as built keeps their address buffers and lumped gates, and in the ss pairs above it took 15% (read_fast) and 13% (read_lp) less time.

## The row-run netlist

The array's row run writes row 30 and reads row 31 only, both in the row decoder's group 3, so on the critical-row netlist the decoders of groups 0 to 2 and the 24 wordline drivers of rows 0 to 23 never switch. `sram_macro_row_run.spice` is the critical-row netlist with `row_decoder_row_run` in place of `row_decoder`, built as the read netlist's decoder is: groups 0 to 2 take `decoder_3to8_unselected`, their drivers are left out and their wordlines are held at ground through 131 ohm, and group 3 is kept as drawn. The row run then evaluates 342 fewer transistors (4587 against 4929, counted through the kit cells). `sram_bench.simulate` refuses a sequence that selects a row outside group 3 on this netlist, and `tests/test_read_netlist.py` checks that it differs from the critical-row netlist in its decoder only. doc/convergence.md compares the array runs on both netlists.

## Full netlist against the critical-column netlist

The runs below compared the full netlist with the critical-column netlist, before the read netlist took its place in read_fast and in this bench's second half; the read netlist reads within 7 ps of the critical-column netlist (above).

The full netlist is run outside CI by the full_netlist bench, which `make full-netlist` starts at each corner in turn (`FULL_CORNERS=tt` limits it to one). The bench reads 1 and 0 on row 31 right after a write of the opposite word, and 0 after a deselected cycle, in fast mode at a 10 ns cycle, with every bit of the word moving in each timed read. It runs the sequence on the full netlist and then on the critical-column netlist that read_fast uses, and prints the slowest bit of each, the tail enable at column 31 and the difference. The full netlist takes about 8.6 GB and 25 minutes of one core, so run it with no other whole-macro simulation beside it.

It was run on 2026-12-26 at ss and ff on the circuits of this release (commit 8a687f5: the wordline cut at the group enables, the read-done latch and the quarter-scale replica; trim codes of trim.toml), the two runs at once (`signoff sim signoff/sram.toml full_netlist --corner ss --out /tmp/full_ss`, the same at ff). A first ss run beside the ff one was killed by the kernel for memory while a model bench ran too, and was run again. sf, fs and tt are below. An earlier pair at tt and ss, on commit 213e7c3 (the circuits of the clean-clone CI run at add2e99, before the cut moved and before the read-done latch), is kept below it.

| figure | ss, full netlist (slowest of 32 bits) | ss, critical-column netlist (bit 31) | ff, full netlist | ff, critical-column netlist |
|---|---|---|---|---|
| read of 1 after a write (ns) | 4.8419 (bit 0) | 4.8302 | 2.3663 (bit 6) | 2.3638 |
| read of 0 after a write (ns) | 4.6808 (bit 0) | 4.6765 | 2.3087 (bit 1) | 2.3077 |
| read of 0 after a deselected cycle (ns) | 4.6717 (bit 0) | 4.6713 | 2.3037 (bit 1) | 2.3033 |
| access, worst of the three reads (ns) | 4.8419 | 4.8302 | 2.3663 | 2.3638 |
| full netlist minus critical-column netlist (ns) | 0.0117 (0.2%) | | 0.0025 (0.1%) | |
| tail enable at column 31, read of 1 after a write (ns) | 2.014 | 2.020 | 1.026 | 1.028 |
| CPU time (s) | 1566.3 | 188.1 | 1504.4 | 156.1 |

The full netlist reads 12 ps (ss) and 3 ps (ff) slower than the critical-column netlist that read_fast uses, within 0.3%. The critical-column access equals read_fast's in the CI runs (4.8302 and 2.3638 ns).

At sf and fs, run the same way at once after the CI run at d183ed4 (commit 8a687f5's circuits):

| figure | sf, full netlist (slowest of 32 bits) | sf, critical-column netlist (bit 31) | fs, full netlist | fs, critical-column netlist |
|---|---|---|---|---|
| read of 1 after a write (ns) | 4.0362 (bit 1) | 4.0308 | 4.0379 (bit 0) | 4.0343 |
| read of 0 after a write (ns) | 3.8822 (bit 6) | 3.8829 | 3.9095 (bit 1) | 3.9079 |
| read of 0 after a deselected cycle (ns) | 3.8746 (bit 2) | 3.8746 | 3.8928 (bit 2) | 3.8925 |
| access, worst of the three reads (ns) | 4.0362 | 4.0308 | 4.0379 | 4.0343 |
| full netlist minus critical-column netlist (ns) | 0.0054 (0.1%) | | 0.0036 (0.1%) | |
| CPU time (s) | 1538.9 | 168.4 | 1487.5 | 165.9 |

At tt, run alone on 2026-12-26 at commit 0b59036 (the same circuits as 8a687f5; `signoff sim signoff/sram.toml full_netlist --corner tt --out /tmp/full_tt`, beside single-column benches only):

| figure | tt, full netlist (slowest of 32 bits) | tt, critical-column netlist (bit 31) |
|---|---|---|
| read of 1 after a write (ns) | 3.1666 (bit 0) | 3.1620 |
| read of 0 after a write (ns) | 3.0673 (bit 0) | 3.0679 |
| read of 0 after a deselected cycle (ns) | 3.0622 (bit 0) | 3.0619 |
| access, worst of the three reads (ns) | 3.1666 | 3.1620 |
| full netlist minus critical-column netlist (ns) | 0.0046 (0.1%) | |
| tail enable at column 31, read of 1 after a write (ns) | 1.327 | 1.328 |
| CPU time (s) | 1467.4 | 209.5 |

So on this release's circuits the full netlist reads 3 to 12 ps slower than the critical-column netlist at all five corners, within 0.3%; at tt the critical-column access equals read_fast's in the CI run at d183ed4 (3.162 ns).


On commit 213e7c3:

| figure | tt, full netlist (slowest of 32 bits) | tt, critical-column netlist (bit 31) | ss, full netlist | ss, critical-column netlist |
|---|---|---|---|---|
| read of 1 after a write (ns) | 3.1376 (bit 3) | 3.1337 | 4.8098 (bit 1) | 4.7872 |
| read of 0 after a write (ns) | 3.0378 (bit 4) | 3.0379 | 4.6439 (bit 0) | 4.6434 |
| read of 0 after a deselected cycle (ns) | 3.0319 (bit 1) | 3.0318 | 4.6331 (bit 0) | 4.6366 |
| access, worst of the three reads (ns) | 3.1376 | 3.1337 | 4.8098 | 4.7872 |
| full netlist minus critical-column netlist (ns) | 0.0039 (0.1%) | | 0.0225 (0.5%) | |
| tail enable at column 31, read of 1 after a write (ns) | 1.319 | 1.321 | 2.007 | 2.005 |
| CPU time (s) | 1560.8 | 175.6 | 1710.3 | 181.6 |

There the full netlist read 4 ps (tt) and 23 ps (ss) slower, against 0.44 ns before the lumped columns carried the drawn column's wiring. The slowest bit of the full netlist is a low-numbered one, nearest the row decoder and the control, while the critical-column netlist holds bit 31 alone. An earlier run at tt on 2026-12-25 (commit da6160b, before the read wordline was cut at dse and before the access latches) gave 3.7244 against 3.7174 ns.

## Read figures on the heavy netlists

read_fast and read_lp read 1 and 0 on the critical cell right after a write of the opposite word to another row and right after a read of it, and read 0 after a deselected cycle, which is also the first access after reset or a mode change. Each timed read moves dout, since the read before it gave the other value. Besides the access time, split, latch margin, d0 margin and precharge margin, both benches print two figures of the floating bitlines, worst over the five timed reads:

| figure | meaning |
|---|---|
| lowest_bitline_v | lowest level of bl31 or blb31 from the clock's rise to its fall |
| kick_mv | largest move of the split, or of bl31 or blb31, from wordline 31 falling below 10% until the clock falls |
| kick_split_mv | the same for the split alone |

Both need the read wordline to fall within the high phase, and the bench fails when it does not. The datasheet gives both at every corner, from the CI run.

The large kicks are all in reads of 1, and they are a fall of the high bitline, bl. When the amplifier resolves to 1, out1 and the tail node fall to about 20 mV, the bl-side input device goes deep into triode, and the charge of its channel comes from the floating bl. In reads of 0 the high bitline is blb, on the diode side of the mirror, whose node stays near vdd minus the mirror's gate-source voltage, and the kick stays under 20 mV. The kick comes after the amplifier has resolved, so it cannot change the read.

## Read energy

The energy and energy_lp benches integrate the supply current of the macro over one read cycle of the critical row, a read of 1s right after writes of 1s to row 31 and 0s to row 30, on the critical-row netlist. All 32 columns are simulated (column 31 extracted, the other 31 lumped with the drawn column's wiring), so the figure is the whole word's and is not scaled. Each bench prints the energy of the high phase (clock rise to fall) and of the low phase besides the total. The datasheet gives the figures of the CI run.
