# Sense enable: replica ahead of the amplifiers after a long idle

With the replica's imbalance made by halving its blb-side input width, every nominal corner had a positive latch margin, but the smallest was 67 ps (ff, low-power mode, first read after the idle operating point). Ten mismatch samples of the sense_enable bench at ff (seeds 1 to 10) brought latch_margin_lp_ns to -20 ps in two of the first six and latch_margin_fast_ns to 30 ps. The latches still took the right data, only because the AND and buf_8 after dlat add about 0.19 ns.

After an idle period the tail node of every amplifier sits near vdd minus a threshold. When the tail switch closes, that node's charge is drawn through the input pair, and in the replica two thirds of it comes from rep_out1, because the bl side is twice as wide. The replica's first stage therefore falls faster than a real amplifier's at a 100 mV split, most of all in low-power mode, where this charge outweighs the tail current.

An nfet gate of 1/0.5 (about 5 fF) now loads rep_out1. At ff the nominal margins are 125 ps (fast) and 155 ps (low power), and the same ten samples give 64 to 121 ps and 83 to 173 ps with no latch errors. It costs about 0.1 ns in fast mode and 0.7 ns in low-power mode at ss.
