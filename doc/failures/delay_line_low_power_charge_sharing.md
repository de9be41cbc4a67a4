# Delay line: low-power latch delay collapsed by charge sharing

The first latch-delay stage had a switch gated by dse above a tail copy whose gate sat at vdd. With the low-power copy (0.42/16 um) the channel below the switch holds about 56 fF, so x shared its charge with that node when dse rose and dropped to about 0.8 V within 0.2 ns. dlat then followed dse by 0.83 ns in low-power mode instead of about 5 ns.

The copies now switch at their gates, as the amplifier tail enables do, with their drains on x. In saturation the channel fills from the grounded source, so x sees only the overlap capacitance, and dlat_lp_ns came to 4.9 ns at tt.
