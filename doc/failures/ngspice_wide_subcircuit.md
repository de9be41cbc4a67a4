# Control logic registers stuck low in the macro

## Symptom
In the first read bench on the whole macro every register of the control
logic stayed near 0.3 V, so no wordline, write enable or tail ever switched.
The same kit flip-flop toggled normally on its own and inside a small wrapper.

## Cause
The synthesised control logic was one subcircuit of 155 ports. Bisecting the
port list showed the failure starting exactly at the 101st port: ngspice 45
connects a subcircuit of more than 100 ports wrongly and says nothing.

## Fix
The logic is now two synthesised modules, sram_ctrl_core (26 ports) and
sram_data_bit (9 ports, placed 32 times by the macro netlist).
scripts/yosys_to_spice.py refuses to write a subcircuit of more than 100 ports.
