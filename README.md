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
simulated as those cells' transistors.

## Block diagram

```
 clk ---+--------------> delay_line ---d0, dse, dlat---+
        |   trim[1:0], mode --^                         v
        +--> clock buffers --> sram_ctrl_core --addr_q, row_en--> row_decoder --wl[31:0]--+
 addr, cs, we, mode, rst_n ------^      |                          (2-to-4, four 3-to-8,   |
                                        |                           wordline drivers)      v
                                        +--pre_n, wr_en, tail_fast, tail_lp--> 32 x sram_column
 din[31:0] --> 32 x sram_data_bit --din_q--------------------------------->  (32 cells, precharge,
 dout[31:0] <-- (register, output latch) <--latch_en, sa_out[31:0]------------ write driver, amplifier)
```

## Results

Figures are from the schematic (no block is drawn yet) at the corner named.
Each names the bench that made it, run with
`signoff sim signoff/sram.toml BENCH --corner CORNER` or as part of
`signoff run signoff/sram.toml`.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| function, read errors on the critical row and column, both modes | 0 | 0 | tt | array bench, schematic |
| fast-mode access time, address to data | at most 6 ns | 3.28 ns | tt, code 1 | read_fast bench, schematic |
| low-power-mode access time | at most 20 ns | 7.39 ns | tt, code 1 | read_lp bench, schematic |
| read static noise margin | at least 150 mV | 306 mV worst (384 mV best) | sf worst of five corners | rsnm bench, schematic |
| read static noise margin, mean minus 3 sigma | at least 50 mV | 284.7 mV | sf, 30 samples | rsnm bench, schematic |
| sense-amplifier offset sigma, untrimmed | at most 12 mV | 7.52 mV worst (6.58 mV best) | ss worst of five corners, 30 samples each | sa_offset bench, schematic |
| fast-mode read energy, one 32-bit word at a 10 ns cycle | at most 30 pJ | 16.8 pJ | tt | energy bench, schematic |
| standby leakage, whole macro (stretch) | at most 2 uA | 63.5 uA, missed | ff, 85 C | leakage bench, schematic |
| fast-mode read-failure probability | below 1e-6 | not built | | model |
| model access time against the column | within 10% | not built | | model |

The access, energy and function figures above were measured at tt.
`trim.toml` holds codes for tt, ss and ff; sf and fs have no code yet, so
every read bench stops there. The trim bench at each corner gave the splits
and access times below.

| corner | code | fast split at dse | fast access | low-power access | late enable | run |
|---|---|---|---|---|---|---|
| tt | 1 | 1200 mV | 3.28 ns | 7.39 ns | 0.1 mV | trim bench, schematic |
| ss | 1 | 1477 mV | 5.12 ns | 10.9 ns | 0.1 mV | trim bench, schematic |
| ff | 1 | 1036 mV | 2.41 ns | 6.00 ns | 0.1 mV | trim bench, schematic |

The clean-clone CI run of 2026-12-25 (`signoff run signoff/sram.toml` on the
schematic, code 1 from `trim.toml`) ran the array and read benches at tt, ss
and ff:

| corner | array errors, both modes | fast access (read_fast) | low-power access (read_lp) | d0 margin over the decode (read_fast) | row 31 errors after a write to row 0 (read_fast) |
|---|---|---|---|---|---|
| tt | 0 | 3.28 ns | 7.39 ns | 0.246 ns | 0 |
| ss | 0 | 5.12 ns | 10.92 ns | 0.346 ns | 0 |
| ff | 0 | 2.41 ns | 6.00 ns | 0.131 ns | 0 |

Code 0 gives only 22 to 43 mV of split at these corners, because dse0 comes
before the wordline has fully risen. Code 3 misses the 6 ns high phase in fast
mode at ss: dout is not valid when the clock falls. The d0 margin over the decode of
a change from row 31 to row 0 is least at ff (0.131 ns, read_fast), and a write to
row 0 right after an access to row 31 leaves row 31 intact at tt, ss and ff.
The array bench (1,300 ns fast and 215 ns low power) prints `run_minutes`: in
the same CI run, with five benches sharing 8 cores, it took 35.3 minutes at
tt, 38.4 at ss and 35.4 at ff.

![Fast read of 0 after 1 at tt](doc/read_fast_tt.png)

The plot is one read of the critical cell from the read_fast run at tt,
drawn by `scripts/plot_read.py` from that run's waveform table
(`build/signoff/sram/spec/read_fast/tt/read_fast.waves.txt`, cycle from 44 to
52 ns). The wordline rises about 1.1 ns after the clock, the cell pulls bl31
down within 0.5 ns, and dout31 follows dlat about 0.8 ns later.

The whole list of what is not met or not built yet is `signoff/pending`,
which CI prints.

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

Change mode or trim only after cs has been low for a full cycle, and stop
the clock low. The fast mode needs a high phase of at least 6 ns and the
low-power mode at least 20 ns. The low phase must be at least 4 ns.

## Trim procedure

The trim codes live in `trim.toml`, one per mode and process corner. To find
a code, run the trim bench at that corner:

```
signoff sim signoff/sram.toml trim --corner tt
```

It reads 0 and 1 at all four codes in both modes, two simulations at a time
of about 3.4 GB each, and prints the bitline
split at dse (`fast_split_mv_N`, `low_power_split_mv_N`), the access time of
each code and `late_enable_v`, the highest tail or latch enable seen before
the next d0. Enter the earliest code whose split is at least 100 mV. Every
read bench stops with an error at a corner that has no code in the table.

A code must hold over the whole supply and temperature range of its process,
so it is accepted only if its split, failure probability and access time
pass at the four supply and temperature extremes of that process. The trim
bench runs at the locked corners only and the model is not built yet, so that
check is not made yet. It is listed in `signoff/pending`.

## Using the project

The project needs these tools on PATH: `signoff` (the sign-off command),
`ngspice`, `yosys` with read_slang, GNU make and Python 3.11, with the PDK
under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

Run the array bench at typical, which writes and reads back a checkerboard
and its inverse and prints the read errors and the access times:

```
make array
```

Run the tests of the project's own scripts and the whole sign-off, as CI
does:

```
make test
```

A whole `.ci/run` took 47 minutes on 8 cores in a clean clone with an empty
HOME (the run of 2026-12-25), most of it the array bench at tt, ss and ff in
parallel.

Both commands create the Python environment in `.venv` and synthesise the
control logic into `build/` first. `make netlists` types out the macro
netlists in `netlists/` again after a block changes. signoff compares them
with a fresh copy on every run.

## Files

| path | content |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/sram_ctrl.sv | control logic, data registers and output latches |
| netlists/ | critical-path and full macro netlists, generated by scripts/make_netlists.py |
| benches/ | ngspice decks of the blocks |
| scripts/sram_bench.py | whole-macro benches (array, read_fast, read_lp, energy, trim) |
| scripts/rsnm.py | read static noise margin bench |
| trim.toml | trim codes |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/design_review.rst | review findings and the runs that cover them |
| doc/failures/ | design failures met, with cause and fix |
