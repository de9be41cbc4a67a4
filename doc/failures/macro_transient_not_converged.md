# Macro transients not converged at the default step

The macro benches ran `tran 0.1n` at reltol 1e-3 with the trapezoidal rule, which caps the step at 100 ps and takes each logic edge in one step. On read_fast at tt the access time moved from 3.28 ns to 2.98 ns and the d0 margin from 0.246 ns to 0.172 ns when the step was cut to 10 ps.

Halving the step at reltol 1e-3 with gear still moved the figures by 15 to 36 ps a halving down to 6.25 ps. At reltol 1e-4 the local error control sets the step on the edges, and halving the maximum step from 200 ps to 25 ps moves access time and d0 margin by under 3 ps. Every macro bench now runs gear at reltol 1e-4 with a 100 ps maximum step, set in one place in scripts/sram_bench.py. doc/convergence.md holds the runs.
