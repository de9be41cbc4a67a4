# Latch margin measured on the amplifier's reset

read_fast and read_lp took the latch margin as latch_en's rise minus the last half-supply crossing of sa_out31 while the clock was high. Once the read-done latch turned the tails off in the high phase, the amplifier reset before the clock fell, and that reset was the last crossing: `signoff sim signoff/sram.toml read_fast --corner tt` gave latch_after_sense_fast -2.89 ns and read_lp -1.85 ns (2026-12-26, first cut of the latch), although dout read right in every timed read.

Cause: the bench assumed the output latches stay open until the clock falls, as they did before the latch.

Fix: scripts/sram_bench.py read_timing now searches sa_out31's resolution only until latch_en falls at the far end, and prints the latches' open time and the time sa_out31 holds after they close (latch_open_ns and output_held_ns, rows latch_open_fast, latch_open_lp, output_held_fast and output_held_lp). The same run then gave a latch margin of 0.259 ns (fast) and 0.784 ns (low power).
