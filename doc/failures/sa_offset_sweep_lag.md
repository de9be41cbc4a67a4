# Offset bench: hysteresis from a fast sweep

The first offset bench swept blb at 1 mV/ns. The amplifier lagged the ramp, and the up and down crossings differed by 14 mV in the fast mode and 25 mV in the low-power mode at tt.

The sweeps were lengthened to 3 us (fast) and 6 us (low power) for 300 mV. The two directions then agreed within about 1.5 mV, and offset_mv was their average.

On 2026-12-26 the sweeps were halved for CI's time budget, to 1.5 us (fast) and 3 us (low power) up and down. Each direction's crossing moved by about 1 mV (fast) and 2 mV (low power), and each sample's mean of the two by at most 0.08 and 0.27 mV at tt and ss (doc/convergence.md).

Later on 2026-12-26 the sweeps were replaced by a bisection of the split by operating points, which has no lag. The ramps' mean of the two directions still carried part of the lag: slower ramps move it towards the bisection's offset, which lies 0.09 to 0.20 mV from the last ramps' in the fast mode and 0.35 to 0.70 mV in the low-power mode at tt and ss. DC sweeps both ways on all 60 samples found no hysteresis (doc/convergence.md).
