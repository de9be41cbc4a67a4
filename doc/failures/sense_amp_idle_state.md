# Sense amplifier: out stayed high after a read of 1

With both tails off, nothing pulled out1 back to vdd except the mirror's leakage. After a read of 1, out1 stayed low and out stayed high into the next cycle, so a following read of 0 had to slew out back down.

Two series pmos pairs, gated by tail_fast and tail_lp, now pull out1 and mirror to vdd whenever both tails are off. out is low when idle at every corner.
