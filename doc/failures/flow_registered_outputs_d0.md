# Flow: registered outputs late for d0

With d0 taken at the delay line's own edges (1.623 ns at slow and 0.711 ns at fast after the derate), din_q and addr_q reach their ports 0.247 ns (slow) and 0.124 ns (fast) later than one gate delay (0.3 ns) ahead of d0. Their arrival is the clock tree's insertion delay and the register's clock-to-output delay, with no logic between. Unbuffered ports and dfrtp_2 registers won back 0.16 ns at slow and 0.06 ns at fast.

The fix belongs in the design and is not applied: d0 taken from a later tap (at least 0.26 ns later at ss and 0.13 ns later at ff), or a gate budget for the fast corner shown by simulation. The miss stays pending with the figures of doc/flow_attempts.md.

The access is now held in latches that are open in the low phase, once clk and the taps are low and the replica wordline is off, so the decode settles before the rising edge. addr_q and din_q meet d0 less the simulated decode with 1.170 ns at slow and 2.755 ns at fast (attempt 7 of doc/flow_attempts.md).
