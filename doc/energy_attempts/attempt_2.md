# read_energy_lp, attempt 2: read-done latch

- Row: read_energy_lp (signoff/sram.toml), at most 8.7 pJ at tt.
- Before: 19.19 pJ (attempt 1, 4d1e39e).
- Change (commit 943bdeb): a read-done latch in sense_enable; dlat sets it, it ends dlat, which closes the output latches, and then turns the tails off, so the amplifiers stop drawing about 1 ns after they resolve instead of at the clock's fall. dse's fall clears it.
- Run: `signoff sim signoff/sram.toml energy_lp --corner tt` on 943bdeb, 2026-12-26.
- Result: 16.41 pJ (13.03 + 3.38); the fast read 17.07 pJ. Missed: the amplifiers' reset moved into the high phase, and the blocks outside the amplifiers and bitlines still draw more than 8.7 pJ.
- Table of all attempts: doc/energy_attempts.md.
