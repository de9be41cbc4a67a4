# Read netlist's decoder typed into the committed netlist would have hidden decoder faults

The first cut of the read netlist (2026-12-26, not committed) had `make_netlists.py` copy the reduced row decoder, `row_decoder_reads`, into the committed `netlists/sram_macro_reads.spice`. A change to `cells/row_decoder.spice` then reached the read benches only after `make netlists`.

Cause: signoff applies a planted fault as a patch to a copy of the project and simulates the row it names, without typing the netlists out again. The planted circuit fault (tests/faults/wordline_driver_narrow.patch) narrows row 31's wordline driver in `cells/row_decoder.spice`; with the copy frozen in the committed netlist, model_split would have read the unpatched driver and the fault would have gone uncaught. This was found by reading the fault's patch against the new netlist, before any run.

Fix: the committed read netlist holds only the top level, and `sram_bench.write_deck` types `row_decoder_reads` and `decoder_3to8_unselected` out of `cells/` into each run's folder (`make_netlists.read_decoder_text`). On a copy with the patch applied, `signoff sim signoff/sram.toml model_split --corner tt` gave split_model_floor 0.03 mV (at least 81), a miss as the fault should give, and 206.24 mV without it. `tests/test_read_netlist.py` checks that a driver typed narrower in the row decoder is narrower in the read decoder.
