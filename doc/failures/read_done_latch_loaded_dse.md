# Read-done latch slowed dse and moved the split

The first cut of the read-done latch in cells/sense_enable.spice cleared the latch from dse through two 0.84 um devices and widened dlat's nand device on dse from 0.84 to 1.68 um for its new three-high stack. That put about 2.5 um more gate on dse, which the delay line drives straight into the two tail drivers. On `signoff sim signoff/sram.toml read_fast --corner tt` (2026-12-26, before commit 943bdeb) dse crossed half supply 9 ps later and the far tail 16 ps later than with the wordline cut alone, and the split at the tail grew from 168.2 to 194.1 mV (least) and from 185.9 to 210.5 mV (greatest). The split grows about 2 mV a picosecond there, and the widest extremes of the trim sweep already reached 225 mV, so the shift would have taken them near the 250 mV limit.

The same run also showed the output latches open for only 0.56 ns at ff (read_fast and read_lp, `--corner ff`), under the 0.6 ns that latch_open_fast and latch_open_lp ask for the kit latch's minimum pulse and setup at the slow Liberty corner.

Cause: every gate on dse delays the tail; the read-done latch's clear needs no strength, since dse falls long after the latch has done its work.

Fix: the clear devices are minimum (0.42 um), dlat's nand keeps its 0.84 um device on dse and takes the static done_n input on a 1.68 um device, so dse carries 0.84 um more than before the latch. The same tt run then gave the tail 5 ps later than the cut alone and a split of 179.2 to 194.1 mV (commit 943bdeb). The delay from dlat to done was lengthened with 40 fF gate loads in place of 30 fF, which holds the latches open 0.709 ns at ff (commit 53c919a).
