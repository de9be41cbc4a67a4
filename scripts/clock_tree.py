# Routed clock tree of sram_ctrl
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd"
TREE_BUFFER = re.compile(rf"^{KIT}__clkbuf_\d+$")
REGISTER_CELL = re.compile(rf"^{KIT}__(df|dl|edf|sdf|sedf)")
CLOCK_PINS = {"CLK", "CLK_N", "GATE", "GATE_N"}
CORE_SINK = re.compile(r"^core\.(cs_q|we_q|row_q|addr_q\[[0-4]\])\$")
DATA_SINK = re.compile(r"^data\[(\d+)\]\.bits\.din_q\$")
GROUPS = ("core", "data", "gates")
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}
SINK_LINE = re.compile(r"^clock_tree_sink (core|data|gates) (\S+) (\S+) (\S+)$")
FALL_LINE = re.compile(r"^clock_tree_fall ([-+]?\d+(\.\d*)?([eE][-+]?\d+)?)$")


class TreeError(Exception):
    pass


def say(text):
    print(f"clock_tree: {text}", file=sys.stderr)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise TreeError(f"{path}: missing")
    return path.read_text()


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name.strip())


# Netlist

def read_netlist(path):
    text = read_text(path)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise TreeError(f"{path}: expected one module, found {len(modules)}")
    instances = {}
    for statement in modules[0][2].split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in ("input", "output", "inout", "wire", "assign"):
            continue
        match = re.match(r"^(\S+)\s+(\\\S+\s|[^\s(]+)\s*\((.*)\)$", statement, re.S)
        if not match:
            raise TreeError(f"{path}: can't read '{' '.join(statement.split())[:80]}'")
        cell, name, body = match.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", body):
            connections[pin] = unescape(net)
        leftover = re.sub(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", "", body)
        if leftover.replace(",", "").strip():
            raise TreeError(f"{path}: can't read the pins of {unescape(name)}")
        instances[unescape(name)] = (cell, connections)
    if not instances:
        raise TreeError(f"{path}: no instances")
    return instances


# Parasitics

def read_spef(path):
    lines = read_text(path).splitlines()
    scale = {}
    names = {}
    nets = {}
    net = None
    section = None

    def resolve(token):
        if token.startswith("*"):
            head, _, pin = token[1:].partition(":")
            if head not in names:
                raise TreeError(f"{path}: unknown name *{head}")
            return f"{names[head]}:{pin}" if pin else names[head]
        return unescape(token)

    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        fields = line.split()
        where = f"{path}:{number}"
        if fields[0] in ("*C_UNIT", "*R_UNIT"):
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS:
                raise TreeError(f"{where}: can't read '{line}'")
            scale[fields[0]] = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
        elif fields[0] in ("*NAME_MAP", "*PORTS"):
            section = fields[0]
        elif fields[0] == "*D_NET":
            if len(fields) != 3:
                raise TreeError(f"{where}: can't read '{line}'")
            net = {"name": resolve(fields[1]), "conn": {}, "ground": {}, "coupling": [], "res": []}
            nets[net["name"]] = net
            section = None
        elif fields[0] in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise TreeError(f"{where}: {fields[0]} outside a net")
            section = fields[0]
        elif fields[0] == "*END":
            if net is None:
                raise TreeError(f"{where}: *END outside a net")
            net = None
            section = None
        elif section == "*NAME_MAP":
            if len(fields) != 2 or not fields[0].startswith("*"):
                raise TreeError(f"{where}: can't read '{line}'")
            names[fields[0][1:]] = unescape(fields[1])
        elif section == "*CONN":
            if fields[0] not in ("*P", "*I") or len(fields) < 3 or fields[2] not in ("I", "O", "B"):
                raise TreeError(f"{where}: can't read '{line}'")
            cell = fields[fields.index("*D") + 1] if "*D" in fields else None
            net["conn"][resolve(fields[1])] = (fields[2], cell)
        elif section in ("*CAP", "*RES"):
            try:
                value = float(fields[-1])
            except ValueError:
                raise TreeError(f"{where}: can't read '{line}'") from None
            if not math.isfinite(value) or value < 0:
                raise TreeError(f"{where}: value {fields[-1]}")
            if section == "*CAP" and len(fields) == 3:
                node = resolve(fields[1])
                net["ground"][node] = net["ground"].get(node, 0.0) + value
            elif section == "*CAP" and len(fields) == 4:
                net["coupling"].append((resolve(fields[1]), resolve(fields[2]), value))
            elif section == "*RES" and len(fields) == 4:
                net["res"].append((resolve(fields[1]), resolve(fields[2]), value))
            else:
                raise TreeError(f"{where}: can't read '{line}'")
        elif line.startswith("*") and section in (None, "*PORTS") and net is None:
            continue
        elif section == "*PORTS":
            continue
        else:
            raise TreeError(f"{where}: can't read '{line}'")
    if net is not None:
        raise TreeError(f"{path}: net {net['name']} has no *END")
    for unit in ("*C_UNIT", "*R_UNIT"):
        if unit not in scale:
            raise TreeError(f"{path}: no {unit}")
    for item in nets.values():
        item["ground"] = {node: value * scale["*C_UNIT"] for node, value in item["ground"].items()}
        item["coupling"] = [(a, b, value * scale["*C_UNIT"]) for a, b, value in item["coupling"]]
        item["res"] = [(a, b, value * scale["*R_UNIT"]) for a, b, value in item["res"]]
    if not nets:
        raise TreeError(f"{path}: no nets")
    return nets


def net_nodes(net):
    """Nodes of one net, pins first, with the coupling capacitance added to ground."""
    own = set(net["conn"]) | set(net["ground"])
    for a, b, _ in net["res"]:
        own |= {a, b}
    prefix = f"{net['name']}:"
    caps = dict(net["ground"])
    for a, b, value in net["coupling"]:
        mine = [node for node in (a, b) if node in own or node.startswith(prefix)]
        if not mine:
            raise TreeError(f"net {net['name']}: coupling {a} {b} touches neither of its nodes")
        caps[mine[0]] = caps.get(mine[0], 0.0) + value
    own |= set(caps)
    return sorted(own), caps


# Kit views

def kit_ports(path, cells):
    text = read_text(path)
    ports = {}
    for cell in cells:
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
        if not match:
            raise TreeError(f"{path}: no subcircuit {cell}")
        ports[cell] = match.group(1).split()
    return ports


def pin_capacitances(path, pins):
    """Liberty input capacitance of each (cell, pin), in farads."""
    text = read_text(path)
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit:
        raise TreeError(f"{path}: no capacitive_load_unit")
    scale = float(unit.group(1)) * SPEF_UNITS.get(unit.group(2).upper(), float("nan"))
    if not math.isfinite(scale):
        raise TreeError(f"{path}: unit {unit.group(2)}")
    found = {}
    for cell, pin in sorted(pins):
        block = group_body(text, "cell", cell, path)
        body = group_body(block, "pin", pin, f"{path} cell {cell}")
        value = re.search(r"^\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", body, re.M)
        if not value:
            raise TreeError(f"{path}: no capacitance on {cell}/{pin}")
        found[(cell, pin)] = float(value.group(1)) * scale
    return found


def group_body(text, kind, name, where):
    match = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise TreeError(f"{where}: no {kind} {name}")
    depth = 1
    index = match.end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    if depth:
        raise TreeError(f"{where}: {kind} {name} is not closed")
    return text[match.end():index - 1]


# Tree

def sink_group(instance, pin, cell):
    if pin in CLOCK_PINS or REGISTER_CELL.match(cell):
        if pin in CLOCK_PINS and CORE_SINK.match(instance):
            return "core"
        if pin in CLOCK_PINS and DATA_SINK.match(instance):
            return "data"
        raise TreeError(f"clock reaches {instance}/{pin} ({cell}), which is in no sink group")
    return "gates"


def trace(instances, nets, root="clk"):
    pins_on = {}
    for name, (_, connections) in instances.items():
        for pin, net in connections.items():
            pins_on.setdefault(net, set()).add(f"{name}:{pin}")

    tree_nets, buffers, loads, sinks = [], [], [], []
    pending = [(root, None)]
    while pending:
        net_name, driver = pending.pop(0)
        if any(net_name == seen for seen, _ in tree_nets):
            raise TreeError(f"clock net {net_name} is reached twice")
        if net_name not in nets:
            raise TreeError(f"clock net {net_name} has no parasitics")
        net = nets[net_name]
        listed = {node for node in net["conn"] if ":" in node}
        if listed != pins_on.get(net_name, set()):
            raise TreeError(f"clock net {net_name}: the netlist and the parasitics list different pins")
        tree_nets.append((net_name, driver))
        for node in sorted(listed):
            direction, _ = net["conn"][node]
            if direction != "I":
                continue
            name, pin = node.rsplit(":", 1)
            cell, connections = instances[name]
            connected = {other: wire for other, wire in connections.items() if wire}
            if TREE_BUFFER.match(cell) and pin == "A" and "X" in connected:
                buffers.append((name, cell))
                pending.append((connected["X"], f"{name}:X"))
            elif len(connected) == 1:
                # The tree builder's balancing loads have their input alone connected
                loads.append((name, cell, pin))
            else:
                sinks.append({"instance": name, "pin": pin, "cell": cell, "net": net_name,
                              "group": sink_group(name, pin, cell)})
    for group in GROUPS:
        if not any(sink["group"] == group for sink in sinks):
            raise TreeError(f"no {group} sinks on the clock tree")
    return tree_nets, buffers, loads, sinks


def elmore(net, driver, pin_caps):
    """Wire delay from the driver to every node of a net, in seconds."""
    nodes, caps = net_nodes(net)
    for node, value in pin_caps.items():
        if node in nodes:
            caps[node] = caps.get(node, 0.0) + value
    if not net["res"]:
        return {node: 0.0 for node in nodes}
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, value in net["res"]:
        if value <= 0:
            raise TreeError(f"net {net['name']}: resistance {value} between {a} and {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    keep = [position for position, node in enumerate(nodes) if node != driver]
    charge = np.array([caps.get(nodes[position], 0.0) for position in keep])
    try:
        moments = np.linalg.solve(conductance[np.ix_(keep, keep)], charge)
    except np.linalg.LinAlgError:
        raise TreeError(f"net {net['name']}: a node has no resistive path to {driver}") from None
    delays = {driver: 0.0}
    delays.update({nodes[position]: float(value) for position, value in zip(keep, moments)})
    return delays


def group_ports(sinks, arrival):
    """The sink of each group with the longest wire delay from clk."""
    ports = {}
    for group in GROUPS:
        members = sorted((sink for sink in sinks if sink["group"] == group),
                         key=lambda sink: (-arrival[f"{sink['instance']}:{sink['pin']}"], sink["instance"]))
        ports[f"{members[0]['instance']}:{members[0]['pin']}"] = group
    return ports


# SPICE

def node_name(node, ports, names):
    if node in ports:
        return ports[node]
    name = re.sub(r"[^A-Za-z0-9_]", "_", node)
    if names.setdefault(name, node) != node:
        raise TreeError(f"nodes {node} and {names[name]} map to the same SPICE name {name}")
    return name


def write_spice(path, tree_nets, nets, buffers, loads, sinks, kit, pin_caps, sources):
    arrival = wire_delays(tree_nets, nets, buffers, pin_caps)
    ports = {"clk": "clk", **group_ports(sinks, arrival)}
    names = {}
    lines = [
        "* Routed clock tree of sram_ctrl",
        f"* Generated by scripts/clock_tree.py from {sources[0]} and {sources[1]}. Do not edit.",
        "* Wire R and C are the flow's extraction, with coupling capacitance to ground.",
        "* Each group's port is its sink with the longest wire delay from clk. Every",
        "* other sink is its pin capacitance in the typical Liberty.",
        "",
        ".subckt sram_clock_tree clk core data gates vdd vss",
    ]
    count = {"R": 0, "C": 0}

    def element(kind, a, b, value):
        count[kind] += 1
        lines.append(f"{kind.lower()}{count[kind]} {a} {b} {value:.6g}")

    for net_name, _ in tree_nets:
        net = nets[net_name]
        lines.append("")
        lines.append(f"* {net_name}")
        nodes, caps = net_nodes(net)
        if not net["res"]:
            # Join the pins of a net given without resistance
            hub = next((ports[node] for node in nodes if node in ports), None)
            hub = hub or node_name(net_name, ports, names)
            for node in nodes:
                ports.setdefault(node, hub)
            total = sum(caps.values())
            if total > 0:
                element("C", hub, "vss", total)
            continue
        for a, b, value in net["res"]:
            element("R", node_name(a, ports, names), node_name(b, ports, names), value)
        for node in nodes:
            if caps.get(node, 0.0) > 0:
                element("C", node_name(node, ports, names), "vss", caps[node])

    lines.append("")
    lines.append("* tree buffers")
    for name, cell in buffers:
        lines.append(instance_line(name, cell, kit, ports, names))
    if loads:
        lines.append("")
        lines.append("* balancing loads the tree builder placed")
        for name, cell, _ in loads:
            lines.append(instance_line(name, cell, kit, ports, names))
    lines.append("")
    lines.append("* sink pins")
    for sink in sinks:
        node = f"{sink['instance']}:{sink['pin']}"
        element("C", node_name(node, ports, names), "vss", pin_caps[node])
    lines.append("")
    lines.append(".ends sram_clock_tree")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return ports


def instance_line(name, cell, kit, ports, names):
    pins = []
    for port in kit[cell]:
        if port in SUPPLIES:
            pins.append(SUPPLIES[port])
        else:
            pins.append(node_name(f"{name}:{port}", ports, names))
    return f"x{node_name(name, {}, {})} {' '.join(pins)} {cell}"


def wire_delays(tree_nets, nets, buffers, pin_caps):
    """Wire delay from clk to every pin node, carried through each tree buffer."""
    inputs = {}
    for name, _ in buffers:
        for net_name, _ in tree_nets:
            for node, (direction, _) in nets[net_name]["conn"].items():
                if direction == "I" and node.rsplit(":", 1)[0] == name:
                    inputs[name] = node
    arrival = {}
    for net_name, driver in tree_nets:
        net = nets[net_name]
        start = driver if driver else net_name
        upstream = arrival[inputs[driver.rsplit(":", 1)[0]]] if driver else 0.0
        for node, delay in elmore(net, start, pin_caps).items():
            arrival[node] = upstream + delay
    return arrival


def node_caps(buffers, loads, sinks, liberty):
    wanted = {(sink["cell"], sink["pin"]) for sink in sinks}
    wanted |= {(cell, pin) for _, cell, pin in loads}
    wanted |= {(cell, "A") for _, cell in buffers}
    caps = pin_capacitances(liberty, wanted)
    by_node = {f"{sink['instance']}:{sink['pin']}": caps[(sink["cell"], sink["pin"])] for sink in sinks}
    by_node.update({f"{name}:{pin}": caps[(cell, pin)] for name, cell, pin in loads})
    by_node.update({f"{name}:A": caps[(cell, "A")] for name, cell in buffers})
    return by_node


# Timing

def sta_script(sinks):
    pins = " ".join("{%s %s}" % (sink["group"], f"{sink['instance']}/{sink['pin']}") for sink in sinks)
    return f"""# Clock arrival at each sink
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::sram_corner $::env(FLOW_CORNER)
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
puts "clock_tree_fall [sta::time_sta_ui [lindex [[get_clocks clk] waveform] 1]]"
foreach sink {{{pins}}} {{
    lassign $sink group name
    set pin [get_pins $name]
    puts "clock_tree_sink $group $name [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]"
}}
"""


def group_timing(lines, where):
    """Insertion delay and skew of each group from the sink arrival lines, in ns."""
    arrivals = {group: {} for group in GROUPS}
    falls = []
    for line in lines:
        if line.startswith("clock_tree_fall"):
            match = FALL_LINE.match(line.strip())
            if not match:
                raise TreeError(f"{where}: can't read '{line.strip()}'")
            falls.append(float(match.group(1)))
            continue
        if not line.startswith("clock_tree_sink"):
            continue
        match = SINK_LINE.match(line.strip())
        if not match:
            raise TreeError(f"{where}: can't read '{line.strip()}'")
        group, pin, rise, fall = match.groups()
        try:
            values = (float(rise), float(fall))
        except ValueError:
            raise TreeError(f"{where}: {pin} has no arrival: '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TreeError(f"{where}: {pin} arrival {rise} {fall}")
        if pin in arrivals[group]:
            raise TreeError(f"{where}: {pin} given twice")
        arrivals[group][pin] = values
    if len(falls) != 1:
        raise TreeError(f"{where}: {len(falls)} clock fall times, not one")
    figures = {}
    for group in GROUPS:
        if not arrivals[group]:
            raise TreeError(f"{where}: no {group} sinks")
        rises = [rise for rise, _ in arrivals[group].values()]
        lates = [fall - falls[0] for _, fall in arrivals[group].values()]
        figures[group] = {"insertion_rise": max(rises), "skew_rise": max(rises) - min(rises),
                          "insertion_fall": max(lates), "skew_fall": max(lates) - min(lates),
                          "sinks": len(rises)}
    return figures


def run_sta(sinks, results, sdc, kit_lib, work):
    if not shutil.which("openroad"):
        raise TreeError("openroad not found")
    script = Path(work) / "clock_tree_sta.tcl"
    script.write_text(sta_script(sinks))
    timing = {}
    for corner, liberty in CORNERS.items():
        say(f"timing the sinks at {corner} ({liberty})")
        env = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=str(Path(kit_lib) / f"{KIT}__{liberty}.lib"),
                   FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(sdc))
        log = Path(work) / f"clock_tree_{corner}.log"
        try:
            run = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(script)],
                                 env=env, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise TreeError(f"OpenSTA at {corner} timed out") from None
        log.write_text(run.stdout + run.stderr)
        if run.returncode:
            raise TreeError(f"OpenSTA at {corner} failed, see {log}")
        timing[corner] = group_timing(run.stdout.splitlines(), log)
        listed = sum(figures["sinks"] for figures in timing[corner].values())
        if listed != len(sinks):
            raise TreeError(f"{log}: {listed} sink arrivals for {len(sinks)} sinks")
    return timing


def main():
    parser = argparse.ArgumentParser(description="Write the routed clock tree of sram_ctrl as a SPICE subcircuit")
    parser.add_argument("--flow", default=str(ROOT / "build" / "flow"), help="the flow's work folder")
    parser.add_argument("--out", help="SPICE file, sram_clock_tree.spice in the flow's folder by default")
    args = parser.parse_args()
    flow = Path(args.flow)
    results = flow / "results" / "sky130hd" / "sram_ctrl" / "base"
    out = Path(args.out) if args.out else flow / "sram_clock_tree.spice"
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / KIT
    try:
        say(f"reading {results / '6_final.v'} and {results / '6_final.spef'}")
        instances = read_netlist(results / "6_final.v")
        nets = read_spef(results / "6_final.spef")
        tree_nets, buffers, loads, sinks = trace(instances, nets)
        say(f"{len(tree_nets)} nets, {len(buffers)} buffers, {len(loads)} balancing loads, {len(sinks)} sinks")
        cells = sorted({cell for _, cell in buffers} | {cell for _, cell, _ in loads})
        kit = kit_ports(kit_root / "spice" / f"{KIT}.spice", cells)
        by_node = node_caps(buffers, loads, sinks, kit_root / "lib" / f"{KIT}__tt_025C_1v80.lib")
        sources = [str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
                   for path in (results / "6_final.v", results / "6_final.spef")]
        ports = write_spice(out, tree_nets, nets, buffers, loads, sinks, kit, by_node, sources)
        say(f"wrote {out}")
        for node, group in sorted(ports.items(), key=lambda item: item[1]):
            if group in GROUPS:
                say(f"port {group} is {node.replace(':', '/')}")
        timing = run_sta(sinks, results, ROOT / "flow" / "sram_ctrl.sdc",
                         kit_root / "lib", flow)
    except TreeError as error:
        say(str(error))
        return 1
    print("corner group sinks insertion_rise_ns skew_rise_ns insertion_fall_ns skew_fall_ns")
    for corner, groups in timing.items():
        for group, figures in groups.items():
            print(f"{corner} {group} {figures['sinks']} {figures['insertion_rise']:.4f} {figures['skew_rise']:.4f} "
                  f"{figures['insertion_fall']:.4f} {figures['skew_fall']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
