# Macro benches: the routed tree's new inverter was not in their cell lists

Once the constraints took the new analog edges, the flow's repair put a sky130_fd_sc_hd__inv_6 balancing load in the routed clock tree where there had been a clkinv_4. Every macro bench lists the kit cells that signoff supplies to its decks, and none listed inv_6, so in the first clean-clone run every macro bench stopped at "unknown subckt" and the faults check could not run its circuit fault.

The cell lists in signoff/sram.toml now name inv_6, and tests/test_bench_cells.py fails when a bench that includes netlists/sram_clock_tree.spice lacks any kit cell of the committed tree.
