# read_energy_lp, attempt 3: quarter-scale replica wordline

- Row: read_energy_lp (signoff/sram.toml), at most 8.7 pJ at tt.
- Before: 16.41 pJ (attempt 2, 943bdeb).
- Change (commit 53c919a): the replica wordline is a quarter-scale copy of a macro wordline from the group enable on (462.4 ohm and 14.95 fF), with the same stage delays and strap RC for a quarter of the charge (0.29 against 0.92 pJ a cycle), and a longer read-done delay for the output latches' open time at ff.
- Run: `signoff sim signoff/sram.toml energy_lp --corner tt` on 53c919a, 2026-12-26; the same figure in the clean-clone CI runs at d183ed4 and 647515c.
- Result: 15.95 pJ (12.57 + 3.38), the best; the fast read 16.71 pJ.
- Why the row is out of reach: a split-supply copy of this read's deck gives 8.9 pJ to the blocks other than the amplifiers and bitlines (sense enable and tail buses 2.53, data bits 2.15, column drivers 1.69, control 1.07, row decoder 0.90, replica 0.29, delay line 0.27) and 4.9 pJ to the drawn amplifiers' output stages while the 3 uA tail resolves and while they reset. A lower figure needs a sense amplifier whose output stage draws nothing then, that is, a redrawn column (doc/energy_attempts.md).
