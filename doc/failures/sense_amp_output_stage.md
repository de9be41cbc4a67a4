# Sense amplifier: slow skewed output inverter

The first output inverter used an nfet_01v8 of 0.42/9 to pull its trip point up to the balanced level. Its gate added about 30 fF to out1, and its gate-drain capacitance pulled out to -0.36 V while out1 fell. A fast read of a 100 mV split took 1.85 ns at tt.

The inverter is now a pfet_01v8_lvt of 4/0.35 over an nfet_01v8 of 0.42/2. This gives the same trip point with a quarter of the gate area on out1, and the fast read takes 0.92 ns at tt and 1.23 ns at the slowest corner (sf).
