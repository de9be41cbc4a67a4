# read_energy_lp, attempt 1: read wordline cut at the group enables

- Row: read_energy_lp (signoff/sram.toml), a low-power read of one word at its 24 ns cycle at tt, at most 8.7 pJ.
- Before: 20.01 pJ (11.11 high phase + 8.90 low phase), clean-clone CI run of 2026-12-26 at add2e99, with the read wordline cut through the control logic's row_q.
- Change (commit 4d1e39e): the tail drivers' nands pull cut_n low, which ends a read's wordline at the row decoder's four group enables; the wordline falls about 0.3 ns after the tail instead of 0.7 ns, and the lowest read bitline at tt is 0.87 V instead of 0.39 V.
- Run: `signoff sim signoff/sram.toml energy_lp --corner tt` on 4d1e39e, 2026-12-26.
- Result: 19.19 pJ (11.18 + 8.01); the fast read 18.41 pJ. Missed: the amplifiers and their tails stayed on until the clock fell.
- Table of all attempts and the block-by-block split of the best read: doc/energy_attempts.md.
