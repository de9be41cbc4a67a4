# Lumped bitline load check

The critical-path netlist (netlists/sram_macro_critical.spice) simulates one cell on each of the 31 non-critical columns. The other 31 cells of each of those bitlines are replaced by one kit access device held off, with the summed width and junction sizes of the 31 access devices of sram_cell (w=26.04 l=0.30, ad=as=7.44, pd=ps=70.06). The device on bl has its far side at vdd and the one on blb at vss, as if every cell stores 1. This note records the one-time check of that lumped device against 31 real cells.

## Method

The `lumped` bench (scripts/lumped_check.py) takes the lumped device from scripts/make_netlists.py, so it checks exactly the line that the generator writes. For each bitline it simulates, side by side, the lumped device and 31 sram_cell instances on a bitline of their own, with the wordline at vss and the other bitline of the cells at vdd. The storage node on the tested side starts at the far-side level of the lumped device (q at vdd for bl, qb at 0 V for blb). After the run, the bench stops with an error if any cell has moved more than 10 % of vdd from that level.

Both bitlines are held at vdd and then fall 100 mV in 100 ps at 2 ns, about the split that the sense amplifier sees. The two figures are taken from the current into each bitline:

| Figure | Taken as |
| --- | --- |
| Leakage | mean current into the bitline from 1 ns to 2 ns, at vdd |
| Capacitance | charge into the bitline from 2 ns to 8 ns over the 100 mV step, less a leakage baseline that moves linearly with the bitline voltage |

The decks set gmin to 1e-15 S. At ngspice's default of 1 pS, every junction of every device leaks gmin times its voltage (1.8 pA per device at 1.8 V), which would count 31 times on the cells and once on the lumped device and would hide the real leakage at tt.

You can repeat the check at one corner with:

```
cd /work/main && PATH=/work/main/.venv/bin:$PATH signoff sim signoff/sram.toml lumped --corner tt
```

and the same command with `--corner ff`. No specification row reads this bench, so `signoff run` does not run it.

## Results

Far side high is the bl load (cells store q at vdd, no voltage across the access device). Far side low is the blb load (qb at 0 V, full vdd across the access device). Error is lumped against cells.

| Corner | Far side | Leakage lumped (nA) | Leakage cells (nA) | Error (%) | Capacitance lumped (fF) | Capacitance cells (fF) | Error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | high | 3.419e-05 | 8.815e-05 | -61.21 | 16.583 | 16.584 | -0.00 |
| tt, 1.8 V, 27 C | low | 0.002979 | 0.002745 | 8.54 | 16.581 | 16.582 | -0.00 |
| ff, 1.98 V, 85 C | high | 0.01427 | 0.01433 | -0.42 | 14.958 | 14.958 | -0.00 |
| ff, 1.98 V, 85 C | low | 0.1626 | 0.156 | 4.24 | 14.951 | 14.953 | -0.02 |

## Conclusion

The lumped device matches the capacitance of 31 cells within 0.02 % at both corners and in both states. The junction area and perimeter are summed exactly, and because its gate sits at vss like an off wordline, the gate overlap capacitance of the off access devices is also present and scales with the summed width. No capacitance term is missing. The storage nodes of the real cells add nothing measurable, because the off channel isolates them from the bitline.

At ff and 85 C, the worst case for leakage, the lumped device is within 4.3 % in both states. The state that leaks is the low far side, at 0.16 nA per bitline, which is about a millionth of the read current, so the difference cannot move a read. At tt the leakage is below 0.003 nA. The 61 % error in the high state there is on 0.09 pA of junction leakage and has no effect.

What the lumped device does not represent:

- The simulator's gmin leakage. The macro benches run at the default gmin, so a lumped bitline carries 1.8 pA of this artefact where 31 cells would carry 56 pA. The difference is far below the cell current.
- Mismatch. One device draws one sample with the small sigma of a 26 um wide device, while 31 cells draw 31 samples. In mismatch runs the spread of bitline leakage is therefore understated, and its mean is low by an estimated 4 % (a 12 mV threshold sigma against a subthreshold slope of about 1.4 kT/q at 85 C).
- Wire capacitance and the wordline gate load. Both are modelled separately in the netlist and are not part of this check.
