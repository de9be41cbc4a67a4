# Read wordline cut slowed the wordline's rise

The read wordline is cut when the tail turns on, so that a read's bitline stops short of ground. The first cut joined dse into row_en's own gate, `row_en = cs_q & clk & d0 & ~(read & dse)`. Yosys mapped that to a nand3_1 and an a21oi_1, whose output rises through two minimum pfets in series, in place of the single and3_1 before it. The wordline then rose about 80 ps later after d0, while dse and the tail stayed where they were, and the split where the tail enable crosses half supply fell from 115.6 to 33.5 mV at tt (read_fast, `signoff sim signoff/sram.toml read_fast --corner tt`, 2026-12-25). The split grows about 2 mV a picosecond at that moment, so any second gate on the path from d0 costs it. A buf_8 in place of the buf_4 that drives row_en made it worse (2.3 mV), because the a21oi_1 then drove a larger input.

The cut now clears row_q, which holds the access's wordline enable beside cs_q, and row_en is again one and3_1 of row_q, clk and d0. On the same run the split came out 119.2 mV and the fast access 3.571 ns, against 115.6 mV and 3.591 ns before the cut. The cut reaches the wordline about 0.4 ns after the tail turns on, so a read's low bitline stops at 0.55 to 0.65 V at tt instead of 0 V.
