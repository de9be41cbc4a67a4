# Macro bench spent nine minutes before its first time step

## Symptom
A 12 ns transient of the critical-path netlist took about 590 s, of which
548 s was subcircuit and parameter expansion. Expansion grew faster than the
device count (1 s for 250 kit devices, 15 s for 1,000).

## Cause
The macro benches ran ngspice in their own folder with no .spiceinit, so the
kit's per-instance models were expanded in ngspice's default mode.

## Fix
The bench script writes a .spiceinit with ngbehavior=hsa beside its deck,
which brings expansion to about 20 s. It also steps the transient at 0.1 ns
with reltol at ngspice's default of 1e-3, so a 95 ns read takes about 2.5
minutes at tt.
