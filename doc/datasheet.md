# SRAM 32x32 macro datasheet

The macro is a 1 Kbit static RAM of 32 words by 32 bits for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It holds the defect map and per-row calibration of an image sensor's readout chip. A static pin selects one of two read modes: fast mode for line-rate calibration and low-power mode for idle frames. The mode switches the sense amplifier's tail current, and a 2-bit trim sets when sensing starts against the bitline split.

Each bit has its own column of 32 six-transistor cells with a precharge, a write driver and a current-mirror sense amplifier, so a word is one row and there is no column multiplexer. A static 5-to-32 decoder drives the wordlines. An inverter-chain delay line, started by the clock's rising edge, times the wordline (d0) and the amplifier's tail (dse, chosen by the trim); a replica of the amplifier times the output latch (dlat), and a read-done latch then turns the tails off. The control logic is synthesised to sky130_fd_sc_hd cells and placed and routed by the stock OpenROAD flow.

Unless a figure names another run, it comes from the clean-clone CI run of 2026-12-26 at commit add2e99 (`bash .ci/run` in a fresh clone with an empty HOME, which runs `make test` and so `signoff run signoff/sram.toml` and `signoff run signoff/sram_column.toml`). The source column says where a figure comes from: the extracted column (a macro bench whose column 31 is the drawn column's capacitance-only extraction, the other blocks schematics with estimated wire loads, and the control logic the kit cells of its synthesised netlist behind the routed clock tree with its wire loads), the schematic, or the model. signoff labels every figure of a command bench "schematic", because it takes such figures as printed.

## Pins

| pin | direction | function |
|---|---|---|
| clk | input | a rising edge starts an access, and the low phase precharges |
| rst_n | input | asynchronous reset, active low, which holds the array idle and clears dout |
| cs | input | chip select, active high, held from the rising edge |
| we | input | 1 writes din, 0 reads, held from the rising edge |
| addr[4:0] | input | word address, held from the rising edge |
| din[31:0] | input | write data, held from the rising edge of a write |
| dout[31:0] | output | read data, valid by the access time and held until the next read |
| mode | input | 1 fast, 0 low power, static |
| trim[1:0] | input | sense-enable delay code, static, from the trim table below |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

A cycle is the clock's high phase, in which the macro reads or writes, followed by its low phase, in which the bitlines precharge. cs, we, the address and din are held in latches that are open only in the low phase, once the clock, the delay line's taps and a replica wordline are all low, and that close at the rising edge. The inputs may therefore change at the falling edge before the access, the decode settles while precharge is on, and no address moves while a wordline is on. din is loaded only on a write, so the write data latch holds still during reads. A deselected cycle (cs low) leaves the array and dout untouched.

In a read, the wordline rises at d0, which the delay line takes from its fourth stage. The selected mode's tail turns on one driver after dse, which the trim places where the bitline split has grown to 100 to 250 mV. The tail driver's nand also pulls cut_n low, which ends the read's wordline at the row decoder's group enables, so the amplifier senses the split held on the floating bitlines and a bitline stops well above ground (LOWEST_BL). The output latches open at dlat, once the replica of the amplifier has resolved. dlat also sets a read-done latch in sense_enable, which after a short delay ends dlat, so the output latches close, and then turns the tails off, so the amplifiers reset and stop drawing long before the clock falls. dout must be valid within the high phase and then holds until the next read. If the clock falls before the read-done latch acts, as at ss, 1.60 V and 100 C, the clock's fall closes the latches instead, and the tails turn off when dse falls. In a write, the write drivers pull the chosen bitline of each column low from d0 until the clock falls, and the wordline stays on for the whole high phase. Precharge starts after the clock has fallen, d0 has fallen and a replica wordline, driven and loaded as a real one, is off.

mode and trim are static. Change them only after cs has been low for a whole cycle, and stop the clock low. A write needs only the fast mode's cycle (6 ns high, 4 ns low) in either mode, since the mode steers only the read's tail.

## Timing

```
                  fast mode: high >= 6 ns, low >= 4 ns      low-power mode: high >= 20 ns, low >= 4 ns
clk          ____/''''''''''''''''''''''''''''\________/'''''''''''''''''''''''''''''''''''''''''''\___
addr cs we   ==X=====================================X==========================================X===
             (change at the falling edge, held from the rising edge)
access latch ''''\____________________________________/'''\_________________________________________/''
d0           _____/''''''''''''''''''''''''''''''\_________/''''''''''''''''''''''''''''''''''''''\_____
dse          _______/''''''''''''''''''''''''''''\____________/'''''''''''''''''''''''''''''''''''\____
tail (read)  ________/'''''''''''''''\__________________________/'''''''''''''''''''''''''''\__________
read wordline ______/'''\__________________________________/'''\____________________________________
write wordline _____/'''''''''''''''''''''''''''''''\______  (write: from d0 until clk falls)
wr_en        ______/''''''''''''''''''''''''''''''\______  (write only)
dlat, latch  _________________/''''\_____________________________________/''''\____________________
             (the read-done latch ends dlat, then turns the tail off about 0.4 ns later)
dout         =====old==========X=====new==========================old=====X=======new==============
                               |<- access ->|                             |<------ access ------>|
pre_n (low = precharge)  ''''''''''''''''''''''''''\____/''''''''''''''''''''''''''''''''''''''\____
```

| parameter | fast mode | low-power mode |
|---|---|---|
| clock high phase | at least 6 ns | at least 20 ns |
| clock low phase | at least 4 ns | at least 4 ns |
| access time, clk rising to dout at 50%, worst corner (ss) | 4.787 ns (limit 6 ns) | 10.271 ns (limit 20 ns) |
| access time at 1.62 V and 85 C, worst process (ss) | 5.145 ns (limit 6 ns) | not a row |
| write cycle | at least 6 ns high, 4 ns low | same as fast mode |
| inputs | change at the falling edge before the access | same |
| mode or trim change | after a whole deselected cycle | same |

At tt the read path's edges fall as below, after the clock's rising edge at the macro's pin (read_fast and read_lp at tt, the timed reads of the CI run; each row gives the range over those reads).

| event | fast mode | low-power mode |
|---|---|---|
| d0 rises | 0.52 ns | 0.52 ns |
| dse rises (code 1) | 0.96 ns | 0.96 ns |
| wordline 31 at its far end, 50% | 0.99 ns | 0.99 ns |
| tail enable at column 31 | 1.16 ns | 1.16 ns |
| wordline 31 at its far end below 10% (read cut) | 1.93 to 1.94 ns | 1.93 to 1.94 ns |
| dlat rises | 2.48 to 2.55 ns | 3.98 to 5.36 ns |
| latch_en rises | 2.77 to 2.85 ns | 4.28 to 5.66 ns |
| dout at 50% | 3.02 to 3.13 ns | 4.53 to 5.95 ns |

The read's wordline falls about 0.8 ns after the tail turns on, because dse ends it through row_q's latch, the row enable's and3 and buffer, the group enable and the wordline driver. In fast mode a read right after a write is the slowest of the timed reads at every corner. In low-power mode a read after a read is slower, because the replica that times dlat starts from the state the previous read left. The read benches time 1 and 0 right after a write and after a read, and 0 after a deselected cycle, and report the worst.

## Results

Binding rows of the specification, at every corner (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf, fast NMOS and slow PMOS, 1.62 V 85 C; fs, slow NMOS and fast PMOS, 1.62 V 85 C):

| row | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| read errors, checkerboard and inverse on the critical row and column, both modes | 0 | 0 | 0 | 0 | 0 | 0 | array bench, extracted column |
| fast-mode access time, address to data | at most 6 ns | 3.134 | 4.787 | 2.341 | 3.993 | 3.994 | read_fast, extracted column |
| low-power access time | at most 20 ns | 5.949 | 10.271 | 3.989 | 8.974 | 7.643 | read_lp, extracted column |
| read static noise margin | at least 150 mV | 533.3 | 499.6 | 537.1 | 447.8 | 521.2 | rsnm, schematic cell |
| read static noise margin, mean minus 3 sigma, 30 samples | at least 50 mV | | | | | 503.1 | rsnm, schematic cell |
| sense-amplifier offset sigma, 30 samples, untrimmed | at most 12 mV | 6.88 | 7.18 | 6.58 | 7.18 | 6.47 | sa_offset, extracted column |
| fast-mode read energy, one word at a 10 ns cycle | at most 30 pJ | 19.00 | | | | | energy, critical-row netlist |
| fast-mode read-failure probability per bit, worse of two samples | below 1e-6 | 7.6e-87 | 1.5e-66 | 2.5e-91 | 9.2e-41 | 6.8e-62 | model, extracted offset |
| model access time against the column, worse mode | within 10% | 3.12% | 4.06% | 3.24% | 2.82% | 2.88% | model against extracted column |
| standby leakage of the whole macro (stretch) | at most 2 uA | | | 69.3, missed | | | leakage, schematic, 85 C |

The energy benches run on the critical-row netlist, whose column 31 is the extraction and whose other 31 columns are lumped schematic columns carrying the drawn column's extracted wiring on every net (`doc/macro_netlists.md`). The figure is that netlist's supply charge over one read cycle, all 32 bits simulated, not scaled.

The project's own rows, at the same corners and from the same run:

| row | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| d0 after the decode of row 31 to row 0 | at least 0.1 ns | 2.366 | 1.286 | 2.787 | 1.866 | 2.049 | read_fast |
| row 31 kept after a write to row 0 | 0 errors | 0 | 0 | 0 | 0 | 0 | read_fast |
| split where the tail enable crosses half supply, fast mode, least of five reads | at least 100 mV | 168.1 | 176.5 | 152.2 | 116.7 | 135.8 | read_fast |
| the same, greatest of five reads | at most 250 mV | 186.0 | 193.7 | 169.4 | 130.4 | 150.5 | read_fast |
| lowest read bitline, fast mode | at least 0.05 V | 0.392 | 0.096 | 0.577 | 0.365 | 0.575 | read_fast |
| latch enable after sa_out has switched, fast mode | above 0 ns | 0.257 | 0.553 | 0.175 | 0.326 | 0.172 | read_fast |
| the same, low-power mode | above 0 ns | 0.904 | 1.880 | 0.472 | 1.291 | 0.447 | read_lp |
| precharge after the wordline is below 10%, fast mode | above 0 ns | 4.649 | 4.027 | 4.928 | 4.367 | 4.268 | read_fast |
| the same, low-power mode | above 0 ns | 18.650 | 18.033 | 18.927 | 18.366 | 18.267 | read_lp |
| low-power read energy, one word at a 24 ns cycle | at most 8.7 pJ | 20.01, missed | | | | | energy_lp, critical-row netlist |
| model split at the tail, fast read of 0 after a write | at least 81 mV | 198.5 | | | | | model_split, model |

At 1.62 V and 85 C, where the cell reads least, read_fast runs again at tt, ss and ff (sf and fs already run there):

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| fast-mode access time | at most 6 ns | 3.970 | 5.145 | 3.191 | read_fast |
| split at the tail, least of five reads | at least 100 mV | 133.8 | 137.1 | 125.8 | read_fast |
| the same, greatest of five reads | at most 250 mV | 148.9 | 152.5 | 139.3 | read_fast |

The precharge rows are large because a read's wordline now falls soon after the tail turns on, long before the clock falls. The array bench took 12.3 to 14.5 minutes a corner in that run (the column's run 8.3 to 9.8, the row's 4.0 to 4.6). The drawn column's own configuration passed DRC (Magic and the kit's KLayout deck), LVS and extraction, caught its planted layout fault, and met its read_split row on the extraction. The planted circuit, cell and logic faults were caught. Outside CI, the full 1024-cell netlist, with all 32 columns as the drawn column's extraction, read 4 ps (tt) and 23 ps (ss) slower than the critical-column netlist that read_fast uses (runs of 2026-12-26, `doc/macro_netlists.md`); ff, sf and fs were not run.

## Read energy and the floating bitlines

In a read, dse clears row_q and so ends the wordline, and the amplifier senses the split held on the floating bitlines. A bitline then stops well above ground instead of being pulled to 0 V, and precharge restores less charge. The energy benches integrate the supply current over the read cycle of a read of 1s right after writes, and print each phase (CI run):

| mode | cycle | high phase | low phase | read |
|---|---|---|---|---|
| fast | 10 ns | 9.49 pJ | 9.51 pJ | 19.00 pJ (limit 30 pJ) |
| low power | 24 ns | 11.11 pJ | 8.90 pJ | 20.01 pJ (own row, at most 8.7 pJ, missed) |

The low-power read does not yet save energy. The wordline falls about 0.8 ns after the tail turns on (0.97 ns after dse at tt), because the cut runs through row_q's latch, the row enable's gate and buffer, the group enable and the wordline driver, so one bitline of every column still falls to 0.39 V at tt and 0.10 V at ss. In low-power mode the 32 amplifiers' output inverters also draw about 430 uA for about 8 ns while they resolve on the small tail current, and the tails stay on until the clock falls. A faster cut and a read-done latch that closes the tails once the replica has resolved are the next steps. The same read cost 17.4 pJ (fast) and 17.7 pJ (low power) before the cut, on netlists that lacked the drawn column's wiring.

| figure, worst of the five timed reads | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| lowest read bitline, fast mode (V) | 0.392 | 0.096 | 0.577 | 0.365 | 0.575 |
| lowest read bitline, low-power mode (V) | 0.411 | 0.103 | 0.628 | 0.382 | 0.587 |
| kick on the floating bitlines, fast mode (mV) | 279 | 188 | 352 | 215 | 138 |
| kick on the floating bitlines, low-power mode (mV) | 184 | 132 | 239 | 124 | 57 |

The kick is the largest move of either bitline or of the split from the wordline's fall to the clock's. It comes from the input device on the bl side going into triode once the amplifier has resolved to 1, which draws its channel charge from the floating bl (`doc/macro_netlists.md`), so it comes after the decision. The latch rows show that the output latch opens after sa_out has switched at every corner.

## Read model

The read model in `model/sram_model.py` works from four parameters that the model bench (`scripts/model_bench.py`) simulates at each corner: the cell's read current against its wordline's level (64 separately placed cells, and one more swept from 0 to vdd), the bitline capacitance of the extracted column (a 1 MHz small-signal current into bl with every wordline, the precharge, the write driver and both tails off), the time from the clock edge to the far wordline and to the tail enable at column 31 (a read on the critical-column netlist), and the amplifier's offset (16 amplifiers, each in its own extracted column, swept both ways).

| equation | model |
|---|---|
| 1, bitline split | dV/dt = I_cell(V_wl(t)) / C_bl, integrated along the simulated far-end wordline |
| 2, split spread | sigma_dV = dV sigma_I / I_cell |
| 3, offset | normal, with the ensemble's mean and sigma |
| 4, failure probability | P = Q((dV - mu_os) / sqrt(sigma_os^2 + sigma_dV^2)), the worse of the two data values |
| 5, access time | the sum of the read path's stages: clock to dse at the trim code, dse to dlat, dlat to latch_en, latch_en to dout |

A bit fails when the amplifier's offset opposes the split at the moment the tail turns on and exceeds it. The split is taken where column 31's tail enable crosses half supply, in a fast read of 0 right after a write of 1s to row 30, because that read starts from the bitlines that a write has just left. The access stages come from runs of the blocks without the array at the mode's clock: the delay line with its trim code, the sense enable driving 32 amplifiers, the control's latch-enable gate and driver, and one whole data bit with its dout into a kit inverter. The model's access time is compared with the extracted column's in each mode, for reads that follow a read of the other value, as the stage runs do.

The model's parameters and results in the CI run, fast mode. Each corner has one run with plain models and two mismatch samples.

| corner | C_bl (fF) | I_cell (uA) | split at the tail, model / column (mV) | sample: I_cell sigma (uA), offset mean and sigma (mV), split model / column (mV), failure probability | access, model / column, fast (ns) | low power (ns) |
|---|---|---|---|---|---|---|
| tt | 36.65 | 73.2 | 193.4 / 169.0 | 1: 1.67, -3.59, 7.90, 178.7 / 157.8, 7.6e-87; 2: 1.82, -4.41, 6.41, 188.7 / 159.4, 1.2e-119 | 2.962 / 3.057 | 5.859 / 5.950 |
| ss | 37.33 | 60.5 | 196.9 / 176.6 | 1: 1.67, -5.88, 8.48, 173.5 / 155.1, 1.5e-66; 2: 1.83, -6.68, 6.72, 194.0 / 165.0, 2.1e-98 | 4.515 / 4.706 | 10.101 / 10.274 |
| ff | 36.19 | 88.7 | 179.2 / 152.0 | 1: 1.73, -3.55, 7.27, 164.3 / 143.5, 2.5e-91; 2: 1.90, -4.28, 6.10, 177.6 / 147.2, 6.3e-129 | 2.213 / 2.287 | 3.926 / 3.988 |
| sf | 35.98 | 52.9 | 138.4 / 116.7 | 1: 1.27, -4.55, 8.47, 124.0 / 105.9, 9.2e-41; 2: 1.39, -5.34, 6.68, 137.5 / 112.2, 3.2e-68 | 3.786 / 3.896 | 8.879 / 8.975 |
| fs | 37.70 | 43.3 | 157.7 / 136.2 | 1: 1.17, -5.06, 7.16, 138.9 / 123.5, 6.8e-62; 2: 1.28, -5.46, 6.10, 142.7 / 119.2, 4.3e-77 | 3.711 / 3.821 | 7.542 / 7.641 |

The model's split is 11 to 19% above the column's. It leaves out the wordline's coupling into the bitlines while it rises and the amplifier's kick into blb when its tail turns on, which together take 15 to 30 mV from the split by the time the tail is on (bitline_split.png). With the column's split in place of the model's, the worst sample (sf, 105.9 mV against an offset of -4.6 mV and 8.5 mV sigma) still fails with a probability far below 1e-6, so the row's margin does not rest on that difference.

The access model sums stage delays from runs of the blocks without the array, with the 32 drawn columns' wiring on the tails and outputs as in the macro netlists, and agrees with the column within 2.8 to 4.1% in fast mode and 1.1 to 1.7% in low-power mode. The latch opening, which the replica times, ends the access in both modes while the amplifier resolves first, so the access time does not move with the cell current; the read benches' latch rows check that order at every corner.

![Bitline split, model against the extracted column](bitline_split.png)

The offset histogram below is that of the sa_offset bench's 30 samples at each corner (one extracted column each, fast tail); the model's own ensembles are the 16 amplifiers of each sample above.

![Offset histogram](offset_histogram.png)


## Trim procedure

The trim sets the time from the clock edge to sensing, and so the bitline split that the amplifier sees. The codes live in `trim.toml`, one per mode and process corner, and every bench that reads takes its code from there by the corner's process. A corner with no code stops the bench with an error.

Between d0 and the trim stage the delay line has one tracking stage, whose node discharges through a copy of the cell's read stack (the 0.42/0.60 access device in series with the 1.68/0.30 pull-down). Hot and at low supply the cell reads about a third less while a plain inverter stage hardly slows, so a chain of plain stages senses at a smaller split there. The tracking stage slows with the cell (277 ps at ss, 1.62 V, -40 C against 304 ps at 85 C, and 184 ps at tt, 1.8 V, 27 C; delay_line bench, 2026-12-26), which keeps each code's split within a narrower band over supply and temperature.

A code must hold over the whole supply and temperature range of its process. To choose one, run the trim sweep at the four extremes (1.62 and 1.98 V, -40 and 85 C) of that process:

```
signoff sim signoff/sram.toml trim_sweep --corner tt --at vdd=1.62 --at temp=85
```

The sweep reads 1 and 0 on the extracted column at every code in one simulation, each read right after a write of the opposite word to another row, and prints for each code the lesser and greater split where column 31's tail enable crosses half supply (`split_mv_N`, `split_max_mv_N`), the latch margin and the access time. `make trim-sweep` runs all 20 extremes into `build/trim_sweep` and summarises them. Enter the code whose splits stay from 100 to 250 mV at all four extremes of the process, and at tt one with a code free on each side. The low-power codes are the same, since both tails are enabled by the same dse.

The table comes from `make trim-sweep` (`TRIM_SWEEP_JOBS=7`), run on 2026-12-26 at commit 761ba3d, whose circuits are those of this release but for the routed clock tree's wire loads. It gives the lesser split of the two reads in mV, codes 0 to 3, and the chosen code.

| process | 1.62 V, -40 C | 1.62 V, 85 C | 1.98 V, -40 C | 1.98 V, 85 C | code |
|---|---|---|---|---|---|
| tt | 136, 177, 220, 263 | 105, 135, 164, 197 | 163, 214, 261, 319 | 124, 161, 193, 236 | 1 |
| ss | 177, 227, 277, 329 | 138, 176, 213, 254 | 205, 266, 323, 390 | 154, 198, 236, 286 | 0 |
| ff | 102, 135, 169, 209 | 78, 103, 127, 156 | 119, 160, 199, 247 | 94, 126, 154, 191 | 2 |
| sf | 155, 199, 237, 278 | 118, 149, 177, 211 | 185, 237, 288, 343 | 141, 179, 213, 256 | 0 |
| fs | 145, 190, 235, 284 | 105, 137, 165, 201 | 158, 210, 258, 314 | 119, 156, 187, 230 | 1 |

At the chosen codes the least split over the 20 extremes is 117.6 mV (sf, 1.62 V, 85 C) and the greatest 225.0 mV (tt, 1.98 V, -40 C, the read of 1). A code step is 25 to 67 mV. Before the tracking stage, the split at tt's code fell to 67.6 mV at 1.62 V and 85 C (design review, T4).

![Split at the tail against trim code at the four extremes](trim_split.png)

## Standby leakage

With the clock stopped low and the macro deselected, the whole macro draws 69.3 uA at ff and 85 C, against the stretch row's 2 uA, which it misses. The leakage bench measures the critical-row netlist and adds the inverters of the 961 cells that it holds only as lumped access devices. Its breakdown puts one copy of each block on its own supply with its inputs at their standby levels and scales it to the macro:

| block | count | standby current at ff, 85 C |
|---|---|---|
| sense amplifiers, tails off | 32 | 33.3 uA |
| row decoder and wordline drivers | 1 | 23.7 uA |
| write drivers | 32 | 6.1 uA |
| delay line, sense enable and wordline replica | 1 | 5.7 uA |
| cells, inverters and bitline side | 1024 | 0.05 uA |
| control logic and data bits | 1 | 0.03 uA |
| clock tree and column-wide drivers | 1 | 0.01 uA |
| sum | | 68.8 uA |

The sum is within 0.6% of the macro's figure. The periphery sets it: the amplifiers' output stage (a 4 um lvt pull-up held off) and the 32 wordline drivers' 14 um pull-ups, held off, draw most of it, and the timing blocks' share grew from 3.6 uA with the 30 um tail drivers. A sleep state with high-threshold headers over that periphery is the planned cut and is not built yet.

## Control logic

The control logic (`rtl/sram_ctrl.sv`) holds cs, we, the address and row_q, the access's wordline enable, in latches that are open only while `capture = ~(clk | d0 | dse | wl_replica)` is high, and each bit's write data in a latch that also needs we. dse clears row_q in a read, which ends the read's wordline one and3 away from d0. The output latches open at `read & clk & dlat`.

The self-checking testbench in Icarus (`tb/sram_ctrl_tb.sv`) has its own reference model of the timing table above. It runs directed cases and 4000 seeded random reads, writes, deselects and mode changes, and checks the latched access, the capture window, the wordline cut, the order and gating of row_en, pre_n, wr_en, the tail enables and latch_en against d0, dse and dlat, and the output latches. The reset test (`tb/sram_ctrl_reset_tb.sv`) asserts reset in twelve phases of a read, a write and a deselected cycle from a power-up with every pin unknown, and counts every unknown output. Both ran clean in the CI run (`failures = 0`, `unknown_outputs = 0`), and the planted logic fault (wr_en left ungated by d0) was caught there.

The stock OpenROAD flow places and routes sram_ctrl on sky130hd (`bash scripts/flow.sh`) and times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. Every analog edge in its constraints is a transistor run at that Liberty corner's conditions (`doc/flow_attempts.md`). The route has no violation, and setup and hold slack are 0.113 ns and 0.149 ns, the worst of both corners (CI run). The dout check at the slow corner sets the setup slack, since at 1.60 V and 100 C the fast read takes 5.30 ns of its 6 ns high phase. The clock reaches only the five gates that join it with the taps, through the routed tree, whose insertion delay is 0.47 to 0.52 ns at the slow corner and 0.18 to 0.20 ns at the fast one, with under 1 ps of skew.

## Layout

The drawn unit is one column: 32 cells in mirrored pairs, the precharge above them and the write driver and sense amplifier below, generated by `layout/sram_column.py` (`doc/column_layout.md`). The column is 1172.4 um2, and the planted layout fault (a bitline contact left out) fails LVS.

![Column layout](column_layout.png)
