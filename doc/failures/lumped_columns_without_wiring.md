# Lumped columns without the drawn column's wiring

The critical-path netlists gave each lumped column the drawn column's bitline wiring but nothing on the amplifier's inner nets, its output, or the nets that it shares with the macro. On the full netlist, where every column is the drawn column's extraction, each tail carries about 0.5 pF, against about 0.13 pF in the critical-path netlists. In a run of the full netlist with the project's read sequence and integration settings (2026-12-25, tt and ss, before this change), the 6 um tail drivers turned column 31's amplifier on 0.26 ns later than on the critical-row netlist at tt, the slowest bit read in 4.02 ns against 3.58 ns, and at ss (code 0) dout moved after the clock had fallen.

The lumped columns and the load columns now carry every net's extracted wiring from `layout/column_wiring.tsv`, the row wires are taken from the drawn wordline strap over 32 pitches, and the tail drivers' output stages went from 6 um to 30 um (`doc/macro_netlists.md`). A first resizing to 20 um left the tail late enough that at ss the split at the tail grew to 252.8 mV, over the 250 mV row, on the earliest trim code (`signoff sim signoff/sram.toml read_fast --corner ss`, 2026-12-25, before the read wordline cut). With 30 um the same bench gave 231.1 mV at ss after the cut, and the full netlist read within 7 ps of the critical-column netlist at tt.
