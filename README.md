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
simulated as those cells' transistors. The column (32 cells, precharge,
write driver and sense amplifier) is drawn by `layout/sram_column.py`, and
every macro bench simulates its capacitance-only extraction.

## Block diagram

```
 clk -+-> delay_line --d0----------------+------------------+
      |    trim[1:0]  --dse--> sense_enable --tail_fast, tail_lp-------+
      |                          ^ fast_en, lp_en   |                  |
      |                          |                  +--dlat--+         v
      +-> clock buffers --> sram_ctrl_core <----------------+    32 x sram_column
 addr, cs, we, mode, rst_n --^  |  ^ wl_replica                  (32 cells, precharge,
                                |  +------ wordline_replica <--+  write driver, amplifier)
                                +--addr_q, row_en--> row_decoder --wl[31:0]--> ^
                                +--pre_n, wr_en, latch_en ---------------------^
 din[31:0] --> 32 x sram_data_bit --din_q--> write drivers
 dout[31:0] <-- (register, output latch) <--sa_out[31:0]-- amplifiers
```

The delay line delays the clock's rising edge only. d0 opens the wordline
and the write driver once the registered address has decoded. dse leaves the
chain after one trim stage, whose node carries zero to three units of switched
gate load, about 25 ps a unit at tt. sense_enable drives the selected mode's
tail from dse through one gate and opens the output latches from a replica
amplifier on the far end of the tail nets. Precharge starts only once a
replica wordline, driven and loaded as a real one, has fallen.

## Results

Every figure below comes from the clean-clone CI run of 2026-12-25 at commit
e8e6f44 (`bash .ci/run` in a fresh clone with an empty HOME, which runs
`signoff run signoff/sram.toml`) unless the row names another run. Every
figure of the read, offset, noise-margin, energy and leakage benches is the
same as in the earlier clean-clone run at 52ed18f, since the circuits did not
change between the two. The macro
benches and the offset bench simulate the drawn column's capacitance-only
extraction. rsnm runs on the schematic cell, and the other blocks and the
lumped columns are schematics with estimated wire loads. Each macro bench uses
the trim code of its mode and process from `trim.toml`, and every timing bench
runs at the converged setting of `doc/convergence.md`.

| row | limit | worst figure | at | source |
|---|---|---|---|---|
| function, read errors of the critical row and column, both modes | 0 | 0 at every corner | tt, ss, ff, sf, fs | array bench, column extracted (see below) |
| fast-mode access time, address to data | at most 6 ns | 5.418 ns | ss, code 0 | read_fast, extracted column |
| low-power access time | at most 20 ns | 10.771 ns | ss, code 0 | read_lp, extracted column |
| read static noise margin | at least 150 mV | 447.8 mV (537.1 mV best) | sf, worst of five corners | rsnm, schematic cell |
| read static noise margin, mean minus 3 sigma | at least 50 mV | 503.1 mV | fs, 30 samples | rsnm, schematic cell |
| sense-amplifier offset sigma, untrimmed | at most 12 mV | 7.18 mV (6.47 mV best) | ss, worst of five corners, 30 samples each | sa_offset, extracted column |
| fast-mode read energy, one word at a 10 ns cycle | at most 30 pJ | 18.1 pJ | tt | energy, critical-row netlist (see below) |
| standby leakage, whole macro (stretch) | at most 2 uA | 67.2 uA, missed | ff, 85 C | leakage bench, schematic |
| fast-mode read-failure probability | below 1e-6 | not built | | model |
| model access time against the column | within 10% | not built | | model |
| d0 after the decode of row 31 to row 0 (own row) | at least 0.1 ns | 0.140 ns | ff | read_fast |
| row 31 kept after a write to row 0 (own row) | 0 errors | 0 | every corner | read_fast |
| split where the tail enable crosses half supply, fast mode (own rows) | 100 to 250 mV | 113.8 to 154.4 mV | fs and ss | read_fast |
| latch enable after sa_out has switched (own rows) | above 0 | 0.215 ns fast, 1.220 ns low power | ff | read_fast, read_lp |
| precharge after the wordline is below 10% (own rows) | above 0 | 0.521 ns fast, 0.521 ns low power | ff | read_fast, read_lp |

The read benches at each corner (read_fast and read_lp, extracted column,
same CI run):

| corner | fast code | fast access | split at tail | latch margin | low-power access | latch margin | precharge after wordline | d0 margin |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 3.499 ns | 115.1 mV | 0.317 ns | 6.216 ns | 1.498 ns | 0.757 ns | 0.233 ns |
| ss | 0 | 5.418 ns | 143.2 mV | 0.607 ns | 10.771 ns | 2.385 ns | 1.339 ns | 0.347 ns |
| ff | 3 | 2.601 ns | 115.0 mV | 0.215 ns | 4.164 ns | 1.220 ns | 0.521 ns | 0.140 ns |
| sf | 2 (1 low power) | 4.509 ns | 127.0 mV | 0.418 ns | 9.284 ns | 2.187 ns | 0.985 ns | 0.313 ns |
| fs | 2 | 4.421 ns | 113.8 mV | 0.350 ns | 7.923 ns | 2.403 ns | 0.951 ns | 0.315 ns |

The array bench at each corner (extracted column, reltol 1e-3 with trtol 15
and device bypass, same CI run) checks both checkerboards on every row of the
critical column in fast mode, then both checkerboards on the critical row in
all 32 columns in fast and then low-power mode, in one run that changes mode
and trim after a deselected cycle:

| corner | errors | column run (minutes) | row run (minutes) | whole bench (minutes) |
|---|---|---|---|---|
| tt | 0 | 5.97 | 3.30 | 9.27 |
| ss | 0 | 5.53 | 3.32 | 8.85 |
| ff | 0 | 5.85 | 3.37 | 9.23 |
| sf | 0 | 5.23 | 3.20 | 8.43 |
| fs | 0 | 6.06 | 3.26 | 9.33 |

The array bench thus costs at most 9.3 minutes a corner, within the budget
of 15. Its checks at the timing benches' setting (`make array-converged`)
read 0 errors at tt in 49.1 minutes (doc/convergence.md); that run has not
been made at the other corners.

The column's own configuration (`signoff run signoff/sram_column.toml`, in
the same CI run) passes Magic's and the kit's KLayout DRC with no error,
matches its schematic in LVS (225 devices after merging fingers), catches its
planted layout fault (a bitline contact left out), and meets its read_split
row on the extraction (139.7 mV at tt, 99.9 mV at ss and 181.8 mV at ff,
against at least 81 mV). The layout is described in `doc/column_layout.md`.
The macro's planted cell fault (access and pull-down widths transposed) is
caught by the rsnm row in the faults check of the same CI run.

![Column layout](doc/column_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| clk | input | a rising edge starts an access, the low phase precharges |
| rst_n | input | asynchronous reset, active low |
| cs | input | chip select, active high, sampled at the rising edge |
| we | input | 1 writes din, 0 reads, sampled at the rising edge |
| addr[4:0] | input | word address, sampled at the rising edge |
| din[31:0] | input | write data, sampled at the rising edge |
| dout[31:0] | output | read data, valid by the access time and held until the next read |
| mode | input | 1 fast, 0 low power, static |
| trim[1:0] | input | sense-enable delay code, static |
| vdd, vss | supply | 1.62 to 1.98 V |


## Trim procedure

The trim codes live in `trim.toml`, one per mode and process corner. To find
a code, run the trim bench at that corner:

```
signoff sim signoff/sram.toml trim --corner tt
```

It reads 0 and 1 at all four codes in both modes on the extracted column,
two simulations at a time, and prints for each code the bitline split where
column 31's tail enable crosses half supply (`fast_split_mv_N`,
`low_power_split_mv_N`), the access time and the latch margin, and
`late_enable_v`, the highest tail or latch enable seen before the next d0.
Enter the earliest code whose split is at least 100 mV. Every read bench
stops with an error at a corner that has no code in the table. `make trim`
runs all five corners.

The trim bench at each corner gave the splits below (fast mode, then low
power, extracted column). The step from one code to the next is 24 to 52 mV
at every corner, and the code entered is the earliest with at least 100 mV.
The table comes from `make trim`'s command, `signoff sim signoff/sram.toml
trim --corner tt,ss,ff,sf,fs -j 2 --out build/trim_run`, run on 2026-12-25
with the circuits of commit cbfdb13. It gives the same splits to the
rounding of the table as the earlier runs of `scripts/sram_bench.py trim`
outside signoff from which the codes were entered, and at each entered code
its access times equal the CI run's read_fast and read_lp figures (table
above) to the picosecond.

| corner | fast split, codes 0 to 3 (mV) | fast code | fast access at the code | low-power split, codes 0 to 3 (mV) | low-power code | late enable |
|---|---|---|---|---|---|---|
| tt | 78, 115, 150, 193 | 1 | 3.499 ns | 82, 121, 158, 201 | 1 | 0.3 mV |
| ss | 143, 191, 243, 296 | 0 | 5.418 ns | 150, 201, 253, 306 | 0 | 0.3 mV |
| ff | 32, 58, 81, 115 | 3 | 2.601 ns | 31, 58, 83, 120 | 3 | 0.5 mV |
| sf | 70, 99, 127, 159 | 2 | 4.509 ns | 73, 103, 134, 167 | 1 | 0.3 mV |
| fs | 56, 86, 114, 150 | 2 | 4.421 ns | 54, 85, 114, 150 | 2 | 0.3 mV |

The codes span 32 to 296 mV over the corners, so no single code serves every
corner: ss wants code 0 and ff code 3. At ff code 3 is the last code, with
115 mV. Hot and at low supply every code senses nearer the 81 mV floor than
the 100 mV it was chosen for (table below), because the cell reads 41 uA at
ss, 1.62 V and 85 C against 60 uA at -40 C while the delay line hardly moves.

A code must hold over the whole supply and temperature range of its process,
so it is accepted only if its split (at least 81 mV) and access time hold at
the four supply and temperature extremes of that process. `make
trim-extremes` runs read_fast and read_lp there and writes
`build/trim_extremes/summary.txt`. Its run of 2026-12-25 at commit 71cf434
(`TRIM_EXTREMES_JOBS=8 scripts/trim_extremes.sh`, extracted column, 40 runs)
gave the split where the tail enable crosses half supply and the access time
below. Every code holds both, with the least split 85.6 mV (tt, fast, 1.62 V,
85 C) and the longest fast access 5.69 ns (ss, 1.62 V, 85 C). The failure
probability at those extremes needs the model, which is not built yet; it is
listed with the model in `signoff/pending`.

| process | mode | code | 1.62 V, -40 C | 1.62 V, 85 C | 1.98 V, -40 C | 1.98 V, 85 C | holds |
|---|---|---|---|---|---|---|---|
| tt | fast | 1 | 144 mV, 4.21 ns | 86 mV, 4.39 ns | 156 mV, 2.75 ns | 98 mV, 3.12 ns | yes |
| tt | low power | 1 | 149 mV, 7.68 ns | 87 mV, 8.32 ns | 158 mV, 4.50 ns | 101 mV, 5.40 ns | yes |
| ss | fast | 0 | 143 mV, 5.42 ns | 89 mV, 5.69 ns | 150 mV, 3.38 ns | 93 mV, 3.90 ns | yes |
| ss | low power | 0 | 150 mV, 10.77 ns | 88 mV, 11.59 ns | 154 mV, 6.08 ns | 95 mV, 7.31 ns | yes |
| ff | fast | 3 | 180 mV, 3.37 ns | 98 mV, 3.53 ns | 195 mV, 2.30 ns | 115 mV, 2.60 ns | yes |
| ff | low power | 3 | 186 mV, 5.59 ns | 100 mV, 6.21 ns | 199 mV, 3.40 ns | 120 mV, 4.16 ns | yes |
| sf | fast | 2 | 220 mV, 4.55 ns | 127 mV, 4.51 ns | 239 mV, 2.88 ns | 146 mV, 3.19 ns | yes |
| sf | low power | 1 | 181 mV, 8.53 ns | 103 mV, 9.28 ns | 190 mV, 4.99 ns | 118 mV, 6.02 ns | yes |
| fs | fast | 2 | 190 mV, 4.17 ns | 114 mV, 4.42 ns | 192 mV, 2.72 ns | 122 mV, 3.13 ns | yes |
| fs | low power | 2 | 197 mV, 7.10 ns | 114 mV, 7.92 ns | 195 mV, 4.13 ns | 126 mV, 5.15 ns | yes |


## Timing

A cycle is the clock's high phase (access) followed by its low phase
(precharge). The delay line delays the rising edge of clk only, so every tap
falls within 0.1 to 0.2 ns of clk falling.

| signal | asserted | released |
|---|---|---|
| row_en, wordline, wr_en | d0 rises, after the registered address has decoded | clk falls |
| tail of the selected mode | dse rises, through one gate in sense_enable | dse falls with clk |
| output latch open (read) | dlat rises, once the replica amplifier has resolved | clk falls |
| precharge (pre_n low) | clk and d0 low and the replica wordline off | the next selected access |

The fast mode needs a high phase of at least 6 ns and the low-power mode at
least 20 ns. The low phase must be at least 4 ns. Change mode or trim only
after cs has been low for a full cycle, and stop the clock low.

## Simulation

Every timing bench (read_fast, read_lp, energy, trim) runs gear at reltol
1e-4 with a 100 ps maximum step, where halving the step moves access time and
the d0 margin by under 5 ps (`doc/convergence.md`). The array bench judges an
error count and runs at reltol 1e-3 with trtol 15 and device bypass to stay
within CI's time; on the start of its column run these move no edge by more
than 62 ps against the timing setting (`make array-settings`), and
`make array-converged` runs the same checks at the timing setting. Schematic blocks
carry junction areas and estimated wire loads: a pi of 90 ohm and 20 fF on
each wordline, 100 ohm and 25 fF on each column-wide control and tail net, and
the drawn column's extracted bitline wiring (23 fF) on each lumped bitline.
signoff marks the figures of the macro benches as schematic, because it takes
a command bench's figures as printed. Their netlist holds the column's
extraction.

The read benches and the trim bench use the critical-column netlist: column 31
with its 32 cells, periphery and data bit, and the other 31 columns and data
bits as lumped gate loads on the wordlines and control nets. The array's row
runs and the energy bench use the critical-row netlist: row 31 in all 32
columns, column 31 whole, and the other bitlines' 31 cells as one lumped
access device each. The energy figure is that netlist's supply charge over one
read cycle, so 31 of its 32 columns are lumped schematic columns rather than
32 copies of the extracted one.

## Using the project

The project needs these tools on PATH: `signoff` (the sign-off command),
`ngspice`, `yosys` with read_slang, Magic and netgen (through signoff), GNU
make and Python 3.11, with the PDK under `$PDK_ROOT` (default `/opt/pdk`).
`signoff` is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Run the tests of the project's own scripts and the whole sign-off, as CI
does:

```
make test
```

This creates the Python environment in `.venv`, synthesises the control logic
into `build/`, draws the column into `build/layout/`, runs the tests, and runs
`signoff run` on `signoff/sram_column.toml` and `signoff/sram.toml`.
`make netlists` types out the macro netlists in `netlists/` again after a
block changes; signoff compares them with a fresh copy on every run.

That clean-clone `.ci/run` took 23.0 minutes on 8 cores and 100.3
core-minutes, which `.ci/run` prints at its end, with nothing else running on
the machine. On 2 cores it would take about 50 minutes, within CI's 120.

These targets run outside CI, and their results are recorded in `doc/`:

| target | what it runs |
|---|---|
| `make array` | the array bench at tt |
| `make array-converged` | the array bench's checks at the timing benches' integration setting, at tt |
| `make array-settings` | the start of the array's column run at five integration settings (`doc/convergence.md`) |
| `make trim` | the trim bench at the five corners |
| `make trim-extremes` | read_fast and read_lp at the four supply and temperature extremes of each process |
| `make convergence` | the integration-step series of `doc/convergence.md` |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) |

## Files

| path | content |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/sram_ctrl.sv | control logic, data registers and output latches |
| layout/ | the column's gdstk script and its plot |
| netlists/ | critical-column, critical-row and full macro netlists, generated by scripts/make_netlists.py |
| benches/ | ngspice decks of the blocks and of the column |
| scripts/sram_bench.py | whole-macro benches (array, array_converged, read_fast, read_lp, energy, trim) |
| scripts/array_settings.py | the array's integration settings compared on the start of its column run |
| scripts/rsnm.py | read static noise margin bench |
| scripts/convergence.sh, crossings.sh, trim_extremes.sh | the longer runs outside CI |
| trim.toml | trim codes |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tests of the measuring scripts, their cases and the planted faults |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/convergence.md, doc/crossings.md, doc/column_layout.md | the integration settings, the crossings and the drawn column |
| doc/failures/ | design failures met, with cause and fix |
