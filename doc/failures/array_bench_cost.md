# Array bench over its CI budget at the converged step

At gear, reltol 1e-4 and a 100 ps maximum step, the array bench's critical-column run (131 cycles, both checkerboards on every row) took 28.4 minutes at tt with the schematic column, and the two critical-row runs 4.0 and 5.7 minutes, 38 minutes in all against a budget of 15 minutes a corner. The drawn column's extraction roughly doubles the cost of a time point. At reltol 1e-3, with the extracted column, the column run had not finished after 22 minutes on a loaded machine, so the cost is in the 1,600 devices of the column netlist and not in the tolerance alone.

CI's array bench now runs the checkerboard on every row of the critical column and both checkerboards on the critical row in both modes. The inverse on the column's other rows runs in array_full (`make array-full`), outside CI, and is listed in signoff/pending.
