# SRAM 32x32 macro datasheet

The macro is a 1 Kbit static RAM of 32 words by 32 bits for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It holds the defect map and per-row calibration of an image sensor's readout chip. A static pin selects one of two read modes: fast mode for line-rate calibration and low-power mode for idle frames. The mode switches the sense amplifier's tail current, and a 2-bit trim sets when sensing starts against the bitline split.

Each bit has its own column of 32 six-transistor cells with a precharge, a write driver and a current-mirror sense amplifier, so a word is one row and there is no column multiplexer. A static 5-to-32 decoder drives the wordlines. An inverter-chain delay line, started by the clock's rising edge, times the wordline (d0) and the amplifier's tail (dse, chosen by the trim); a replica of the amplifier times the output latch (dlat), and a read-done latch then turns the tails off. The control logic is synthesised to sky130_fd_sc_hd cells and placed and routed by the stock OpenROAD flow.

Unless a figure names another run, it comes from the clean-clone CI run of 2026-12-27 at commit ce834dd (`bash .ci/run` in a fresh clone with an empty HOME, which runs `make test` and so `signoff run signoff/sram.toml` and `signoff run signoff/sram_column.toml`). The source column says where a figure comes from: the extracted column (a macro bench whose column 31 is the drawn column's capacitance-only extraction, the other blocks schematics with estimated wire loads, and the control logic the kit cells of its synthesised netlist behind the routed clock tree with its wire loads), the schematic, or the model. signoff labels every figure of a command bench "schematic", because it takes such figures as printed.

## Pins

| pin | direction | function |
|---|---|---|
| clk | input | a rising edge starts an access, and the low phase precharges |
| rst_n | input | asynchronous reset, active low, which holds the array idle and clears dout |
| cs | input | chip select, active high, held from the rising edge |
| we | input | 1 writes din, 0 reads, held from the rising edge |
| addr[4:0] | input | word address, held from the rising edge |
| din[31:0] | input | write data, held from the rising edge of a write |
| dout[31:0] | output | read data, valid by the access time and held until the next read. Access times are for one sky130_fd_sc_hd__inv_1 input on each dout. Buffer dout before a longer wire, since a few tens of fF can take the fast access past 6 ns at ss, 1.62 V and 85 C |
| mode | input | 1 fast, 0 low power, static |
| trim[1:0] | input | sense-enable delay code, static, from the trim table below |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

A cycle is the clock's high phase, in which the macro reads or writes, followed by its low phase, in which the bitlines precharge. cs, we, the address and din are held in latches that are open only in the low phase, once the clock, the delay line's taps and a replica wordline are all low, and that close at the rising edge. The inputs may therefore change at the falling edge before the access, the decode settles while precharge is on, and no address moves while a wordline is on. din is loaded only on a write, so the write data latch holds still during reads. A deselected cycle (cs low) leaves the array and dout untouched.

In a read, the wordline rises at d0, which the delay line takes from its fourth stage. The selected mode's tail turns on one driver after dse, which the trim places where the bitline split has grown to 100 to 250 mV in the project's benches, which simulate the kit's standard cells without junction areas or cell wiring. With the cells' layout parasitics the wordline rises later and the split at the tail is smaller, and it can fall below 100 mV. Reads still resolve, because the wordline stays on after the tail turns on. The tail driver's nand also pulls cut_n low, which ends the read's wordline at the row decoder's group enables, so the amplifier senses the split held on the floating bitlines and a bitline stops well above ground (at least 0.91 V at tt and 0.62 V at ss). The output latches open at dlat, once the replica of the amplifier has resolved. dlat also sets a read-done latch in sense_enable, which after a short delay ends dlat, so the output latches close, and then turns the tails off, so the amplifiers reset and stop drawing. dout must be valid within the high phase and then holds until the next read. In a write, the write drivers pull the chosen bitline of each column low from d0 until the clock falls, and the wordline stays on for the whole high phase. Precharge starts after the clock has fallen, d0 has fallen and a replica wordline, driven and loaded as a real one, is off.

The clock's fall also ends a read, since latch_en needs the clock at the control logic and dse's fall turns the tails off, and the two paths race inside the specified range. The table gives the edges that end a fast read, in ns after the clock's rise at the macro's pin, over the timed reads of read_fast (tt, ss) and of read_fast_low_hot (1.62 V, 85 C), read from the benches' waveform tables in the CI run. The last two rows are the benches' latch_open_ns and output_held_ns.

| edge | tt | ss | tt, 1.62 V, 85 C | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| dlat ends (read-done latch) | 3.53 to 3.60 | 5.43 to 5.52 | 4.40 to 4.52 | 5.71 to 5.89 | 3.50 to 3.59 |
| latch_en falls at the far end | 3.80 to 3.87 | 5.85 to 5.93 | 4.72 to 4.84 | 6.10 to 6.29 | 3.77 to 3.85 |
| tail enable at column 31 falls | 4.05 to 4.12 | 6.22 to 6.30 | 5.01 to 5.13 | 6.37 to 6.45 | 4.02 to 4.11 |
| clock falls at the pin | 5.99 | 5.99 | 6.00 | 5.99 | 5.98 to 5.99 |
| dse falls | 6.11 | 6.16 | 6.13 to 6.14 | 6.16 | 6.10 |
| clock falls at the control logic | 6.23 | 6.39 | 6.28 | 6.35 | 6.23 |
| output latches open, shortest | 0.996 | 1.631 | 1.186 | 1.569 | 0.915 |
| sa_out31 held after the close, shortest | 2.143 | 2.963 | 2.284 | 2.357 | 1.861 |

The done latch closes the output latches before the clock falls at the control logic at every point, but in the slow process the race is close. At ss (1.62 V, -40 C) dlat ends 0.47 to 0.56 ns before the clock falls at the pin, and the tails turn off 0.06 to 0.14 ns after dse has fallen, so dse's fall and the done latch reach the tail drivers together. At ss, 1.62 V and 85 C dlat ends only 0.10 ns before the clock falls at the pin and 0.46 ns before it falls at the control logic, latch_en falls after the pin's clock has fallen, and dse's fall turns the tails off first. The output latches still stay open 1.57 ns there and sa_out31 holds 2.36 ns after they close, so no read is lost. The rows latch_open_fast_low_hot and output_held_fast_low_hot check both at 1.62 V and 85 C at tt, ss and ff.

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
             (at tt the read-done latch ends dlat, then turns the tail off about 0.5 ns later)
dout         =====old==========X=====new==========================old=====X=======new==============
                               |<- access ->|                             |<------ access ------>|
pre_n (low = precharge)  ''''''''''''''''''''''''''\____/''''''''''''''''''''''''''''''''''''''\____
```

| parameter | fast mode | low-power mode |
|---|---|---|
| clock high phase | at least 6 ns | at least 20 ns |
| clock low phase | at least 4 ns | at least 4 ns |
| access time, clk rising to dout at 50%, worst corner (ss) | 4.830 ns (limit 6 ns) | 9.742 ns (limit 20 ns) |
| access time at 1.62 V and 85 C, worst process (ss) | 5.188 ns (limit 6 ns) | not a row |
| write cycle | at least 6 ns high, 4 ns low | same as fast mode |
| inputs | change at the falling edge before the access | same |
| mode or trim change | after a whole deselected cycle | same |

At tt the read path's edges fall as below, after the clock's rising edge at the macro's pin (read_fast and read_lp at tt, the timed reads of the clean-clone CI run at 647515c, on the circuits before the replica's NAND3, which moved no read's time by more than 7 ps at tt and ss (`doc/convergence.md`); each row gives the range over those reads).

| event | fast mode | low-power mode |
|---|---|---|
| d0 rises | 0.51 to 0.52 ns | 0.51 to 0.52 ns |
| dse rises (code 1) | 0.97 ns | 0.97 ns |
| wordline 31 at its far end, 50% | 0.99 ns | 0.99 ns |
| tail enable at column 31 | 1.17 ns | 1.17 ns |
| wordline 31 at its far end below 10% (read cut) | 1.62 ns | 1.64 ns |
| dlat rises | 2.51 to 2.58 ns | 4.04 to 4.42 ns |
| latch_en rises | 2.81 to 2.87 ns | 4.34 to 4.73 ns |
| dout at 50% | 3.05 to 3.16 ns | 4.58 to 5.01 ns |
| latch_en falls (read-done latch) | 3.80 to 3.87 ns | 5.34 to 5.73 ns |
| tail enable at column 31 falls | 4.06 to 4.12 ns | 5.59 to 5.98 ns |

The read's wordline falls about 0.45 ns after the tail turns on: cut_n falls two gates after the tail driver's nand, and the group enable and the wordline driver follow. Before the cut moved to the group enables it ran through row_q's latch, the row enable's and3 and buffer, and fell 0.8 ns after the tail. At tt the tails turn off about 0.25 ns after the output latches have closed, well before the clock falls, in both modes. A read of 1 right after a write is the slowest of the timed reads at every corner in both modes. Before the read-done latch, a low-power read after a read was slower, because the replica that times dlat started from the state the previous read had left; now every amplifier and the replica reset within each read. The read benches time 1 and 0 right after a write and after a read, and 0 after a deselected cycle, and report the worst.

## Results

Binding rows of the specification, at every corner (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C; sf, fast NMOS and slow PMOS, 1.62 V 85 C; fs, slow NMOS and fast PMOS, 1.62 V 85 C):

| row | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| read errors, checkerboard and inverse on the critical row and column, both modes | 0 | 0 | 0 | 0 | 0 | 0 | array bench, extracted column |
| fast-mode access time, address to data | at most 6 ns | 3.160 | 4.829 | 2.364 | 4.032 | 4.033 | read_fast, extracted column |
| low-power access time | at most 20 ns | 5.013 | 9.743 | 2.749 | 7.065 | 5.596 | read_lp, extracted column |
| read static noise margin | at least 150 mV | 533.3 | 499.6 | 537.1 | 447.8 | 521.1 | rsnm, schematic cell |
| read static noise margin, mean minus 3 sigma, 30 samples | at least 50 mV | | | | | 503.1 | rsnm, schematic cell |
| sense-amplifier offset sigma, 30 samples, untrimmed | at most 12 mV | 6.88 | 7.18 | 6.58 | 7.18 | 6.47 | sa_offset, extracted column |
| fast-mode read energy, one word at a 10 ns cycle | at most 30 pJ | 16.71 | | | | | energy, critical-row netlist |
| fast-mode read-failure probability per bit, worse of two samples | below 1e-6 | 4.5e-92 | 1.3e-72 | 2.3e-98 | 2.1e-44 | 3.6e-66 | model, extracted offset |
| model access time against the column, worse mode | within 10% | 3.14% | 3.89% | 3.37% | 2.85% | 2.87% | model against extracted column |
| standby leakage of the whole macro (stretch) | at most 2 uA | | | 70.2, missed | | | leakage, schematic, 85 C |

The energy benches run on the critical-row netlist, whose column 31 is the extraction and whose other 31 columns are lumped schematic columns carrying the drawn column's extracted wiring on every net (`doc/macro_netlists.md`). The figure is that netlist's supply charge over one read cycle, all 32 bits simulated, not scaled.

The project's own rows, at the same corners and from the same run:

| row | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| d0 after the decode of row 31 to row 0 | at least 0.1 ns | 2.326 | 1.193 | 2.784 | 1.800 | 1.999 | read_fast |
| row 31 kept after a write to row 0 | 0 errors | 0 | 0 | 0 | 0 | 0 | read_fast |
| split where the tail enable crosses half supply, fast mode, least of five reads | at least 100 mV | 178.0 | 183.2 | 163.0 | 123.3 | 142.9 | read_fast |
| the same, greatest of five reads | at most 250 mV | 194.2 | 203.3 | 177.4 | 136.8 | 156.8 | read_fast |
| lowest read bitline, fast mode | at least 0.05 V | 0.907 | 0.621 | 1.114 | 0.831 | 1.004 | read_fast |
| latch enable after sa_out has switched, fast mode | above 0 ns | 0.257 | 0.557 | 0.176 | 0.326 | 0.170 | read_fast |
| the same, low-power mode | above 0 ns | 0.789 | 1.722 | 0.437 | 1.114 | 0.290 | read_lp |
| output latches open, fast mode | at least 0.6 ns | 0.996 | 1.631 | 0.709 | 1.181 | 1.243 | read_fast |
| the same, low-power mode | at least 0.6 ns | 0.997 | 1.635 | 0.708 | 1.185 | 1.242 | read_lp |
| sa_out held after the output latches close, fast mode | at least 0 ns | 2.143 | 2.963 | 1.487 | 2.824 | 1.996 | read_fast |
| the same, low-power mode | at least 0 ns | 0.907 | 1.680 | 0.718 | 1.178 | 1.051 | read_lp |
| precharge after the wordline is below 10%, fast mode | above 0 ns | 0.810 | 1.447 | 0.531 | 1.064 | 1.018 | read_fast |
| the same, low-power mode | above 0 ns | 0.811 | 1.433 | 0.532 | 1.064 | 1.018 | read_lp |
| low-power read energy, one word at a 24 ns cycle | at most 8.7 pJ | 15.95, missed | | | | | energy_lp, critical-row netlist |
| model split at the tail, fast read of 0 after a write | at least 81 mV | 206.4 | | | | | model_split, model |

At 1.62 V and 85 C, where the cell reads least, the fast reads run again at tt, ss and ff (sf and fs already run there). read_fast_low_hot runs the three of read_fast's five timed reads that set these rows there (`doc/convergence.md`):

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| fast-mode access time | at most 6 ns | 4.008 | 5.187 | 3.223 | read_fast_low_hot |
| split at the tail, least of three reads | at least 100 mV | 140.9 | 143.3 | 133.6 | read_fast_low_hot |
| the same, greatest of three reads | at most 250 mV | 155.5 | 158.5 | 146.0 | read_fast_low_hot |
| output latches open, fast mode | at least 0.6 ns | 1.186 | 1.569 | 0.915 | read_fast_low_hot |
| sa_out held after the output latches close, fast mode | at least 0 ns | 2.284 | 2.357 | 1.861 | read_fast_low_hot |

The precharge rows take the writes of row 31 as well as the timed reads. A write's wordline stays on until the clock falls, while a read's falls soon after the tail turns on, so a write sets them at every corner. Before this release they took the reads only and read 4.6 to 5.2 ns (fast) and 18.6 to 19.1 ns (low power), whatever precharge did. At 1.62 V and 85 C read_fast_low_hot prints the same margin, 1.026 (tt), 1.344 (ss) and 0.814 ns (ff); no row holds it there.

The array bench took 22.0 to 24.3 CPU minutes a corner in that run (the column's run 17.1 to 19.0, the row's 4.9 to 5.4), where the same work took 15.0 to 17.2 in the run at b50b485 (`doc/ci_cost.md`). The drawn column's own configuration passed DRC (Magic and the kit's KLayout deck), LVS and extraction, caught its planted layout fault, and met its read_split row on the extraction. The planted circuit, cell and logic faults were caught. Outside CI, the full 1024-cell netlist, with all 32 columns as the drawn column's extraction, read 5 ps (tt), 12 ps (ss), 3 ps (ff), 5 ps (sf) and 4 ps (fs) slower than the critical-column netlist that read_fast used then, within 0.3%, on circuits that differ from this release's only in the replica wordline's group enable (a NAND2 there) and the tails-off load (a 5 fF capacitor there) (runs of 2026-12-26, `doc/macro_netlists.md`); read_fast now runs on the read netlist, the same with the row decoder of its rows only, which reads within 7 ps of it.

## Read energy and the floating bitlines

In a read, the tail driver's nand pulls cut_n low, which ends the wordline at the row decoder's group enables, and the amplifier senses the split held on the floating bitlines. A bitline then stops well above ground instead of being pulled to 0 V, and precharge restores less charge. Once the replica has resolved, the read-done latch closes the output latches and turns the tails off, so the amplifiers reset and stop drawing within the high phase instead of at the clock's fall. The energy benches integrate the supply current over the read cycle of a read of 1s in all 32 bits right after writes of the opposite words, and print each phase (CI run):

| mode | cycle | high phase | low phase | read |
|---|---|---|---|---|
| fast | 10 ns | 12.01 pJ | 4.70 pJ | 16.71 pJ (limit 30 pJ) |
| low power | 24 ns | 12.57 pJ | 3.38 pJ | 15.95 pJ (own row, at most 8.7 pJ, missed) |

The low-power read now costs less than the fast one, where before this release it cost more (20.01 against 19.00 pJ in the CI run at add2e99, with the wordline cut through the control logic and the tails on until the clock fell). The read-done latch moves the amplifiers' reset into the high phase, which is why that phase grew. The own row's 8.7 pJ is missed after three recorded attempts and is out of reach with the drawn column's amplifier: the blocks other than the amplifiers and the bitlines draw 8.9 pJ of the low-power read, and the amplifiers another 4.9 pJ, mostly through their output stage while the 3 uA tail slews out1 through its trip and while the idle reset restores it. `doc/energy_attempts.md` gives the attempts and the read's energy block by block.

| figure, worst of the five timed reads | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| lowest read bitline, fast mode (V) | 0.907 | 0.621 | 1.114 | 0.831 | 1.004 |
| lowest read bitline, low-power mode (V) | 0.915 | 0.609 | 1.123 | 0.852 | 0.998 |
| kick on the floating bitlines, fast mode (mV) | 207 | 203 | 180 | 194 | 111 |
| kick on the floating bitlines, low-power mode (mV) | 65 | 47 | 78 | 61 | 53 |

The kick is the largest move of either bitline or of the split from the wordline's fall to the clock's. It comes from the input device on the bl side going into triode once the amplifier has resolved to 1, which draws its channel charge from the floating bl (`doc/macro_netlists.md`); bl recovers most of it once the tails turn off (read_fast at tt, the read of 1 after a write: bl31 falls from 1.71 to 1.55 V while the tail stays on after the amplifier has resolved, and is back at 1.77 V before the clock falls). It comes after the decision. The latch rows show that the output latches open after sa_out has switched and close before it moves again, at every corner.

## Read model

The read model in `model/sram_model.py` works from four parameters that the model bench (`scripts/model_bench.py`) simulates at each corner: the cell's read current against its wordline's level (64 separately placed cells, and one more swept from 0 to vdd), the bitline capacitance of the extracted column (a 1 MHz small-signal current into bl with every wordline, the precharge, the write driver and both tails off), the time from the clock edge to the far wordline and to the tail enable at column 31 (a read on the read netlist, `doc/macro_netlists.md`), and the amplifier's offset (16 amplifiers, each in its own extracted column, bisected by operating points to the split at which the output sits at half supply).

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
| tt | 36.65 | 73.2 | 201.4 / 177.7 | 1: 1.67, -3.69, 7.89, 185.5 / 161.1, 4.5e-92; 2: 1.82, -4.50, 6.41, 197.4 / 183.2, 7.1e-127 | 2.998 / 3.095 | 4.534 / 4.628 |
| ss | 37.33 | 60.5 | 206.1 / 183.7 | 1: 1.67, -6.12, 8.50, 184.4 / 161.6, 1.3e-72; 2: 1.83, -6.92, 6.72, 204.6 / 195.0, 2.3e-104 | 4.557 / 4.742 | 9.154 / 9.332 |
| ff | 36.19 | 88.7 | 187.2 / 162.9 | 1: 1.73, -3.62, 7.26, 171.7 / 147.4, 2.3e-98; 2: 1.90, -4.34, 6.10, 186.3 / 168.6, 3.8e-138 | 2.241 / 2.316 | 2.438 / 2.523 |
| sf | 35.98 | 52.9 | 145.2 / 123.3 | 1: 1.27, -4.80, 8.48, 130.7 / 109.4, 2.1e-44; 2: 1.39, -5.60, 6.69, 144.8 / 131.8, 1.5e-73 | 3.830 / 3.942 | 6.701 / 6.801 |
| fs | 37.70 | 43.3 | 164.4 / 143.2 | 1: 1.17, -4.99, 7.13, 144.1 / 125.9, 3.6e-66; 2: 1.28, -5.38, 6.08, 150.4 / 139.8, 2.3e-83 | 3.759 / 3.870 | 4.665 / 4.764 |

The model's split is 12 to 18% above the column's. It leaves out the wordline's coupling into the bitlines while it rises and the amplifier's kick into blb when its tail turns on, which together take 21 to 24 mV from the split by the time the tail is on in the plain runs (bitline_split.png). With the column's split in place of the model's, the worst sample (sf, 109.4 mV against an offset of -4.8 mV and 8.5 mV sigma) still fails with a probability far below 1e-6, so the row's margin does not rest on that difference. These figures come from kit cells without layout parasitics, which make the split smaller (Operation).

The access model sums stage delays from runs of the blocks without the array, with the 32 drawn columns' wiring on the tails and outputs as in the macro netlists, and agrees with the column within 2.8 to 3.9% in fast mode and 1.5 to 3.4% in low-power mode. The latch opening, which the replica times, ends the access in both modes while the amplifier resolves first, so the access time does not move with the cell current; the read benches' latch rows check that order at every corner.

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

The table comes from `make trim-sweep` (`TRIM_SWEEP_JOBS=6`), run on 2026-12-26 at commit 53c919a, whose circuits are this release's (the wordline cut at the group enables, the read-done latch and the quarter-scale replica) but for the replica wordline's group enable (a NAND2 there) and the tails-off load (a 5 fF capacitor there), beside the crossings run. It gives the lesser split of the two reads in mV, codes 0 to 3, and the chosen code.

| process | 1.62 V, -40 C | 1.62 V, 85 C | 1.98 V, -40 C | 1.98 V, 85 C | code |
|---|---|---|---|---|---|
| tt | 144, 185, 229, 272 | 110, 142, 170, 204 | 174, 225, 274, 332 | 132, 170, 202, 245 | 1 |
| ss | 187, 237, 289, 340 | 144, 183, 219, 261 | 214, 276, 334, 401 | 162, 206, 244, 295 | 0 |
| ff | 109, 145, 178, 219 | 84, 111, 134, 164 | 129, 173, 212, 261 | 101, 135, 163, 201 | 2 |
| sf | 165, 204, 249, 290 | 124, 155, 184, 217 | 196, 251, 302, 358 | 149, 188, 222, 266 | 0 |
| fs | 152, 197, 243, 292 | 111, 144, 172, 208 | 168, 221, 269, 326 | 126, 164, 195, 239 | 1 |

At the chosen codes the least split over the 20 extremes is 123.6 mV (sf, 1.62 V, 85 C) and the greatest 235.3 mV (tt, 1.98 V, -40 C, the read of 1). These figures come from kit cells without layout parasitics, which make the split smaller (Operation). A code step is 23 to 66 mV. The read-done latch's gates on dse moved every split up by about 10 mV against the earlier sweep (117.6 to 225.0 mV at 761ba3d), and no code changed. Before the tracking stage, the split at tt's code fell to 67.6 mV at 1.62 V and 85 C (design review, T4).

![Split at the tail against trim code at the four extremes](trim_split.png)

The low-power codes were checked at the same 20 extremes with read_lp, the read_lp half of `make trim-extremes` (the same `signoff sim signoff/sram.toml read_lp --corner P --at vdd=V --at temp=T --out build/trim_extremes/...` runs, 2026-12-27 at commit fcd5548, the circuits of this release; the read_fast half is the trim sweep above). Each cell gives the access time, the latch margin (latch_en after sa_out31 has switched), the output latches' open time and how long sa_out31 holds after they close, in ns, worst of the five timed reads:

| process | 1.62 V, -40 C | 1.62 V, 85 C | 1.98 V, -40 C | 1.98 V, 85 C | code |
|---|---|---|---|---|---|
| tt | 6.92, 1.24, 1.22, 1.26 | 6.16, 0.56, 1.19, 1.02 | 3.95, 0.82, 0.84, 0.84 | 3.72, 0.55, 0.90, 0.80 | 1 |
| ss | 9.74, 1.72, 1.64, 1.68 | 8.98, 0.77, 1.57, 1.22 | 5.32, 1.11, 1.06, 1.02 | 5.18, 0.73, 1.14, 0.93 | 0 |
| ff | 5.01, 0.90, 0.92, 0.96 | 4.31, 0.50, 0.91, 0.89 | 3.00, 0.64, 0.66, 0.69 | 2.75, 0.44, 0.71, 0.72 | 2 |
| sf | 7.68, 1.68, 1.32, 1.81 | 7.06, 1.11, 1.18, 1.18 | 4.42, 1.09, 0.86, 1.03 | 4.32, 0.90, 0.89, 0.88 | 0 |
| fs | 6.36, 0.77, 1.23, 1.00 | 5.60, 0.29, 1.24, 1.05 | 3.58, 0.58, 0.85, 0.74 | 3.25, 0.33, 0.93, 0.81 | 1 |

Every low-power code holds at every extreme: access at most 9.74 ns against 20 ns, the latch opening at least 0.29 ns after the amplifier has switched, open at least 0.66 ns against 0.6 ns, and sa_out31 held at least 0.69 ns after the close.

## Standby leakage

With the clock stopped low and the macro deselected, the whole macro draws 70.2 uA at ff and 85 C, against the stretch row's 2 uA, which it misses. The leakage bench measures the critical-row netlist and adds the inverters of the 961 cells that it holds only as lumped access devices. Its breakdown puts one copy of each block on its own supply with its inputs at their standby levels and scales it to the macro:

| block | count | standby current at ff, 85 C |
|---|---|---|
| sense amplifiers, tails off | 32 | 33.3 uA |
| row decoder and wordline drivers | 1 | 23.7 uA |
| write drivers | 32 | 6.1 uA |
| delay line, sense enable and wordline replica | 1 | 5.5 uA |
| cells, inverters and bitline side | 1024 | 0.04 uA |
| control logic and data bits | 1 | 0.04 uA |
| clock tree and column-wide drivers | 1 | 0.01 uA |
| sum | | 68.6 uA |

The sum is 2.2% under the macro's figure, which depends on the states that the bench's operating point leaves in the write-data latches, which have no reset, and in the cells. In the CI run every bit's write-data latch (din_q) holds 1. The same bench with a 5 fF capacitor in place of sense_enable's xctod1 leaves every din_q at 0 and 41 cells of the critical row and column holding the other value, and the macro then draws 69.0 uA, while the breakdown stays within 0.01 uA (runs of 2026-12-27 at ff). The periphery sets it: the amplifiers' output stage (a 4 um lvt pull-up held off) and the 32 wordline drivers' 14 um pull-ups, held off, draw most of it, and the timing blocks' share grew from 3.6 uA with the 30 um tail drivers. The bench averages from 30 to 45 ns of its transient (doc/convergence.md). A sleep state with high-threshold headers over that periphery is the planned cut and is not built yet.

## Control logic

The control logic (`rtl/sram_ctrl.sv`) holds cs, we, the address and row_q, the access's wordline enable, in latches that are open only while `capture = ~(clk | d0 | dse | wl_replica)` is high, and each bit's write data in a latch that also needs we. dse clears row_q in a read, which ends row_en and the replica wordline; the read's own wordline ends earlier, at the row decoder's group enables, from sense_enable's cut_n. The output latches open at `read & clk & dlat`, and close when sense_enable's read-done latch ends dlat, or when the clock falls if that comes first.

The self-checking testbench in Icarus (`tb/sram_ctrl_tb.sv`) has its own reference model of the timing table above. It runs directed cases and 4000 seeded random reads, writes, deselects and mode changes, and checks the latched access, the capture window, the wordline cut, the order and gating of row_en, pre_n, wr_en, the tail enables and latch_en against d0, dse and dlat, and the output latches. The reset test (`tb/sram_ctrl_reset_tb.sv`) asserts reset in twelve phases of a read, a write and a deselected cycle from a power-up with every pin unknown, and counts every unknown output. Both ran clean in the CI run (`failures = 0`, `unknown_outputs = 0`), and the planted logic fault (wr_en left ungated by d0) was caught there.

The stock OpenROAD flow places and routes sram_ctrl on sky130hd (`bash scripts/flow.sh`) and times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. Every analog edge in its constraints is a transistor run at that Liberty corner's conditions (`doc/flow_attempts.md`). The route has no violation, and setup and hold slack are 0.055 ns and 0.149 ns, the worst of both corners (CI run). The dout check at the slow corner sets the setup slack, since at 1.60 V and 100 C the fast read takes 5.35 ns of its 6 ns high phase (read_fast at those conditions, 2026-12-26, commit 53c919a). The output latches' hold is timed at transistor level, since they close on dlat's fall, whose gating the timer does not see (rows output_held_fast and output_held_lp). The clock reaches only the five gates that join it with the taps, through the routed tree, whose insertion delay is 0.47 to 0.52 ns at the slow corner and 0.18 to 0.20 ns at the fast one, with under 1 ps of skew.

## Layout

The drawn unit is one column: 32 cells in mirrored pairs, the precharge above them and the write driver and sense amplifier below, generated by `layout/sram_column.py` (`doc/column_layout.md`). The column is 1172.4 um2, and the planted layout fault (a bitline contact left out) fails LVS.

![Column layout](column_layout.png)
