# Split at the tail falling at 1.62 V and 85 C

With every stage of the delay line a plain clk-gated NAND and inverter, the trim codes chosen at each process's locked corner did not hold over supply and temperature. At ss, 1.62 V and 85 C the trim sweep read 95.9 mV at code 0, the code of ss, which gives 142 mV at ss, 1.62 V and -40 C on the trim bench.

Cause: the cell's read current falls by about a third from -40 C to 85 C (60.5 to 41.0 uA at ss and 1.62 V, cell bench), while a plain stage slows by 3% (142 to 147 ps at ss, delay_line bench). The wait from the wordline to the tail is set by plain stages, so the split falls with the cell current.

Fix: stages 11 and 12 are replaced by one tracking stage, whose node discharges through a copy of the cell's read stack (0.42/0.60 access device in series with the 1.68/0.30 pull-down device) behind a minimum input switch, and carries a 1.0/0.3 gate load. It takes about as long as the two plain stages at ss and -40 C (287 ps against 285 ps) and longer at ss and 85 C (316 ps against 290 ps), so the tail waits longer where the cell reads less.

A larger load tracks more, but every picosecond that it adds at ss, 1.62 V and 85 C adds to fast access there. Before the change that read took 5.904 ns at code 0, with the clock falling 5.956 ns after it rose. With a 1.4/0.3 load the tracking stage took 320 ps at ss and -40 C, and the read of 1 at ss, 1.62 V and 85 C at code 0 had not finished when the clock fell.

All runs are of 2026-12-25: `signoff sim signoff/sram.toml trim_sweep --corner ss --at vdd=1.62 --at temp=85`, and the `delay_line` and `cell` benches at the same points.
