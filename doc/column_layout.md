# Column layout

The drawn unit is one sram_column: 32 cells, the precharge above them, and the write driver and sense amplifier below. `layout/sram_column.py` draws it with gdstk from the kit's layer numbers and device rules, flat, in a single top cell named `sram_column`. Every device size is a named constant at the top of the script, and LVS holds these constants to `cells/*.spice`.

![Column layout](column_layout.png)

## Floorplan

| block | y range (um) | contents |
|---|---|---|
| precharge | 59.9 to 61.4 | xpbl, xpeq and xpblb on one pre_n poly line, in one n-well with a tap at each side |
| array | 0 to 59.2 | rows 0 to 31, row 31 at the top, next to the precharge |
| write driver | -29.8 to -0.9 | pull-downs and data inverter, then the NAND and buffer rows |
| sense amplifier | -78.9 to -29.8 | mirror and input pair, then the tail devices and the output stage |

The cell is 8.16 um wide and 1.85 um tall (15.1 um2). Each odd row is the mirror image of the even row below it, so a pair shares the supply contacts (vss on both pull-down strips, vdd on both pull-up strips, a p-tap and two n-taps), and neighbouring pairs share the bitline contacts. The pull-down strips lie on either side of the centre with the access devices on their inner edges. The pull-ups sit in n-wells along both column edges, so neighbouring columns can share those wells. The bitlines run on met2 at x = -0.81 um (bl) and 0.81 um (blb), mirrored about vss at the centre, with vdd at x = ±3.35 um. Each wordline is a met1 strap over its access gates.

The amplifier's input pair is one strip of eight 1 um fingers in the order AABBBBAA, and the pfet_01v8_lvt mirror is one strip of eight 2 um fingers in the order DDOOOODD (diode and output). Both are common centroid about the same axis. Each strip ends in a dummy gate on each side, tied to its own source, so netgen drops both as shorted devices. The gates of each input device are joined by a poly spine on its own side (bl left, blb right). out1 and mirror run on met1 buses on the left and right, with equal lengths.

In the periphery, each device terminal is taken up or down on a short met2 stub to a met3 track in the band above or below its row. Nets that cross several rows run vertically on met4.

## Results

| check | result |
|---|---|
| area (signoff figure) | 1172.4 um2 |
| Magic DRC, full rules | 0 errors |
| KLayout deck (sky130A_mr.drc) | 0 errors |
| LVS (Magic and netgen) | match: 225 devices after merging fingers, 42 ports |
| extracted wiring capacitance | 279.8 fF in total, of which bl 22.9 fF and blb 21.6 fF |

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| read_split (mV) | 139.7 | 99.9 | 181.8 | at least 81 |

read_split comes from `benches/column_read.sp`, which is run on the extracted column. The bench writes 1 and then 0 into row 31 through the write driver and precharges in between. Each value is then read back, and the bench prints the worse bitline split 0.1 ns after wl31 crosses half supply. The fast tail starts 0.1 ns after the wordline.

## Commands

Build the GDS (it is never committed), then run the sign-off:

    .venv/bin/python layout/sram_column.py build/layout/sram_column.gds
    signoff run signoff/sram_column.toml

To get the flat extracted netlist in build/extracted/ while you edit the layout, run `signoff extract signoff/sram_column.toml sram_column`. The figure above was made with:

    .venv/bin/python layout/plot_column.py build/layout/sram_column.gds doc/column_layout.png

## Planted fault

`tests/faults/bitline_contact_missing.patch` removes the bl contact that rows 15 and 16 share. The two access devices then float from bl, and LVS fails.

## Known limits

- Several met4 lines lie 0.1 um beyond the 8.16 um pitch (wr_en and din at x = ±3.98 um). Before columns can be abutted, these lines must be shared or moved.
- The periphery is taller than it needs to be, because every row has its own routing bands.
