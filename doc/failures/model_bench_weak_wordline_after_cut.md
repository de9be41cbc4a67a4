# Planted wordline fault stopped the model bench instead of failing its row

In the clean-clone CI run of 2026-12-26 at baa2598, the planted circuit fault (tests/faults/wordline_driver_narrow.patch, one wordline driver made narrow) was not caught: model_split exited with "xmac.wl31 does not cross 0.900 V up", so split_model_floor gave no value instead of going from pass to fail, and `signoff run signoff/sram.toml` ended in SIGNOFF FAIL on its faults.

Cause: the read's wordline is now cut at the group enables about 0.3 ns after the tail turns on. The narrow driver's wordline had reached half supply only after that, so under the new cut it never did, and the model bench took the wordline's half-supply crossing as a figure it could not do without. It searched for that crossing from the read's start to the end of the run, so it could also have picked a later cycle's wordline.

Fix: scripts/model_bench.py looks for the wordline's crossing only within the read's high phase, and a wordline that never reaches half supply has no arrival; the model's split is still integrated along the wordline as simulated. On the faulty copy, `signoff sim signoff/sram.toml model_split --corner tt` then gave split_model_floor 0.03 mV against at least 81 mV, a miss, as the fault should give.
