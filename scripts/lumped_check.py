#!/usr/bin/env python3
# Lumped bitline load check

import os
import sys

import numpy as np

import make_netlists
import ngspice_batch

CELL = "sram_cell"
COUNT = make_netlists.WORDS - 1
STEP_V = 0.1
STEP_AT = 2e-9
STEP_FALL = 100e-12
STOP = 10e-9
BEFORE = (1e-9, 2e-9)
AFTER = (8e-9, 10e-9)
STORAGE_TOLERANCE = 0.1
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class LumpedCheckError(RuntimeError):
    pass


def progress(message):
    print(f"lumped: {message}", file=sys.stderr, flush=True)


def lumped_loads(cell_text):
    """The generator's lumped device of each bitline, as {bitline: (far side, device line)}."""
    model, size = make_netlists.access_device(cell_text)
    lines = make_netlists.lumped_column(model, size)
    loads = {}
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("xload"):
            continue
        drain, source = tokens[1], tokens[3]
        if drain in ("bl", "blb"):
            bitline, far = drain, source
        elif source in ("bl", "blb"):
            bitline, far = source, drain
        else:
            raise LumpedCheckError(f"lumped device {tokens[0]} touches neither bl nor blb")
        if far not in ("vdd", "vss"):
            raise LumpedCheckError(f"lumped device {tokens[0]} has its far side on {far}, not a rail")
        loads[bitline] = (far, line)
    if set(loads) != {"bl", "blb"}:
        raise LumpedCheckError(f"the generator gives lumped devices on {sorted(loads)}, not on bl and blb")
    return loads


def state_name(far):
    return "high" if far == "vdd" else "low"


def write_deck(directory, header, netlist, bitline, far, line, vdd):
    # Place the lumped device on its own bitline
    tokens = line.split()
    tokens[0] = "xlumped"
    tokens[1:5] = ["bit_lumped" if node == bitline else node for node in tokens[1:5]]
    lumped = " ".join(tokens)

    # Store in every cell the data that the lumped far side assumes
    near, other = ("q", "qb") if bitline == "bl" else ("qb", "q")
    level = {near: vdd if far == "vdd" else 0.0}
    level[other] = vdd - level[near]
    ports = {"bl": "bit_cells", "blb": "bit_other"} if bitline == "bl" else {"bl": "bit_other", "blb": "bit_cells"}
    cells = [f"xcell{row} vss {ports['bl']} {ports['blb']} vdd vss {CELL}" for row in range(1, COUNT + 1)]
    initial = [f".ic v(xcell{row}.q)={level['q']:.6g} v(xcell{row}.qb)={level['qb']:.6g}"
               for row in range(1, COUNT + 1)]
    storage = " ".join(f"v(xcell{row}.{near})" for row in range(1, COUNT + 1))

    low = vdd - STEP_V
    ramp = f"pwl(0 {vdd:.6g} {STEP_AT:.6g} {vdd:.6g} {STEP_AT + STEP_FALL:.6g} {low:.6g})"
    state = state_name(far)
    data = f"lumped_{state}.dat"
    deck = f"""* Lumped {bitline} load against {COUNT} cells
.include {header}
.include {netlist}

* Lower gmin, because the default 1 pS across each junction leaks 1.8 pA per device,
* which would count 31 times on the cells and once on the lumped device.
.option gmin=1e-15

vsupply vdd 0 {vdd:.6g}
vground vss 0 0
vbit_lumped bit_lumped 0 {ramp}
vbit_cells bit_cells 0 {ramp}
vbit_other bit_other 0 {vdd:.6g}

{lumped}

{chr(10).join(cells)}

{chr(10).join(initial)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(bit_cells) i(vbit_lumped) i(vbit_cells) {storage}
tran 2p {STOP:.6g}
let bitline = v(bit_cells)
let lumped = -i(vbit_lumped)
let cells = -i(vbit_cells)
wrdata {data} bitline lumped cells {storage}
.endc
.end
"""
    path = os.path.join(directory, f"lumped_{state}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, os.path.join(directory, data), near, level[near]


def run_ngspice(deck, data, directory):
    ngspice_batch.run(deck, directory, deck[:-3] + ".log", data, LumpedCheckError)


def parse_traces(path):
    names, data = ngspice_batch.read_table(path, LumpedCheckError, "a step")
    for name in ("time", "bitline", "lumped", "cells"):
        if name not in names:
            raise LumpedCheckError(f"{path} has no column named {name} in its header")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise LumpedCheckError(f"{path} has a time column that does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def window_mean(time, values, window):
    """Time-weighted mean of a trace over (start, stop)."""
    start, stop = window
    if not stop > start:
        raise LumpedCheckError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise LumpedCheckError(f"the trace covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def step_capacitance(time, current, voltage, before, after):
    """Capacitance (F) from the charge a bitline takes over a voltage step.

    current flows into the bitline. The leakage is removed as a baseline that
    moves linearly with the bitline voltage between its values in the windows
    before and after the step.
    """
    leak_before = window_mean(time, current, before)
    leak_after = window_mean(time, current, after)
    v_before = window_mean(time, voltage, before)
    v_after = window_mean(time, voltage, after)
    swing = v_after - v_before
    if abs(swing) < 1e-3:
        raise LumpedCheckError(f"the bitline moves only {swing * 1e3:.3g} mV between the windows")

    # Integrate from the end of the first window to the start of the second
    start, stop = before[1], after[0]
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    v = np.interp(t, time, voltage)
    baseline = leak_before + (leak_after - leak_before) * (v - v_before) / swing
    return float(np.trapezoid(i - baseline, t) / swing)


def percent_error(lumped, cells):
    if cells == 0 or not np.isfinite(cells) or not np.isfinite(lumped):
        raise LumpedCheckError(f"no percentage error of {lumped:g} against {cells:g}")
    return 100.0 * (lumped - cells) / abs(cells) + 0.0


def check_storage(traces, node, expected, vdd):
    """Stop if any cell lost the data the lumped device assumes."""
    columns = [name for name in traces if name.endswith(f".{node})")]
    if len(columns) != COUNT:
        raise LumpedCheckError(f"found {len(columns)} storage traces of {node}, not {COUNT}")
    for name in columns:
        worst = float(np.max(np.abs(traces[name] - expected)))
        if worst > STORAGE_TOLERANCE * vdd:
            raise LumpedCheckError(f"{name} moves {worst:.3g} V away from {expected:g} V, so the cell lost its data")


def measure(traces):
    time, bitline = traces["time"], traces["bitline"]
    figures = {}
    for name in ("lumped", "cells"):
        figures[f"leak_{name}"] = window_mean(time, traces[name], BEFORE)
        figures[f"cap_{name}"] = step_capacitance(time, traces[name], bitline, BEFORE, AFTER)
    return figures


def main():
    try:
        directory, header, netlist, vdd = ngspice_batch.bench_environment()
    except (KeyError, ValueError) as error:
        print(f"lumped: missing or bad signoff environment: {error}", file=sys.stderr)
        return 2

    results = []
    try:
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

        # Derive the lumped devices as the generator does
        cell_text = (make_netlists.ROOT / "cells" / f"{CELL}.spice").read_text()
        loads = lumped_loads(cell_text)
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')} process {os.environ.get('SIGNOFF_PROCESS', '?')}"
                 f" at {vdd:g} V and {os.environ.get('SIGNOFF_TEMP', '?')} C")

        for bitline in ("bl", "blb"):
            far, line = loads[bitline]
            state = state_name(far)

            # Simulate the step on both loads
            deck, data, node, level = write_deck(directory, header, netlist, bitline, far, line, vdd)
            progress(f"{bitline} load, far side at {far}: stepping both bitlines down {STEP_V * 1e3:.0f} mV")
            run_ngspice(deck, data, directory)

            # Measure leakage and capacitance
            traces = parse_traces(data)
            check_storage(traces, node, level, vdd)
            figures = measure(traces)
            figures["leak_error"] = percent_error(figures["leak_lumped"], figures["leak_cells"])
            figures["cap_error"] = percent_error(figures["cap_lumped"], figures["cap_cells"])
            results.append((state, figures))
            progress(f"{bitline} load measured")
    except (LumpedCheckError, OSError, ValueError) as error:
        print(f"lumped: {error}", file=sys.stderr)
        return 1

    for state, figures in results:
        print(f"leak_lumped_na_{state} = {figures['leak_lumped'] * 1e9:.4g}")
        print(f"leak_cells_na_{state} = {figures['leak_cells'] * 1e9:.4g}")
        print(f"leak_error_pct_{state} = {figures['leak_error']:.2f}")
        print(f"cap_lumped_ff_{state} = {figures['cap_lumped'] * 1e15:.3f}")
        print(f"cap_cells_ff_{state} = {figures['cap_cells'] * 1e15:.3f}")
        print(f"cap_error_pct_{state} = {figures['cap_error']:.2f}")
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
