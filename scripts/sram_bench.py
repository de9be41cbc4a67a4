#!/usr/bin/env python3
# Macro benches
"""Transistor benches of the whole macro, run by signoff as command benches.

    sram_bench.py array | read_fast | read_lp | energy | trim

Each one writes a deck in $SIGNOFF_DIR around the critical-path netlist,
runs ngspice, and prints its figures as name = number. The read, energy and
array benches take the trim code of their mode from trim.toml by
$SIGNOFF_PROCESS.
"""
import concurrent.futures
import os
import sys
import time as clock_time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_batch  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 32
WORDS = 32
CRITICAL_ROW = 31
CRITICAL_BIT = 31
EDGE = 100e-12
FAST = {"period": 10e-9, "high": 6e-9}
LOW_POWER = {"period": 30e-9, "high": 26e-9}
MODES = {"fast": 1, "low_power": 0}
DEBUG_SAVES = ["xmac.d0", "xmac.dse", "xmac.dlat", "xmac.row_en", "xmac.pre_n", "xmac.wr_en", "xmac.tail_fast",
               "xmac.tail_lp", "xmac.wl31", "xmac.wl30", "xmac.bl31", "xmac.blb31", "xmac.sa_out31",
               "xmac.xrows.d31", "xmac.xrows.d30", "xmac.clk_ctrl", "xmac.latch_en"]


class BenchError(RuntimeError):
    """A bench that can't give its figure."""


def log(message):
    print(f"sram_bench: {message}", file=sys.stderr, flush=True)


def trim_code(mode, process, table_path=ROOT / "trim.toml"):
    """The trim code of a mode at a process corner, from the trim table."""
    try:
        with open(table_path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read the trim table {table_path}: {error}") from error
    codes = table.get(mode)
    if not isinstance(codes, dict):
        raise BenchError(f"the trim table has no [{mode}] section")
    if process not in codes:
        raise BenchError(f"the trim table has no {mode} code for process corner {process}; "
                         f"run the trim bench at {process} and enter one")
    code = codes[process]
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 3:
        raise BenchError(f"the {mode} code for {process} must be an integer from 0 to 3, not {code!r}")
    return code


def checkerboard(address, inverse=False):
    word = 0x55555555 if address % 2 == 0 else 0xAAAAAAAA
    return word ^ 0xFFFFFFFF if inverse else word


class Sequence:
    """Cycles of the macro's pins, each with its own period and high phase."""

    def __init__(self):
        self.cycles = []

    def add(self, timing, cs=0, we=0, address=0, data=0, mode=1, note=""):
        self.cycles.append(dict(timing, cs=cs, we=we, address=address, data=data, mode=mode, note=note))

    def idle(self, timing, mode):
        self.add(timing, mode=mode, note="idle")

    def starts(self):
        """Rising-edge time of every cycle; the first follows a 5 ns reset."""
        times, now = [], 5e-9
        for cycle in self.cycles:
            times.append(now)
            now += cycle["period"]
        return times, now

    def pins(self):
        """Piecewise-linear drive of every input pin, as {pin: [(time, level)]}."""
        rises, end = self.starts()
        waves = {name: [] for name in ["clk", "rst_n", "cs", "we", "mode"]}
        waves.update({f"addr{i}": [] for i in range(5)})
        waves.update({f"din{i}": [] for i in range(BITS)})

        # Change the inputs at the falling edge before each cycle
        for index, (cycle, rise) in enumerate(zip(self.cycles, rises)):
            change = rise - self.cycles[index - 1]["period"] + self.cycles[index - 1]["high"] if index else 0.0
            levels = {"cs": cycle["cs"], "we": cycle["we"], "mode": cycle["mode"]}
            levels.update({f"addr{i}": cycle["address"] >> i & 1 for i in range(5)})
            levels.update({f"din{i}": cycle["data"] >> i & 1 for i in range(BITS)})
            for name, level in levels.items():
                self._step(waves[name], change, level)

        # Clock with real edges
        waves["clk"] = [(0.0, 0)]
        for cycle, rise in zip(self.cycles, rises):
            waves["clk"] += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1),
                             (rise + cycle["high"] - EDGE / 2, 1), (rise + cycle["high"] + EDGE / 2, 0)]
        waves["rst_n"] = [(0.0, 0), (2e-9, 0), (2e-9 + EDGE, 1)]
        return waves, end

    @staticmethod
    def _step(points, when, level):
        if not points:
            points.append((0.0, level))
        elif points[-1][1] != level:
            points += [(when, points[-1][1]), (when + EDGE, level)]


def pwl(points, high):
    return " ".join(f"{when * 1e9:.4f}n {level * high:.4g}" for when, level in points)


def write_deck(path, sequence, trim, saves, stop, vdd):
    waves, _ = sequence.pins()
    din = " ".join(f"din{i}" for i in reversed(range(BITS)))
    dout = " ".join(f"dout{i}" for i in reversed(range(BITS)))
    addr = " ".join(f"addr{i}" for i in reversed(range(5)))
    lines = ["* macro bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             "* Loosen reltol back to the simulator's default for the whole macro, which",
             "* takes about four times as long at 1e-4. Access times move by under 10 ps.",
             ".options reltol=1e-3 klu",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/cells/sram_column.spice",
             f".include {ROOT}/cells/row_decoder.spice",
             f".include {ROOT}/netlists/sram_macro_critical.spice",
             "",
             "* supplies, the bench's own buffers apart from the macro",
             f"vmacro vdd 0 {vdd}",
             f"vbench vdd_bench 0 {vdd}",
             "vground vss 0 0",
             "",
             "* inputs through kit buffers"]
    for name, points in waves.items():
        lines.append(f"vsrc_{name} src_{name} 0 pwl({pwl(points, vdd)})")
        lines.append(f"xbuf_{name} src_{name} vss vss vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
    lines += ["",
              "* static trim pins",
              f"vtrim1 trim1 0 {vdd if trim >> 1 & 1 else 0}",
              f"vtrim0 trim0 0 {vdd if trim & 1 else 0}",
              "",
              "* macro",
              f"xmac clk rst_n cs we {addr} {din} mode trim1 trim0 {dout} vdd vss sram_macro_critical",
              "",
              "* dout loads"]
    lines += [f"xload{i} dout{i} vss vss vdd_bench vdd_bench dout_load{i} sky130_fd_sc_hd__inv_1" for i in range(BITS)]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saves)}",
              f"tran 0.1n {stop * 1e9:.3f}n",
              f"wrdata {path.with_suffix('.waves.txt')} {' '.join(saves)}",
              ".endc",
              ".end",
              ""]
    path.write_text("\n".join(lines))


def simulate(sequence, trim, saves, name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, stop = sequence.starts()
    deck = folder / f"{name}.sp"
    write_deck(deck, sequence, trim, list(dict.fromkeys(saves + DEBUG_SAVES)), stop, vdd)

    # Expand the kit's per-instance models in HSPICE mode, which is ten times faster for 4,000 devices
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    log(f"simulating {len(sequence.cycles)} cycles, {stop * 1e9:.0f} ns, trim {trim}, in {deck}")
    started = clock_time.monotonic()
    waves = deck.with_suffix(".waves.txt")
    ngspice_batch.run(str(deck), folder, folder / f"{name}.log", waves, BenchError)
    log(f"ngspice took {clock_time.monotonic() - started:.0f} s")
    table = waveform.read_table(waves)
    return table, vdd, clock_time.monotonic() - started


def bit_traces(table, bits):
    return {bit: table[f"dout{bit}"] for bit in bits}


def array_bench():
    """Checkerboard and inverse on every address in fast mode, then the critical row in low power."""
    process = os.environ["SIGNOFF_PROCESS"]
    fast, low = trim_code("fast", process), trim_code("low_power", process)

    # Fast mode over every address
    sequence, reads = Sequence(), []
    sequence.idle(FAST, 1)
    for inverse in (False, True):
        for address in range(WORDS):
            sequence.add(FAST, cs=1, we=1, address=address, data=checkerboard(address, inverse))
        for address in range(WORDS):
            sequence.add(FAST, cs=1, we=0, address=address)
            reads.append((len(sequence.cycles) - 1, address, checkerboard(address, inverse)))
    segments = [(sequence, reads, fast)]

    # Low-power mode on the critical row, after a full idle cycle
    sequence, reads = Sequence(), []
    sequence.idle(LOW_POWER, 0)
    for inverse in (False, True):
        sequence.add(LOW_POWER, cs=1, we=1, address=CRITICAL_ROW, data=checkerboard(CRITICAL_ROW, inverse), mode=0)
        sequence.add(LOW_POWER, cs=1, we=1, address=CRITICAL_ROW - 1, data=checkerboard(CRITICAL_ROW - 1, inverse), mode=0)
        sequence.add(LOW_POWER, cs=1, we=0, address=CRITICAL_ROW, mode=0)
        reads.append((len(sequence.cycles) - 1, CRITICAL_ROW, checkerboard(CRITICAL_ROW, inverse)))
    segments.append((sequence, reads, low))

    total, seconds = 0, 0.0
    for index, (sequence, reads, code) in enumerate(segments):
        saves = ["clk"] + [f"dout{i}" for i in range(BITS)]
        table, vdd, spent = simulate(sequence, code, saves, f"array{index}")
        seconds += spent
        rises, _ = sequence.starts()
        checks = []
        for cycle, address, word in reads:
            bits = range(BITS) if address == CRITICAL_ROW else [CRITICAL_BIT]
            checks.append((rises[cycle] - 1e-9, {bit: word >> bit & 1 for bit in bits}))
        errors = waveform.read_errors(table["time"], table["clk"], bit_traces(table, range(BITS)), vdd, checks)
        for start, bit, value, level in errors:
            log(f"segment {index}: read at {start * 1e9:.1f} ns, dout{bit} is {level:.3f} V, expected {value}")
        log(f"segment {index}: {len(errors)} errors in {sum(len(c[1]) for c in checks)} bits checked")
        total += len(errors)

        # Time every read whose critical bit differs from the read before
        times, previous = {}, None
        for cycle, address, word in reads:
            value = word >> CRITICAL_BIT & 1
            if previous is not None and value != previous and not errors:
                times[f"cycle{cycle}"] = waveform.access_time(table["time"], table["clk"],
                                                              table[f"dout{CRITICAL_BIT}"], vdd,
                                                              rises[cycle] - 1e-9, value)
            previous = value
        if times:
            print(f"{('fast', 'lp')[index]}_access_ns = {waveform.worse_access(times)[1] * 1e9:.4f}")
    print(f"errors = {total}")
    print(f"run_minutes = {seconds / 60:.2f}")


def read_sequence(timing, mode):
    """Read 0 after 1 and 1 after 0 on the critical cell, each after a write to another row."""
    sequence = Sequence()
    sequence.idle(timing, mode)
    marks = {}
    for name, value in (("read0_ns", 0), ("read1_ns", 1)):
        word = 0xFFFFFFFF if value else 0
        sequence.add(timing, cs=1, we=1, address=CRITICAL_ROW, data=word, mode=mode)
        sequence.add(timing, cs=1, we=1, address=CRITICAL_ROW - 1, data=word ^ 0xFFFFFFFF, mode=mode)
        sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW - 1, mode=mode)
        sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
        marks[name] = (len(sequence.cycles) - 1, value)

    # Write row 0 right after accessing row 31, then read row 31 back
    # Every address bit changes, so this is the latest decode against d0.
    sequence.add(timing, cs=1, we=1, address=0, data=0, mode=mode)
    marks["write_after_row31"] = (len(sequence.cycles) - 1, None)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
    marks["row31_kept"] = (len(sequence.cycles) - 1, 1)
    return sequence, marks


def decode_margin(table, vdd, sequence, marks):
    """Time from the row 31 to row 0 decode settling until d0 rises."""
    rises, _ = sequence.starts()
    cycle = marks["write_after_row31"][0]
    time = table["time"]

    def first(trace, rising):
        found = [t for t in waveform.crossings(time, table[trace], vdd / 2, rising) if t > rises[cycle] - 1e-9]
        if not found:
            raise waveform.WaveformError(f"{trace} does not switch after {rises[cycle]:.4g} s")
        return found[0]

    settled = max(first("xmac.xrows.d0", True), first("xmac.xrows.d31", False))
    return first("xmac.d0", True) - settled


def measure_reads(table, vdd, sequence, marks):
    rises, _ = sequence.starts()
    times = {}
    for name, (cycle, value) in marks.items():
        if not name.endswith("_ns"):
            continue
        times[name] = waveform.access_time(table["time"], table["clk"], table[f"dout{CRITICAL_BIT}"],
                                           vdd, rises[cycle] - 1e-9, value)
    return times


def read_bench(mode):
    code = trim_code(mode, os.environ["SIGNOFF_PROCESS"])
    timing = FAST if mode == "fast" else LOW_POWER
    sequence, marks = read_sequence(timing, MODES[mode])
    saves = ["clk"] + [f"dout{bit}" for bit in range(BITS)] + ["xmac.xrows.d0"]
    table, vdd, _ = simulate(sequence, code, saves, f"read_{mode}")
    times = measure_reads(table, vdd, sequence, marks)
    for name, seconds in times.items():
        print(f"{name} = {seconds * 1e9:.4f}")
    rises, _ = sequence.starts()
    cycle, value = marks["row31_kept"]
    kept = waveform.read_errors(table["time"], table["clk"], bit_traces(table, range(BITS)), vdd,
                                [(rises[cycle] - 1e-9, {bit: value for bit in range(BITS)})])
    print(f"disturb_errors = {len(kept)}")
    print(f"d0_margin_ns = {decode_margin(table, vdd, sequence, marks) * 1e9:.4f}")
    name, worst = waveform.worse_access(times)
    log(f"worse read is {name}")
    print(f"access_ns = {worst * 1e9:.4f}")
    print(f"trim_code = {code}")


def energy_bench():
    """Supply charge of one fast read cycle of the critical row, after a read of opposite data."""
    code = trim_code("fast", os.environ["SIGNOFF_PROCESS"])
    sequence, marks = read_sequence(FAST, 1)
    table, vdd, _ = simulate(sequence, code, ["clk", f"dout{CRITICAL_BIT}", "i(vmacro)"], "energy")
    rises, _ = sequence.starts()
    cycle = marks["read0_ns"][0]
    start, stop = rises[cycle], rises[cycle] + FAST["period"]
    time, current = table["time"], table["i(vmacro)"]
    charge = 0.0
    for index in range(1, len(time)):
        if start <= time[index - 1] and time[index] <= stop:
            charge += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
    # ngspice gives a source's current flowing into its positive node, so drawn charge is negative
    energy = -charge * vdd
    if energy <= 0:
        raise BenchError(f"the read cycle drew no charge ({charge:.3g} C)")
    print(f"read_pj = {energy * 1e12:.3f}")


def late_enable(table, vdd):
    """Highest tail or latch enable between each rising clock edge and the d0 that follows it."""
    time = table["time"]
    rises = waveform.crossings(time, table["clk"], vdd / 2, True)
    d0_rises = waveform.crossings(time, table["xmac.d0"], vdd / 2, True)
    worst = 0.0
    for rise in rises:
        d0 = next((t for t in d0_rises if t > rise), None)
        if d0 is None:
            continue
        for name in ("xmac.tail_fast", "xmac.tail_lp", "xmac.latch_en"):
            inside = [value for when, value in zip(time, table[name]) if rise <= when <= d0]
            worst = max([worst] + inside)
    return worst


def trim_point(mode, code):
    timing = FAST if mode == "fast" else LOW_POWER
    sequence, marks = read_sequence(timing, MODES[mode])
    saves = ["clk", f"dout{CRITICAL_BIT}", "xmac.latch_en"]
    table, vdd, _ = simulate(sequence, code, saves, f"trim_{mode}_{code}")
    rises, _ = sequence.starts()
    try:
        _, worst = waveform.worse_access(measure_reads(table, vdd, sequence, marks))
    except waveform.WaveformError as error:
        # A code that reads wrong is a result of the search, not a failed run
        log(f"{mode} code {code} reads wrong: {error}")
        worst = None
    cycle = marks["read0_ns"][0]
    dse = [t for t in waveform.crossings(table["time"], table["xmac.dse"], vdd / 2, True) if t > rises[cycle]]
    if not dse:
        raise BenchError(f"dse never rises in the read cycle ({mode}, code {code})")
    split = (waveform.value_at(table["time"], table[f"xmac.blb{CRITICAL_BIT}"], dse[0])
             - waveform.value_at(table["time"], table[f"xmac.bl{CRITICAL_BIT}"], dse[0]))
    return split, worst, late_enable(table, vdd)


def trim_bench():
    """All four codes in both modes."""
    points = [(mode, code) for mode in ("fast", "low_power") for code in range(4)]
    # Two at a time, since each run of the macro takes about 3.4 GB
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(points, pool.map(lambda point: trim_point(*point), points)))
    late = 0.0
    for (mode, code), (split, access, enable) in results.items():
        print(f"{mode}_split_mv_{code} = {split * 1e3:.2f}")
        print(f"{mode}_read_ok_{code} = {int(access is not None)}")
        if access is not None:
            print(f"{mode}_access_ns_{code} = {access * 1e9:.4f}")
        late = max(late, enable)
    print(f"late_enable_v = {late:.4f}")


def main(argv):
    benches = {"array": array_bench, "read_fast": lambda: read_bench("fast"),
               "read_lp": lambda: read_bench("low_power"), "energy": energy_bench, "trim": trim_bench}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(__doc__)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.exit(f"sram_bench: {name} is not set; run this through signoff")
    if not (ROOT / "build/sram_ctrl.spice").exists():
        sys.exit("sram_bench: build/sram_ctrl.spice is missing; run make synth first")
    try:
        benches[argv[1]]()
    except (BenchError, waveform.WaveformError) as error:
        sys.exit(f"sram_bench: {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
