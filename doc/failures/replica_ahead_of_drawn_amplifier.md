# Latch replica ahead of the drawn amplifiers

The latch replica in sense_enable was sized on the schematic amplifier. Once the macro benches simulated the drawn column's extraction, each amplifier carried 12.1 fF more on out1, 11.5 fF on mirror and 8.5 fF on out, and its fast-mode delay at a 100 mV split grew from 0.90 ns to 1.72 ns at tt (periphery bench). read_fast at tt then showed a latch margin of 40 ps and read_lp 30 ps, with the ss and ff margins still to come.

The replica's first stage and output now carry the same wiring as one drawn amplifier, as plain capacitors marked as estimates until sense_enable is drawn. With twice that wiring, for the doubled replica, fast access at tt grew by 0.55 ns for margin that no corner needed, so one amplifier's worth was kept.
