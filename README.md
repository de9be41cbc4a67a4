# SRAM 32x32 macro on SKY130

This is a 1 Kbit static RAM macro of 32 words by 32 bits for SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 85 C). It holds the defect map and per-row
calibration of an image sensor's readout chip. A pin selects one of two read
modes: fast mode for line-rate calibration and low-power mode for idle
frames. The mode switches the sense amplifier's tail current, and a 2-bit
trim sets when sensing starts against the bitline split.

Every analog block is a hand-written SPICE subcircuit of the PDK's
nfet_01v8, pfet_01v8 and pfet_01v8_lvt devices in `cells/`. The control
logic is SystemVerilog in `rtl/`, synthesised to sky130_fd_sc_hd cells and
simulated as those cells' transistors, and it goes through the stock OpenROAD
flow, whose routed clock tree drives the clock gates in every macro bench. The
access (cs, we, address and write data) is held in latches that are open only
while precharge is on, so the decode settles in the low phase. The
column (32 cells, precharge, write driver and sense amplifier) is drawn by
`layout/sram_column.py`, and every macro bench simulates its
capacitance-only extraction. A Python model in `model/` predicts the bitline
split, the read-failure probability and the access time from parameters that
its bench simulates at each corner.

The datasheet, `doc/datasheet.md`, gives the pins, the timing, the results at
every corner with the run that made each figure, the read model, the trim
procedure and the standby leakage.

## Block diagram

```
 clk -+-> delay_line --d0----------------+------------------+
      |    trim[1:0]  --dse--> sense_enable --tail_fast, tail_lp-------+
      |                          ^ fast_en, lp_en   |   |              |
      |                          |                  |   +--dlat--+     v
      +-> routed clock tree --> sram_ctrl_core <-----------------+  32 x sram_column
 addr, cs, we, mode, rst_n --^  |  ^ wl_replica     | cut_n        (32 cells, precharge,
                                |  +------ wordline_replica <--+   write driver, amplifier)
                                |                   v
                                +--addr_q, row_en--> row_decoder --wl[31:0]--> ^
                                +--pre_n, wr_en, latch_en ---------------------^
 din[31:0] --> 32 x sram_data_bit --din_q--> write drivers
 dout[31:0] <-- (output latch) <--sa_out[31:0]-- amplifiers
```

## Sign-off

The project's sign-off is the `signoff` command. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints.

In the clean-clone CI run of 2026-12-27 at commit ce834dd, `signoff run
signoff/sram_column.toml` ended in `SIGNOFF PASS` and `signoff run
signoff/sram.toml` in `SIGNOFF OPEN`, with 34 of its 35 rows met, its
locked limits equal to the shared lock, its rebuilt netlists equal to fresh
ones and its three planted faults caught. The
one open row is the project's own low-power read energy row (15.95 pJ against
8.7 pJ), which three recorded attempts brought down from 20.01 pJ and which
is out of reach with the drawn column's amplifier (`doc/energy_attempts.md`;
the row's `out_of_reach` in `signoff/sram.toml` names the three attempts'
records in `doc/energy_attempts/`).
The standby leakage stretch row is missed and printed; it gates nothing.
CI's own budget of 35 minutes and 140 core-minutes was missed in that run
(below). `signoff/pending` lists all three with their best figures.

## Results

The worst figure of each binding row over the five corners, from the CI run
named above. `doc/datasheet.md` gives every corner, the source of each figure
and the runs outside CI.

| row | limit | worst figure | at | source |
|---|---|---|---|---|
| function, read errors of the critical row and column, both modes | 0 | 0 at every corner | | array bench, extracted column |
| fast-mode access time, address to data | at most 6 ns | 4.829 ns | ss | read_fast, extracted column |
| the same at 1.62 V and 85 C (own row) | at most 6 ns | 5.187 ns | ss | read_fast_low_hot, extracted column |
| low-power access time | at most 20 ns | 9.743 ns | ss | read_lp, extracted column |
| read static noise margin | at least 150 mV | 447.8 mV | sf | rsnm, schematic cell |
| read static noise margin, mean minus 3 sigma | at least 50 mV | 503.1 mV | fs | rsnm, schematic cell |
| sense-amplifier offset sigma, untrimmed | at most 12 mV | 7.18 mV | ss | sa_offset, extracted column |
| fast-mode read energy, one word at a 10 ns cycle | at most 30 pJ | 16.71 pJ | tt | energy, critical-row netlist with the drawn column's wiring |
| low-power read energy, one word at a 24 ns cycle (own row) | at most 8.7 pJ | 15.95 pJ, missed after three attempts | tt | energy_lp, same netlist |
| fast-mode read-failure probability per bit | below 1e-6 | 2.1e-44 | sf | model, extracted offset |
| model access time against the extracted column | within 10% | 3.89% | ss | model |
| split at the tail, fast mode, at 1.62 to 1.98 V and -40 to 85 C (own rows at the corners and at 1.62 V, 85 C) | 100 to 250 mV | 123.3 to 203.3 mV at the corners, 133.6 to 158.5 mV at 1.62 V and 85 C | | read_fast, read_fast_low_hot; kit cells without layout parasitics, smaller with them |
| lowest read bitline, fast mode (own row) | at least 0.05 V | 0.621 V | ss | read_fast |
| output latches open, and sa_out held after they close (own rows, also at 1.62 V and 85 C) | at least 0.6 ns, at least 0 ns | 0.708 ns, 0.718 ns | ff | read_fast, read_lp, read_fast_low_hot |
| precharge after the wordline has fallen, worse of the reads and the writes of row 31 (own rows) | above 0 ns | 0.531 ns | ff | read_fast, read_lp |
| standby leakage, whole macro (stretch) | at most 2 uA | 70.2 uA, missed | ff, 85 C | leakage, schematic |
| control logic bench failures, unknown outputs after reset | 0 | 0, 0 | | Icarus |
| flow: routing violations, setup and hold slack | 0, at least 0 | 0, 0.055 ns, 0.149 ns | | OpenROAD flow |

## Using the project

The project needs these tools on PATH: `signoff` (the sign-off command),
`ngspice`, `yosys` with read_slang, Icarus Verilog (`iverilog`, `vvp`),
OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`, default
`/opt/orfs/flow`), Magic and netgen (through signoff), GNU make and Python
3.11, with the PDK under `$PDK_ROOT` (default `/opt/pdk`).

Run the tests of the project's own scripts and the whole sign-off, as CI
does:

```
make test
```

This creates the Python environment in `.venv`, synthesises the control logic
into `build/`, runs the OpenROAD flow on it and types out its routed clock
tree, draws the column into `build/layout/`, runs the tests, and runs
`signoff run` on `signoff/sram_column.toml` beside `signoff/sram.toml`.
`make netlists` types out the macro netlists and the clock tree in
`netlists/` again after a block changes; signoff compares them with a fresh
copy on every run.

That clean-clone `.ci/run` took 56.0 minutes on 8 cores and 293.1
core-minutes, which `.ci/run` prints at its end. CI's budget is 35 minutes and
140 core-minutes on the machine that lands a change, so that a machine with
2 cores still finishes within CI's 120 minutes with room for the benches
still to come. That run missed both, and at 293.1 core-minutes a machine with
2 cores would need about 147 minutes, past CI's 120; `signoff/pending` lists
it as ci_core_minutes. The clean-clone run at b50b485, whose circuits differ
only in the tails-off load, took 40.6 minutes and 210.3 core-minutes, and its
array bench 80.2 core-minutes against 117.4 here, so the same benches ran
about 40% slower in the later run. `doc/ci_cost.md` gives each bench's
CPU minutes at each corner in the run at b50b485, what dominates each, and the cuts made for the budget,
each shown to leave its figures equal in `doc/convergence.md`: the offset
benches bisect each offset by operating points, the model's plain read and
its stage decks stop after their last needed event, the array writes and
reads each critical cell once a pattern and runs its row run on a netlist
without the decoder groups it never selects, the rows at 1.62 V and 85 C run
the three reads that set them, read_lp steps at most 200 ps, and the leakage
bench stops at 45 ns. They took 3 to 36% off the benches that they touched,
but the array bench, 80 core-minutes of the run, fell by only 3 to 4%. The
runs before them, at 647515c and 322caba (the same circuits but for the
replica's NAND3), took 41.2 and 39.8 minutes and 191.2 and 185.5
core-minutes on the machine that landed them. The array took 13.4 to 14.9
minutes of wall time a corner there (647515c), which bounds its CPU time,
against 15.0 to 17.2 minutes of CPU at b50b485 with 3 to 4% less work, so
the machine of that run ran the same benches at least 10% slower.

These targets run outside CI, and their results are recorded in `doc/`:

| target | what it runs |
|---|---|
| `make array` | the array bench at tt |
| `make array-converged` | the array bench's checks at the timing benches' integration setting, at tt |
| `make array-settings` | the start of the array's column run at five integration settings (`doc/convergence.md`) |
| `make trim` | the trim bench at the five corners |
| `make trim-extremes` | read_fast and read_lp at the four supply and temperature extremes of each process |
| `make model-extremes` | the model bench with two mismatch samples at the same extremes |
| `make convergence` | the integration-step series of `doc/convergence.md` |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) |
| `make trim-sweep` | the trim sweep (every code in one run, fast mode) at the four supply and temperature extremes of each process, which chooses the codes in `trim.toml` |
| `make full-netlist` | fast reads on the full 1024-cell netlist against the read netlist that read_fast uses, one corner at a time (`doc/macro_netlists.md`) |
| `make column-wiring` | the drawn column's wiring per net, from its extraction, into `layout/column_wiring.tsv` |

The datasheet's curves are drawn from finished runs by
`scripts/datasheet_plots.py build/signoff/sram/spec build/trim_run/spec doc`.
The offset histogram and the bitline split were redrawn from the clean-clone
CI run at ce834dd by that script's offset_histogram and split_curve alone;
the trim curves and the butterfly were not redrawn.

## Files

| path | content |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/sram_ctrl.sv | control logic, access and write data latches, output latches |
| tb/ | the control logic's self-checking testbench and reset test, for Icarus |
| flow/ | the OpenROAD flow's configuration and constraints for sram_ctrl |
| layout/ | the column's gdstk script |
| netlists/ | critical-column, read, critical-row, row-run and full macro netlists, generated by scripts/make_netlists.py, and the routed clock tree, generated by scripts/clock_tree.py |
| layout/column_wiring.tsv | the drawn column's wiring per net, generated by scripts/column_wiring.py, which the macro netlists put on every lumped column |
| model/sram_model.py | the read model |
| benches/ | ngspice decks of the blocks and of the column |
| scripts/sram_bench.py | whole-macro benches (array, array_converged, read_fast, read_fast_low_hot, read_lp, energy, trim) |
| scripts/array_compare.py, array_settings.py | crossing shifts between two array runs, and the array's integration settings |
| scripts/model_bench.py | the model bench and its split-only run |
| scripts/logic_bench.sh, flow.sh | the logic benches in Icarus and the flow with its timing |
| scripts/rsnm.py | read static noise margin bench |
| scripts/*.sh | the longer runs outside CI |
| trim.toml | trim codes |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tests of the measuring scripts, their cases and the planted faults, and a test that every plain capacitor in cells/ is a wire estimate |
| doc/datasheet.md | the datasheet |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/ci_cost.md | CI's cost by bench and corner, the cuts made for its budget and those tried and not kept |
| doc/convergence.md, crossings.md, column_layout.md, flow_attempts.md, macro_netlists.md | integration settings, range crossings, the drawn column, the flow's attempts and the macro netlists with their wiring |
| doc/failures/ | design failures met, with cause and fix |
