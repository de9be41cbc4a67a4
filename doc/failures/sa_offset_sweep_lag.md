# Offset bench: hysteresis from a fast sweep

The first offset bench swept blb at 1 mV/ns. The amplifier lagged the ramp, and the up and down crossings differed by 14 mV in the fast mode and 25 mV in the low-power mode at tt.

The sweeps now take 3 us (fast) and 6 us (low power) for 300 mV. The two directions now agree within about 1.5 mV, and offset_mv is their average.

On 2026-12-26 the sweeps were halved for CI's time budget, to 1.5 us (fast) and 3 us (low power) up and down. Each direction's crossing moved by about 1 mV (fast) and 2 mV (low power), and each sample's mean of the two by at most 0.08 and 0.27 mV at tt and ss (doc/convergence.md).
