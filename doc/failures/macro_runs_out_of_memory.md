# Macro runs killed for memory

## Symptom
An array run and two trim searches ended with ngspice exit status -9 while
several whole-macro simulations ran at once.

## Cause
Each simulation of the critical-path netlist takes about 2.5 to 3.4 GB,
because every kit device instance carries its own model cards for mismatch.
Eight at once needed more than the machine's 23 GB, and the kernel killed the
largest.

## Fix
The trim bench runs two simulations at a time. Run at most one trim search
at once, and keep the whole-macro benches of one `signoff run` (array,
read_fast, read_lp and energy at one corner) as the only large jobs on the
machine.
