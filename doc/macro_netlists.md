# Macro netlists

`scripts/make_netlists.py` types out three netlists of the macro from the blocks in `cells/` and the synthesised logic. Only the full netlist holds every cell; the other two keep the cells that set the read timing and replace the rest with loads that weigh as much as the drawn array.

| netlist | contents | used by |
|---|---|---|
| `sram_macro_column.spice` | column 31 as the drawn column's extraction, and the other 31 columns as loads on the wordlines and the shared nets | read_fast, read_lp, array (column run), model |
| `sram_macro_critical.spice` | row 31 in all 32 columns: column 31 extracted, the other 31 as `sram_column_lumped` | energy, energy_lp, array (row run), leakage |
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

## Full netlist against the critical-column netlist

The full netlist is run outside CI by the full_netlist bench, which `make full-netlist` starts at each corner in turn (`FULL_CORNERS=tt` limits it to one). The bench reads 1 and 0 on row 31 right after a write of the opposite word, and 0 after a deselected cycle, in fast mode at a 10 ns cycle, with every bit of the word moving in each timed read. It runs the sequence on the full netlist and then on the critical-column netlist that read_fast uses, and prints the slowest bit of each, the tail enable at column 31 and the difference. The full netlist takes about 8.6 GB and 25 minutes of one core, so run it with no other whole-macro simulation beside it.

It was run on 2026-12-26 at ss and ff on the circuits of this release (commit 8a687f5: the wordline cut at the group enables, the read-done latch and the quarter-scale replica; trim codes of trim.toml), the two runs at once (`signoff sim signoff/sram.toml full_netlist --corner ss --out /tmp/full_ss`, the same at ff). A first ss run beside the ff one was killed by the kernel for memory while a model bench ran too, and was run again. tt was not run on these circuits; sf and fs are below. An earlier pair at tt and ss, on commit 213e7c3 (the circuits of the clean-clone CI run at add2e99, before the cut moved and before the read-done latch), is kept below it.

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
