# Precharge margin taken where it could not fail

precharge_after_wordline_fast and _lp were taken in the timed reads only. Once the tail driver's cut_n ended a read's wordline about 1.6 ns after it rose, those rows read 4.5 to 5.2 ns in fast mode and 18.5 to 19.2 ns in low-power mode whatever precharge did. The hazard they were made for is in a write, whose wordline stays on until the clock falls and then takes 0.4 to 0.5 ns to fall below 10%. On the read benches' own writes of row 31, pre_n fell through 90% 0.806 ns after wl31 at tt and 1.435 ns after it at ss (read_fast, 2026-12-26, circuits of 322caba). Nothing failed, but a slower precharge path would have passed unseen.

The replica wordline that precharge waits for also differed from a real row in its group enable: a NAND2 of row_en and a tied-on input, while the row decoder's group enable had become a NAND3 with cut_n, a wider stack and a third pfet drain on its output.

Cause: the margin was measured only in the reads, and the replica was not updated when cut_n was added to the real group enables. Fix: the read benches take the margin over the writes of row 31 as well and report the least, printing each cycle's figure, and the replica's group enable is a copy of the NAND3 with its other two inputs tied on. The writes' margins grew by 1 to 13 ps (`doc/convergence.md`).
