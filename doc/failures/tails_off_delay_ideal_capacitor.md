# Tails-off delay set by a plain capacitor

The read-done latch in cells/sense_enable.spice turns the tails off through two minimum inverters (xtod1 and xtod2), so the output latches close before the amplifiers reset. Part of that delay came from `ctod1 off_d1 vss 5f`, a plain SPICE capacitor between the two inverters. It was no wire estimate, as nothing drawn would put 5 fF on a local node between two minimum inverters, and the kit has devices for it. The benches passed because they simulated the ideal capacitor as written, and no check looked for one.

Without ctod1 the tails turned off 102 ps sooner after dlat's fall at tt (337 against 439 ps, tail_off of the sense_enable deck), and sa_out31 held for less time after the output latches closed.

Cause: a delay trimmed with an ideal element on the schematic, never replaced by a device.

Fix: the load is the gate of a 1/0.9 nfet_01v8 with its source, drain and body on vss, like the cell's other delay loads (commit fcd5548). On the sense_enable deck, run by hand at eight supply, temperature and process points, the tails-off delay is within 8 ps of the old one everywhere: +0.3 ps (tt), +3.9 (ff), -7.2 (ss), +3.4 (fs), +0.8 (ss, 1.62 V, 85 C) and -0.2 ps (ff, 1.98 V, -40 C). The sizes tried were nfet 1/0.5 (38 ps short at tt), 1/0.85 (16 ps short at ss) and 1/1 (9 to 10 ps long), and a pfet 1/0.85 to vdd, whose delay moved from 0 at tt to -40 ps at ss. At ff, `signoff sim signoff/sram.toml read_lp --corner ff` then gave sa_out31 held 0.7177 ns after the close (0.713 ns before), read_fast 1.4871 ns (1.481) and read_fast_low_hot 1.8613 ns (1.859), with the open times, access, splits and precharge margins unchanged. `tests/test_cell_capacitors.py` now fails on any plain capacitor in cells/ that its name, its own comment or the comment heading its group does not call wiring.

In the clean-clone CI run at ce834dd every row held where it held before. Against the run at b50b485, sa_out31's hold moved by -8 to +6 ps (least 0.718 ns, ff, low power) and the open time by 3 ps at most. The least split at ss fell from 184.6 to 183.2 mV, in the read of 0 that follows a read, whose tails turn off 7 ps sooner there; read_fast at ss on the same tree with ctod1 restored gave 184.61 mV (2026-12-27). The model's mismatch samples of the macro read came out different: sample 1's column split fell by 13 to 17 mV at every corner (least 109.4 mV, sf), while the offset and cell-current ensembles, in decks without sense_enable, did not move. That fits the added transistor shifting the mismatch draws of every device after it in the netlist. Every failure probability stayed below 1e-43.

The standby figure rose from 69.0 to 70.2 uA, 1.7%, under the tenth that would have ruled the change out. The leakage bench leaves the write-data latches, which have no reset, and the cells to its operating point. With xctod1 every din_q settled at 1 and 41 cells of the critical row and column at the other value. The same bench with ctod1 in its place gave 69.0 uA, and the block breakdown, which sets each block's inputs, moved by 0.01 uA (runs of 2026-12-27 at ff). signoff/pending's standby row gives both figures.
