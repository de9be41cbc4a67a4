#!/usr/bin/env python3
# Read static noise margin of sram_cell

import math
import os
import sys

import numpy as np

import ngspice_batch

CELL = "sram_cell"
OPEN_CELL = "sram_cell_open"
SWEEP_STEP = 0.002
DATA_FILE = "butterfly.dat"


class ButterflyError(RuntimeError):
    pass


def progress(message):
    print(f"rsnm: {message}", file=sys.stderr, flush=True)


def read_subckt(text, name):
    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())

    # Find the body of the named subcircuit
    ports = None
    body = []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if keyword == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        raise ButterflyError(f"no .subckt {name} in the cell netlist")
    raise ButterflyError(f".subckt {name} has no .ends")


def break_loop(ports, body):
    # Give every transistor gated by q or qb its own gate input, so each device appears once
    for node in ("q", "qb"):
        if node in ports:
            raise ButterflyError(f"{CELL} already has a port named {node}")
    rewired = {"q": 0, "qb": 0}
    lines = []
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind in "xm" and len(tokens) > 5 and tokens[2] in rewired:
            rewired[tokens[2]] += 1
            tokens[2] = "in_" + tokens[2]
            line = " ".join(tokens)
        lines.append(line)
    if not rewired["q"] or not rewired["qb"]:
        raise ButterflyError(f"{CELL} has no transistor gated by q or by qb: {rewired}")
    progress(f"broke the loop at {rewired['q']} devices on q and {rewired['qb']} on qb")
    header = f".subckt {OPEN_CELL} {' '.join(ports)} in_q in_qb q qb"
    return "\n".join([header, *lines, f".ends {OPEN_CELL}"]) + "\n"


def write_deck(directory, header, netlist, open_cell, vdd):
    points = int(round(vdd / SWEEP_STEP))
    deck = f"""* Read butterfly of {CELL}
.include {header}
.include {netlist}
.options num_threads=1

{open_cell}
vsupply vdd 0 {{vdd}}
vwordline wl 0 {{vdd}}
vbitline bl 0 {{vdd}}
vbitline_bar blb 0 {{vdd}}
vin in 0 0
xcell wl bl blb vdd 0 in in q qb {OPEN_CELL}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vin 0 {vdd:.6g} {vdd / points:.9g}
wrdata {DATA_FILE} v(q) v(qb)
.endc
.end
"""
    path = os.path.join(directory, "rsnm.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run_ngspice(deck, directory):
    data_path = os.path.join(directory, DATA_FILE)
    ngspice_batch.run(deck, directory, os.path.join(directory, "rsnm.log"), data_path, ButterflyError)
    return data_path


def parse_butterfly(path, vdd=None):
    names, data = ngspice_batch.read_table(path, ButterflyError, "a butterfly")

    # Map columns by vector name
    if len(names) != 3 or "v(q)" not in names or "v(qb)" not in names:
        raise ButterflyError(f"{path} does not start with a header naming the sweep, v(q) and v(qb)")
    column_q = names.index("v(q)")
    column_qb = names.index("v(qb)")
    column_sweep = ({0, 1, 2} - {column_q, column_qb}).pop()
    sweep, q, qb = data[:, column_sweep], data[:, column_q], data[:, column_qb]

    # Check the sweep covers the supply
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"{path} has a sweep that does not rise monotonically")
    top = vdd if vdd is not None else sweep[-1]
    step = float(np.max(np.diff(sweep)))
    if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - top) > 1e-6 + step / 2:
        raise ButterflyError(f"{path} sweeps {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {top:g} V")
    limit = 0.2 * top
    if np.any(data[:, 1:] < -limit) or np.any(data[:, 1:] > top + limit):
        raise ButterflyError(f"{path} holds node voltages outside the supply")
    return sweep, q, qb


def _rotated(x, y):
    # Rotate by 45 degrees, so a square's diagonal along (1, 1) becomes vertical
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    u, index = np.unique(u[order], return_index=True)
    return u, v[order][index]


def lobes(sweep, q, qb):
    """Largest nested square side (V) in the lobe of state q=1 and in that of q=0."""
    # Curve qb = f(q) and the mirrored curve q = g(qb)
    u_b, v_b = _rotated(sweep, qb)
    u_a, v_a = _rotated(q, sweep)

    # Compare both on every breakpoint of the common range
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise ButterflyError("the two curves share no range after rotation")
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= low) & (grid <= high)]
    diagonal = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    # A lobe that is absent gives a negative side
    side_q1 = float(np.max(diagonal)) / math.sqrt(2)
    side_q0 = float(np.max(-diagonal)) / math.sqrt(2)
    return side_q1, side_q0


def margin(sweep, q, qb):
    return min(lobes(sweep, q, qb))


def main():
    try:
        directory, header, netlist, vdd = ngspice_batch.bench_environment()
    except (KeyError, ValueError) as error:
        print(f"rsnm: missing or bad signoff environment: {error}", file=sys.stderr)
        return 2

    try:
        # Build the open-loop cell
        with open(netlist) as handle:
            ports, body = read_subckt(handle.read(), CELL)
        open_cell = break_loop(ports, body)

        # Simulate the butterfly
        deck = write_deck(directory, header, netlist, open_cell, vdd)
        progress(f"sweeping 0 to {vdd:g} V at corner {os.environ.get('SIGNOFF_CORNER', '?')}"
                 f" seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
        data = run_ngspice(deck, directory)

        # Measure both lobes
        side_q1, side_q0 = lobes(*parse_butterfly(data, vdd))
    except (ButterflyError, OSError) as error:
        print(f"rsnm: {error}", file=sys.stderr)
        return 1

    progress("done")
    print(f"rsnm_q1_mv = {side_q1 * 1e3:.2f}")
    print(f"rsnm_q0_mv = {side_q0 * 1e3:.2f}")
    print(f"rsnm_mv = {min(side_q1, side_q0) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
