# Trim steps far coarser than the bitline

The first delay line picked dse from four taps three stages apart, about 0.3 ns at tt and 0.6 ns at ss. The cell then read about 190 uA with a 0.84/0.30 access device, so the bitline moved 100 mV in 25 to 50 ps. Code 0 sensed on the wordline edge (22 to 43 mV) and code 1 after more than a volt, so no code could place sensing at a chosen split.

The access device is now 0.42/0.60, the same gate area, and reads about 73 uA at tt (about 2 mV/ps on the bitline). dse now leaves the chain at one tap and passes one trim stage, whose falling node carries zero to three units of switched gate load (about 25 ps a unit at tt, 35 ps at ss, 15 to 19 ps at ff). The delay_line bench prints each code's dse time and the smallest and largest step.
