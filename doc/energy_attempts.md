# Low-power read energy attempts

The project row read_energy_lp (signoff/sram.toml) asks a low-power read of one word at its 24 ns cycle, at tt, to cost at most 8.7 pJ, half of the fast read of the review's run (17.37 pJ). energy_lp measures the supply charge of a read of 1s in all 32 bits right after writes of the opposite words, on the critical-row netlist (all 32 columns, each lumped column with the drawn column's wiring), over the read cycle's high phase and its low phase. A limit still missed after three recorded attempts stays pending with its best figure.

## Attempts

Every figure is `signoff sim signoff/sram.toml energy_lp --corner tt` (and `energy` for the fast mode), run on 2026-12-26 on the commit given; the first row is the clean-clone CI run of that day at add2e99.

| Attempt | Change | Low power, high + low phase (pJ) | Low power (pJ) | Fast (pJ) | Commit |
|---|---|---|---|---|---|
| 0 | Read wordline cut through the control logic's row_q (issue 12, part 2) | 11.11 + 8.90 | 20.01 | 19.00 | add2e99 |
| 1 | Wordline cut at the row decoder's group enables, from the tail drivers' nands (cut_n): the wordline falls about 0.3 ns after the tail instead of 0.7 ns, and the lowest read bitline at tt is 0.87 V instead of 0.39 V | 11.18 + 8.01 | 19.19 | 18.41 | 4d1e39e |
| 2 | Read-done latch in sense_enable: dlat sets it, it ends dlat (closing the output latches) and then turns the tails off, so the amplifiers stop drawing about 1 ns after they resolve instead of at the clock's fall | 13.03 + 3.38 | 16.41 | 17.07 | 943bdeb |
| 3 | Quarter-scale replica wordline: the same stage delays and strap RC for a quarter of the charge (0.29 against 0.92 pJ a cycle), and a longer read-done delay for the output latches' open time at ff | 12.57 + 3.38 | 15.95 | 16.71 | 53c919a |

The read-done latch moves the amplifiers' reset, and the charge it draws, from the low phase into the high phase, which is why the high phase grew in attempt 2.

## Where the best read's energy goes

The deck of attempt 3's energy_lp run was copied and each block of the critical-row netlist put on its own supply (lumped columns 0 to 30 only; column 31, the drawn one, stays on the macro's supply with what is left). Read cycle at tt, in pJ:

| Block | High phase | Low phase | Read |
|---|---|---|---|
| 31 amplifiers (sense_amp) | 4.91 | -0.02 | 4.89 |
| sense_enable (tail drivers and buses, replica amplifier, read-done latch, cut) | 2.40 | 0.13 | 2.53 |
| 32 data bits (write data and output latches, dout) | 2.27 | -0.12 | 2.15 |
| 31 precharge circuits (bitline restore) | -0.18 | 2.10 | 1.92 |
| column drivers and wires (row_en, pre_n, wr_en, latch_en, capture) | 1.22 | 0.47 | 1.69 |
| control logic and its clock tree | 0.62 | 0.45 | 1.07 |
| row decoder | 0.73 | 0.17 | 0.90 |
| replica wordline | 0.29 | 0.00 | 0.29 |
| delay line | 0.14 | 0.14 | 0.27 |
| column 31 and the rest | 0.16 | 0.06 | 0.22 |
| write drivers | 0.01 | 0.00 | 0.01 |
| all | 12.57 | 3.38 | 15.95 |

Of the amplifiers' 4.9 pJ, about 3.0 pJ is drawn from 2 to 6 ns after the clock's rise while the low-power tail (3 uA) slews out1 slowly through the output inverter's trip, so each amplifier's output stage conducts from supply to ground for several ns, and about 1.6 pJ while the idle reset restores out1 through the same trip after the tails have turned off. Both are set by the drawn column's amplifier (its output inverter and its minimum-size reset devices).

## Why 8.7 pJ is out of reach here

The blocks other than the amplifiers and the bitlines draw 8.9 pJ in this read (sense_enable 2.53, data bits 2.15, column drivers 1.69, control 1.07, row decoder 0.90, replica 0.29, delay line 0.27), more than the whole 8.7 pJ before one amplifier or bitline is counted. Much of it is the swing of long shared wires that every read must move once: the two tail buses and their drivers (about 0.5 pF each, one of them in a read), pre_n, latch_en and capture across 32 columns, and the 32 outputs. Reaching 8.7 pJ would take a sense amplifier whose output stage draws no current while it resolves and resets, which means redrawing the column (the next issue redraws it to tile), and shorter shared wires, which the drawn row fixes. The row therefore stays in signoff/pending as missed, with attempt 3's figure as the best.

The low-power mode now costs less than the fast one in a read (15.95 against 16.71 pJ at tt), where it cost more before (20.01 against 19.00 pJ).

## Runs

```
signoff sim signoff/sram.toml energy_lp --corner tt
signoff sim signoff/sram.toml energy --corner tt
```

The block table comes from a copy of attempt 3's energy_lp deck with the blocks' supplies split by a short script outside the project (each block's supply pin renamed to a global node with its own 1.8 V source); the copy ran with the bench's own options and .spiceinit. It is not a project bench.
