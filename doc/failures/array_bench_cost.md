# Array bench over its CI budget at the converged step

At gear, reltol 1e-4 and a 100 ps maximum step, the array bench's critical-column run (131 cycles, both checkerboards on every row) took 28.4 minutes at tt with the schematic column, and the two critical-row runs 4.0 and 5.7 minutes, 38 minutes in all against a budget of 15 minutes a corner. The drawn column's extraction roughly doubles the cost of a time point. At reltol 1e-3, with the extracted column, the column run had not finished after 22 minutes on a loaded machine, so the cost is in the 1,600 devices of the column netlist and not in the tolerance alone.

A first fix (reltol 1e-3 for the array only, the column inverse moved to a bench outside CI, the critical row in two separate runs) still cost 16 to 18 minutes a corner in the clean-clone CI run of 2026-12-25 at 52ed18f, for half the column check.

Cause: the cost is in Newton iterations on the 1,600 devices of the column netlist, about five a time point, and the maximum step hardly matters (a 1 ns step saved 7% of the iterations). Fix: trtol 15 and device bypass on top of reltol 1e-3 cut the cost of the column run to 55% at the same accuracy as reltol 1e-3 alone (doc/convergence.md, `make array-settings`), and the critical row's two modes run in one simulation, changing mode and trim after a deselected cycle. CI's array bench checks both checkerboards on every cell of the critical column and the critical row again, in 13.4 minutes at tt on a machine running about eight simulations at once.
