#!/usr/bin/env python3
# Macro benches
"""Transistor benches of the whole macro, run by signoff as command benches.

    sram_bench.py array | array_converged | read_fast | read_fast_low_hot | read_lp | energy | energy_lp
                  | full | trim | trim_sweep | trim_sweep_lp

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
import make_netlists  # noqa: E402
import ngspice_batch  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 32
WORDS = 32
CRITICAL_ROW = 31
CRITICAL_BIT = 31
EDGE = 100e-12
# The array runs stop this long after the last read's clock falls, past the
# buffered clock's fall at which read_errors samples dout
CHECK_TAIL = 0.5e-9
FAST = {"period": 10e-9, "high": 6e-9}
LOW_POWER = {"period": 24e-9, "high": 20e-9}
MODES = {"fast": 1, "low_power": 0}
TAILS = {"fast": "xmac.tail_fast", "low_power": "xmac.tail_lp"}
DEBUG_SAVES = ["xmac.d0", "xmac.dse", "xmac.dlat", "xmac.row_en", "xmac.pre_n", "xmac.wr_en", "xmac.tail_fast",
               "xmac.tail_lp", "xmac.wl31", "xmac.wl30", "xmac.bl31", "xmac.blb31", "xmac.sa_out31",
               "xmac.xrows.d31", "xmac.xrows.d30", "xmac.clk_ctrl", "xmac.latch_en", "xmac.wl_replica",
               "xmac.addr_q4", "xmac.capture"]

# Integration settings of every macro transient
# Chosen by halving the maximum step on read_fast at tt until access time and
# d0 margin moved by under 20 ps, and checked against reltol 1e-5
# (doc/convergence.md). At reltol 1e-3 the figures still moved by 15 to 36 ps a
# halving down to a 6.25 ps step, and chgtol 1e-13 moved access by 57 ps.
# The variables are there for scripts/convergence.sh only.
METHOD = os.environ.get("SRAM_BENCH_METHOD", "gear")
MAX_STEP = float(os.environ.get("SRAM_BENCH_MAX_STEP", "100e-12"))
RELTOL = float(os.environ.get("SRAM_BENCH_RELTOL", "1e-4"))
CHGTOL = float(os.environ.get("SRAM_BENCH_CHGTOL", "1e-14"))
TIMING = {"reltol": RELTOL}

# read_lp's reads end by about 11 ns into its 20 ns high phase and its
# deselected cycles hold still, so 1575 of its 8970 time points at ss sat at
# the 100 ps cap. A 200 ps cap moves no figure at tt or ss by 10 ps or 1 mV
# against 100 ps; 400 ps moved the greatest split at ss by 1.8 mV against
# 200 ps, so it is not used (doc/convergence.md).
LOW_POWER_MAX_STEP = float(os.environ.get("SRAM_BENCH_LP_MAX_STEP", "200e-12"))

# The array bench judges an error count, read 2 ns after dout settles, so it
# runs looser: reltol 1e-3, a truncation tolerance of 15 (default 7) and
# device bypass. On an 85 ns stretch of its column run at tt these move every
# edge of d0, dse, dlat, pre_n, sa_out and dout by at most 62 ps against the
# timing setting, as reltol 1e-3 alone does, at 55% of its cost
# (doc/convergence.md). array_converged runs the same checks at TIMING.
ARRAY = {"reltol": 1e-3, "trtol": 15, "bypass": 1}

# Expand the kit's per-instance models in HSPICE mode, which is ten times faster for 4,000 devices
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# Macro netlists: the critical column alone, the same with the decoder of the
# read benches' rows only (make_netlists.READ_ROWS), the critical row in all
# 32 columns, the same with the decoder of the array's row run only, or every
# cell. The read netlist evaluates 228 fewer devices; doc/macro_netlists.md
# compares it with the critical-column netlist.
NETLISTS = {"column": ("sram_macro_column", [CRITICAL_BIT]), "reads": ("sram_macro_reads", [CRITICAL_BIT]),
            "row": ("sram_macro_critical", list(range(BITS))), "row_run": ("sram_macro_row_run", list(range(BITS))),
            "full": ("sram_macro", list(range(BITS)))}
# Reduced row decoders, typed out into the run folder, with the decoder groups and rows that they keep
DECODERS = {"reads": ("row_decoder_reads", make_netlists.READ_GROUPS, make_netlists.READ_ROWS),
            "row_run": ("row_decoder_row_run", make_netlists.ROW_RUN_GROUPS, make_netlists.ROW_RUN_ROWS)}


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

    def add(self, timing, cs=0, we=0, address=0, data=0, mode=1, trim=None, note=""):
        self.cycles.append(dict(timing, cs=cs, we=we, address=address, data=data, mode=mode, trim=trim, note=note))

    def idle(self, timing, mode, trim=None):
        self.add(timing, mode=mode, trim=trim, note="idle")

    def starts(self):
        """Rising-edge time of every cycle; the first follows a 5 ns reset."""
        times, now = [], 5e-9
        for cycle in self.cycles:
            times.append(now)
            now += cycle["period"]
        return times, now

    def pins(self, bits):
        """Piecewise-linear drive of every input pin, as {pin: [(time, level)]}.

        The trim pins are in it only where the cycles set a trim code.
        """
        rises, end = self.starts()
        waves = {name: [] for name in ["clk", "rst_n", "cs", "we", "mode"]}
        trims = [cycle["trim"] for cycle in self.cycles]
        if any(trim is not None for trim in trims):
            if None in trims:
                raise BenchError("a sequence that sets the trim code must set it in every cycle")
            waves.update({"trim1": [], "trim0": []})
        waves.update({f"addr{i}": [] for i in range(5)})
        waves.update({f"din{i}": [] for i in bits})

        # Change the inputs at the falling edge before each cycle
        for index, (cycle, rise) in enumerate(zip(self.cycles, rises)):
            change = rise - self.cycles[index - 1]["period"] + self.cycles[index - 1]["high"] if index else 0.0
            levels = {"cs": cycle["cs"], "we": cycle["we"], "mode": cycle["mode"]}
            if "trim1" in waves:
                levels.update({"trim1": cycle["trim"] >> 1 & 1, "trim0": cycle["trim"] & 1})
            levels.update({f"addr{i}": cycle["address"] >> i & 1 for i in range(5)})
            levels.update({f"din{i}": cycle["data"] >> i & 1 for i in bits})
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


def write_deck(path, sequence, trim, saves, stop, vdd, netlist, settings, max_step=MAX_STEP):
    subckt, bits = NETLISTS[netlist]
    if netlist in DECODERS:
        decoder, groups, _ = DECODERS[netlist]
        (path.parent / f"{decoder}.spice").write_text(make_netlists.read_decoder_text(ROOT, groups, decoder))
    waves, _ = sequence.pins(bits)
    options = " ".join(f"{name}={value:g}" for name, value in settings.items())
    din = " ".join(f"din{i}" for i in reversed(bits))
    dout = " ".join(f"dout{i}" for i in reversed(bits))
    addr = " ".join(f"addr{i}" for i in reversed(range(5)))
    lines = ["* macro bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".options {options} chgtol={CHGTOL:g} klu method={METHOD}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/cells/row_decoder.spice",
             *([f".include {path.parent / (DECODERS[netlist][0] + '.spice')}"] if netlist in DECODERS else []),
             f".include {ROOT}/netlists/sram_clock_tree.spice",
             f".include {ROOT}/netlists/{subckt}.spice",
             "",
             "* supplies, the bench's own buffers apart from the macro",
             f"vmacro vdd 0 {vdd}",
             f"vbench vdd_bench 0 {vdd}",
             "vground vss 0 0",
             "",
             "* inputs through kit buffers"]
    for name, points in waves.items():
        if name.startswith("trim"):
            continue
        lines.append(f"vsrc_{name} src_{name} 0 pwl({pwl(points, vdd)})")
        lines.append(f"xbuf_{name} src_{name} vss vss vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
    if "trim1" in waves:
        lines += ["",
                  "* trim pins, changed only while cs is low",
                  f"vtrim1 trim1 0 pwl({pwl(waves['trim1'], vdd)})",
                  f"vtrim0 trim0 0 pwl({pwl(waves['trim0'], vdd)})"]
    else:
        lines += ["",
                  "* static trim pins",
                  f"vtrim1 trim1 0 {vdd if trim >> 1 & 1 else 0}",
                  f"vtrim0 trim0 0 {vdd if trim & 1 else 0}"]
    lines += ["",
              "* macro",
              f"xmac clk rst_n cs we {addr} {din} mode trim1 trim0 {dout} vdd vss {subckt}",
              "",
              "* dout loads"]
    lines += [f"xload{i} dout{i} vss vss vdd_bench vdd_bench dout_load{i} sky130_fd_sc_hd__inv_1" for i in bits]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saves)}",
              f"tran 10p {stop * 1e9:.3f}n 0 {max_step * 1e12:.4g}p",
              f"wrdata {path.with_suffix('.waves.txt')} {' '.join(saves)}",
              ".endc",
              ".end",
              ""]
    path.write_text("\n".join(lines))


def simulate(sequence, trim, saves, name, netlist="reads", settings=TIMING, stop=None, max_step=MAX_STEP):
    """Simulate the sequence, to its end or to an earlier stop; the pins keep every cycle's edges.

    The read and row-run netlists hold the wordline drivers of their own rows
    only (DECODERS), so a sequence that selects another row must take the
    column or critical-row netlist.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, end = sequence.starts()
    if stop is None:
        stop = end
    elif not 0 < stop <= end:
        raise BenchError(f"{name}: the stop at {stop * 1e9:.3f} ns is outside the sequence's {end * 1e9:.3f} ns")
    if netlist in DECODERS:
        outside = sorted({cycle["address"] for cycle in sequence.cycles if cycle["cs"]} - set(DECODERS[netlist][2]))
        if outside:
            raise BenchError(f"{name}: the {netlist} netlist has no wordline driver for row {outside[0]}; "
                             "use the column or critical-row netlist")
    per_cycle = any(cycle["trim"] is not None for cycle in sequence.cycles)
    if (trim is None) != per_cycle:
        raise BenchError(f"{name}: give the trim code either as a static code or in every cycle, not both or neither")
    deck = folder / f"{name}.sp"
    write_deck(deck, sequence, trim, list(dict.fromkeys(saves + DEBUG_SAVES)), stop, vdd, netlist, settings,
               max_step)

    (folder / ".spiceinit").write_text(SPICEINIT)
    code = "per cycle" if per_cycle else trim
    log(f"simulating {len(sequence.cycles)} cycles, {stop * 1e9:.0f} ns, trim {code}, {netlist} netlist, "
        f"{METHOD} at {max_step * 1e12:.4g} ps, {settings}, chgtol {CHGTOL:g}, in {deck}")
    started = clock_time.monotonic()
    waves = deck.with_suffix(".waves.txt")
    spent = ngspice_batch.run(str(deck), folder, folder / f"{name}.log", waves, BenchError)
    log(f"ngspice took {clock_time.monotonic() - started:.0f} s, {spent:.0f} s of CPU")
    return waveform.read_table(waves), vdd, spent


def bit_traces(table, bits):
    return {bit: table[f"dout{bit}"] for bit in bits}


def column_sequence():
    """Checkerboard and its inverse on rows 0 to 30 of the critical column, fast mode.

    Each read follows a write of opposite data to another row: the next row,
    whose checkerboard word is the opposite one, or at the turn of the patterns
    row 0's inverse word. Row 31's cell is read in the row run in both modes,
    so here it only takes the inverse word that the last read needs before it.
    """
    sequence, reads = Sequence(), []
    sequence.idle(FAST, 1)
    order = [(address, inverse) for inverse in (False, True) for address in range(CRITICAL_ROW)]
    writes = order + [(CRITICAL_ROW, True)]
    sequence.add(FAST, cs=1, we=1, address=0, data=checkerboard(0))
    for index, (address, inverse) in enumerate(order):
        following, following_inverse = writes[index + 1]
        sequence.add(FAST, cs=1, we=1, address=following, data=checkerboard(following, following_inverse))
        sequence.add(FAST, cs=1, we=0, address=address)
        reads.append((len(sequence.cycles) - 1, address, checkerboard(address, inverse)))
    return sequence, reads


def row_sequence(codes):
    """Checkerboard and inverse on the critical row in all 32 columns, fast mode then low power.

    Each read follows a write of the neighbouring row. Mode and trim change
    at the end of one deselected cycle, as the pins allow. Writes take the
    fast mode's cycle in either mode, as in read_sequence, since the mode pin
    steers only a read's tail; each read keeps its own mode's cycle.
    """
    sequence, reads = Sequence(), {"fast": [], "low_power": []}
    sequence.idle(FAST, MODES["fast"], codes["fast"])
    for mode, timing in (("fast", FAST), ("low_power", LOW_POWER)):
        level, code = MODES[mode], codes[mode]
        if mode == "low_power":
            sequence.idle(FAST, MODES["fast"], codes["fast"])
        for inverse in (False, True):
            sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW, data=checkerboard(CRITICAL_ROW, inverse),
                         mode=level, trim=code)
            sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW - 1,
                         data=checkerboard(CRITICAL_ROW - 1, inverse), mode=level, trim=code)
            sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=level, trim=code)
            reads[mode].append((len(sequence.cycles) - 1, CRITICAL_ROW, checkerboard(CRITICAL_ROW, inverse)))
    return sequence, reads


def last_check(sequence, reads):
    """Time shortly after the clock falls in the last read, past which no check looks."""
    rises, _ = sequence.starts()
    cycle = max(index for index, _, _ in reads)
    return rises[cycle] + sequence.cycles[cycle]["high"] + CHECK_TAIL


def count_errors(table, vdd, sequence, reads, bits, label):
    rises, _ = sequence.starts()
    checks = [(rises[cycle] - 1e-9, {bit: word >> bit & 1 for bit in bits}) for cycle, _, word in reads]
    errors = waveform.read_errors(table["time"], table["clk"], bit_traces(table, bits), vdd, checks)
    for start, bit, value, level in errors:
        log(f"{label}: read at {start * 1e9:.1f} ns, dout{bit} is {level:.3f} V, expected {value}")
    log(f"{label}: {len(errors)} errors in {sum(len(check[1]) for check in checks)} bits checked")
    return len(errors)


def array_bench(settings):
    """The critical column in fast mode, then the critical row in both modes.

    The two runs go one after the other, so a corner holds at most one
    whole-row simulation (about 3.4 GB) at a time. Each mode reads at its own
    trim code from trim.toml. Each run's CPU minutes and accepted time points
    are printed, since wall time varies with the machine's load.
    """
    process = os.environ["SIGNOFF_PROCESS"]
    codes = {"fast": trim_code("fast", process), "low_power": trim_code("low_power", process)}

    # Critical column, every row but the critical one
    sequence, reads = column_sequence()
    table, vdd, column_cpu = simulate(sequence, codes["fast"], ["clk", f"dout{CRITICAL_BIT}"], "array_column",
                                      "column", settings, last_check(sequence, reads))
    total = count_errors(table, vdd, sequence, reads, [CRITICAL_BIT], "column")
    print(f"column_errors = {total}")
    print(f"column_cpu_minutes = {column_cpu / 60:.2f}")
    print(f"column_points = {len(table['time'])}")

    # Critical row, all 32 columns, both modes in one run
    sequence, reads = row_sequence(codes)
    table, vdd, row_cpu = simulate(sequence, None, ["clk"] + [f"dout{i}" for i in range(BITS)], "array_row",
                                   "row_run", settings, last_check(sequence, reads["fast"] + reads["low_power"]))
    for mode, label in (("fast", "row_fast"), ("low_power", "row_lp")):
        errors = count_errors(table, vdd, sequence, reads[mode], list(range(BITS)), label)
        print(f"{label}_errors = {errors}")
        total += errors
    print(f"row_cpu_minutes = {row_cpu / 60:.2f}")
    print(f"row_points = {len(table['time'])}")

    print(f"errors = {total}")
    print(f"cpu_minutes = {(column_cpu + row_cpu) / 60:.2f}")


def read_sequence(timing, mode):
    """Read 1 and 0 on the critical cell after an opposite write and after an opposite read, and 0 after a deselected cycle.

    A read right after a write is the slower one in fast mode and a read
    after a read in low-power mode, where the replica's delay depends on
    the cycle before. A read after a deselected cycle is also the first
    access after reset or a mode change. Every timed read moves dout.

    Writes take the fast mode's cycle in either mode, since the mode pin
    steers only the read's tail. In low-power mode that saves 14 ns a write
    and leaves every read and deselected cycle at its own timing.
    """
    write = FAST
    sequence = Sequence()
    sequence.idle(timing, mode)
    marks = {}

    # Read 1 after writes of 1 to row 31 and 0 to row 30, and after a read of row 30
    sequence.add(write, cs=1, we=1, address=CRITICAL_ROW, data=0xFFFFFFFF, mode=mode)
    sequence.add(write, cs=1, we=1, address=CRITICAL_ROW - 1, data=0, mode=mode)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
    marks["read1_after_write_ns"] = (len(sequence.cycles) - 1, 1)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW - 1, mode=mode)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
    marks["read1_after_read_ns"] = (len(sequence.cycles) - 1, 1)

    # Read 0 after writes of 0 to row 31 and 1s to row 0, after a deselected cycle, and after a read of row 0
    # Every address bit changes into the write of row 0, so it is the latest
    # decode against d0, and the read that follows shows a disturb of row 31.
    sequence.add(write, cs=1, we=1, address=CRITICAL_ROW, data=0, mode=mode)
    sequence.add(write, cs=1, we=1, address=0, data=0xFFFFFFFF, mode=mode)
    marks["write_after_row31"] = (len(sequence.cycles) - 1, None)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
    marks["read0_after_write_ns"] = (len(sequence.cycles) - 1, 0)
    marks["row31_kept"] = (len(sequence.cycles) - 1, 0)
    sequence.add(timing, cs=1, we=0, address=0, mode=mode)
    sequence.idle(timing, mode)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
    marks["read0_after_deselect_ns"] = (len(sequence.cycles) - 1, 0)
    sequence.add(timing, cs=1, we=0, address=0, mode=mode)
    sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=mode)
    marks["read0_after_read_ns"] = (len(sequence.cycles) - 1, 0)
    return sequence, marks


def low_hot_sequence():
    """The fast reads of read_sequence that set the rows at 1.62 V and 85 C, each after the cycles it follows there.

    In read_fast at 1.62 V and 85 C at tt, ss and ff, the read of 1 after a
    write set the access time, the greatest split and the shortest hold, and
    the reads of 0 after a write and after a read the least split and the
    shortest open time (doc/convergence.md). The read of 1 after a read and
    the read of 0 after a deselected cycle were never the worst, and are left
    out with the read of row 30 and the deselected cycle before them.
    """
    sequence, marks = fast_reads_after_writes()

    # Read 0 after a read of row 0
    sequence.add(FAST, cs=1, we=0, address=0)
    sequence.add(FAST, cs=1, we=0, address=CRITICAL_ROW)
    marks["read0_after_read_ns"] = (len(sequence.cycles) - 1, 0)
    return sequence, marks


def fast_reads_after_writes():
    """Fast reads of 1 and then 0 on row 31, each right after writes of its word and of the opposite word elsewhere.

    An idle cycle comes first. The read of 0 follows a write of 1s to row 0,
    so every address bit changes into it.
    """
    sequence, marks = Sequence(), {}
    sequence.idle(FAST, 1)
    sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW, data=0xFFFFFFFF)
    sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW - 1, data=0)
    sequence.add(FAST, cs=1, we=0, address=CRITICAL_ROW)
    marks["read1_after_write_ns"] = (len(sequence.cycles) - 1, 1)
    sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW, data=0)
    sequence.add(FAST, cs=1, we=1, address=0, data=0xFFFFFFFF)
    sequence.add(FAST, cs=1, we=0, address=CRITICAL_ROW)
    marks["read0_after_write_ns"] = (len(sequence.cycles) - 1, 0)
    return sequence, marks


def require_traces(table, names):
    """Raise WaveformError naming every trace of names that the waveform table lacks."""
    missing = [name for name in names if name not in table]
    if missing:
        raise waveform.WaveformError(f"the waveform table has no {', '.join(missing)}")


def first_crossing(table, trace, level, rising, after):
    """First crossing of level by trace after a time."""
    found = [t for t in waveform.crossings(table["time"], table[trace], level, rising) if t > after]
    if not found:
        raise waveform.WaveformError(f"{trace} does not cross {level:.3f} V "
                                     f"{'up' if rising else 'down'} after {after:.4g} s")
    return found[0]


def decode_margin(table, vdd, sequence, marks):
    """Time from the row 31 to row 0 decode settling until d0 rises.

    The access latches open in the low phase of the cycle before, so the
    decode is searched from that cycle's rising edge.
    """
    rises, _ = sequence.starts()
    cycle = marks["write_after_row31"][0]
    before = rises[cycle - 1]
    settled = max(first_crossing(table, "xmac.xrows.d0", vdd / 2, True, before),
                  first_crossing(table, "xmac.xrows.d31", vdd / 2, False, before))
    return first_crossing(table, "xmac.d0", vdd / 2, True, rises[cycle] - 1e-9) - settled


def read_timing(table, vdd, sequence, marks, mode):
    """Split at the amplifier's tail, and the latch and precharge margins of each timed read.

    The split is the bitline difference at column 31 when its tail enable crosses half
    supply. The latch margin is latch_en's rise at the far end minus the last
    half-supply crossing of sa_out31 after the tail turned on and before the
    output latches close (the tail time itself when sa_out31 stays on its
    idle side). The latch closes when the read-done latch ends dlat, or at the
    clock's fall if that comes first. The open time is latch_en's fall minus
    its rise, both at half supply at the far end. The hold is the first move
    of sa_out31 by a tenth of the supply from its level at the close, after
    the tails have turned off, minus the close, interpolated between time
    points; a read whose sa_out31 does not move before the next rising edge
    holds for that whole time. The precharge margin is pre_n's fall through
    90% minus the fall of wordline 31 through 10%.
    """
    rises, _ = sequence.starts()
    time, tail = table["time"], TAILS[mode]
    figures = {}
    for name, (cycle, value) in marks.items():
        if not name.endswith("_ns"):
            continue
        start = rises[cycle]
        enable = first_crossing(table, tail, vdd / 2, True, start)
        split = (waveform.value_at(time, table[f"xmac.blb{CRITICAL_BIT}"], enable)
                 - waveform.value_at(time, table[f"xmac.bl{CRITICAL_BIT}"], enable))
        if (split > 0) != (value == 0):
            raise waveform.WaveformError(f"{name}: the split at the tail is {split * 1e3:.1f} mV, "
                                         f"the wrong sign for reading {value}")
        latch = first_crossing(table, "xmac.latch_en", vdd / 2, True, start)
        close = first_crossing(table, "xmac.latch_en", vdd / 2, False, latch)
        clock_fall = first_crossing(table, "clk", vdd / 2, False, start)
        amplifier = table[f"xmac.sa_out{CRITICAL_BIT}"]
        resolved = [t for t in waveform.crossings(time, amplifier, vdd / 2) if enable < t < min(close, clock_fall)]
        held_level = waveform.value_at(time, amplifier, close)
        following = rises[cycle + 1] if cycle + 1 < len(rises) else time[-1]
        moved = waveform.first_departure(time, amplifier, close, following, held_level, 0.1 * vdd)
        wordline_off = first_crossing(table, f"xmac.wl{CRITICAL_ROW}", 0.1 * vdd, False, start)
        precharge = first_crossing(table, "xmac.pre_n", 0.9 * vdd, False, clock_fall - 0.5e-9)
        figures[name] = {"split": abs(split), "latch": latch - (resolved[-1] if resolved else enable),
                         "open": close - latch, "held": (following if moved is None else moved) - close,
                         "precharge": precharge - wordline_off}
    return figures


def done_leads(table, vdd, sequence, marks):
    """Time by which the read-done latch ends dlat before the clock falls at the control logic, each timed read.

    The output latches close at whichever comes first, so a small or negative
    lead means the clock's fall, not the done latch, ends the read.
    """
    require_traces(table, ["time", "xmac.dlat", "xmac.clk_ctrl"])
    rises, _ = sequence.starts()
    leads = {}
    for name, (cycle, _) in marks.items():
        if not name.endswith("_ns"):
            continue
        start = rises[cycle]
        dlat_on = first_crossing(table, "xmac.dlat", vdd / 2, True, start)
        dlat_off = first_crossing(table, "xmac.dlat", vdd / 2, False, dlat_on)
        clock_fall = first_crossing(table, "xmac.clk_ctrl", vdd / 2, False, start)
        leads[name] = clock_fall - dlat_off
    return leads


def write_precharge_margins(table, vdd, sequence, row=CRITICAL_ROW):
    """pre_n's fall through 90% minus the row's wordline fall through 10%, in every write of the row.

    A write's wordline stays on until the clock falls, so precharge races it
    there and not in a read, whose wordline the tail cuts early. Each write is
    named by the bit it writes to column 31 and by its cycle.
    """
    require_traces(table, ["time", "clk", "xmac.pre_n", f"xmac.wl{row}"])
    rises, _ = sequence.starts()
    margins = {}
    for cycle, (settings, start) in enumerate(zip(sequence.cycles, rises)):
        if not (settings["cs"] and settings["we"] and settings["address"] == row):
            continue
        clock_fall = first_crossing(table, "clk", vdd / 2, False, start)
        wordline_on = first_crossing(table, f"xmac.wl{row}", vdd / 2, True, start)
        if wordline_on > clock_fall:
            raise waveform.WaveformError(f"write of row {row} in cycle {cycle}: the wordline rises only after "
                                         "the clock has fallen")
        wordline_off = first_crossing(table, f"xmac.wl{row}", 0.1 * vdd, False, wordline_on)
        precharge = first_crossing(table, "xmac.pre_n", 0.9 * vdd, False, clock_fall - 0.5e-9)
        margins[f"write{settings['data'] >> CRITICAL_BIT & 1}_cycle{cycle}"] = precharge - wordline_off
    if not margins:
        raise waveform.WaveformError(f"the sequence writes no word to row {row}")
    return margins


def worst_precharge(margins):
    """The least precharge margin, as (cycle's name, seconds)."""
    if not margins:
        raise waveform.WaveformError("no read or write to take a precharge margin from")
    name = min(margins, key=margins.get)
    return name, margins[name]


def measure_reads(table, vdd, sequence, marks):
    rises, _ = sequence.starts()
    times = {}
    for name, (cycle, value) in marks.items():
        if not name.endswith("_ns"):
            continue
        times[name] = waveform.access_time(table["time"], table["clk"], table[f"dout{CRITICAL_BIT}"],
                                           vdd, rises[cycle] - 1e-9, value)
    return times


def bitline_figures(table, vdd, sequence, marks):
    """Lowest read bitline and the amplifier's kick on the floating bitlines, worst over the timed reads.

    The lowest bitline is the lower of bl31 and blb31 from the clock's rise to
    its fall. The kick is the largest move of the split, or of either bitline,
    from where wordline 31 falls below 10% until the clock falls, so the
    wordline must fall within the high phase.
    """
    require_traces(table, ["time", "clk", f"xmac.bl{CRITICAL_BIT}", f"xmac.blb{CRITICAL_BIT}", f"xmac.wl{CRITICAL_ROW}"])
    rises, _ = sequence.starts()
    time = table["time"]
    bl, blb = table[f"xmac.bl{CRITICAL_BIT}"], table[f"xmac.blb{CRITICAL_BIT}"]
    split = [high - low for high, low in zip(blb, bl)]
    figures = {}
    for name, (cycle, _) in marks.items():
        if not name.endswith("_ns"):
            continue
        start = rises[cycle] - 1e-9
        clock_rise = first_crossing(table, "clk", vdd / 2, True, start)
        clock_fall = first_crossing(table, "clk", vdd / 2, False, clock_rise)
        wordline_off = first_crossing(table, f"xmac.wl{CRITICAL_ROW}", 0.1 * vdd, False, clock_rise)
        if wordline_off >= clock_fall:
            raise waveform.WaveformError(f"{name}: wordline {CRITICAL_ROW} stays above 10% until the clock falls, "
                                         "so the bitlines never float in the high phase")
        moves = [waveform.largest_move(time, trace, wordline_off, clock_fall) for trace in (split, bl, blb)]
        figures[name] = {"lowest": waveform.lowest(time, [bl, blb], clock_rise, clock_fall),
                         "kick": max(abs(move) for move in moves), "kick_split": abs(moves[0])}
    return figures


def worst_bitlines(figures):
    """Lowest bitline, largest kick and largest split kick over the timed reads."""
    if not figures:
        raise waveform.WaveformError("no timed read to take bitline figures from")
    return {"lowest": min(f["lowest"] for f in figures.values()), "kick": max(f["kick"] for f in figures.values()),
            "kick_split": max(f["kick_split"] for f in figures.values())}


def read_bench(mode, low_hot=False):
    """The timed reads of read_sequence, or of low_hot_sequence for the fast rows at 1.62 V and 85 C."""
    code = trim_code(mode, os.environ["SIGNOFF_PROCESS"])
    timing = FAST if mode == "fast" else LOW_POWER
    if low_hot:
        sequence, marks = low_hot_sequence()
    else:
        sequence, marks = read_sequence(timing, MODES[mode])
    saves = ["clk", f"dout{CRITICAL_BIT}", "xmac.xrows.d0"]
    table, vdd, spent = simulate(sequence, code, saves, f"read_{mode}{'_low_hot' if low_hot else ''}",
                                 max_step=LOW_POWER_MAX_STEP if mode == "low_power" else MAX_STEP)
    times = measure_reads(table, vdd, sequence, marks)
    for name, seconds in times.items():
        print(f"{name} = {seconds * 1e9:.4f}")

    # Disturb and decode checks, where the sequence has them
    rises, _ = sequence.starts()
    if "row31_kept" in marks:
        cycle, value = marks["row31_kept"]
        kept = waveform.read_errors(table["time"], table["clk"], bit_traces(table, [CRITICAL_BIT]), vdd,
                                    [(rises[cycle] - 1e-9, {CRITICAL_BIT: value})])
        print(f"disturb_errors = {len(kept)}")
    if "write_after_row31" in marks:
        print(f"d0_margin_ns = {decode_margin(table, vdd, sequence, marks) * 1e9:.4f}")

    # Split, latch and hold of each timed read
    timing_figures = read_timing(table, vdd, sequence, marks, mode)
    splits = [figures["split"] for figures in timing_figures.values()]
    for name, figures in timing_figures.items():
        print(f"{name[:-3]}_split_mv = {figures['split'] * 1e3:.2f}")
    print(f"split_mv = {min(splits) * 1e3:.2f}")
    print(f"split_max_mv = {max(splits) * 1e3:.2f}")
    for name, figures in timing_figures.items():
        print(f"{name[:-3]}_latch_margin_ns = {figures['latch'] * 1e9:.4f}")
        print(f"{name[:-3]}_latch_open_ns = {figures['open'] * 1e9:.4f}")
        print(f"{name[:-3]}_output_held_ns = {figures['held'] * 1e9:.4f}")
    print(f"latch_margin_ns = {min(f['latch'] for f in timing_figures.values()) * 1e9:.4f}")
    print(f"latch_open_ns = {min(f['open'] for f in timing_figures.values()) * 1e9:.4f}")
    print(f"output_held_ns = {min(f['held'] for f in timing_figures.values()) * 1e9:.4f}")

    # Lead of the read-done latch over the clock's fall
    leads = done_leads(table, vdd, sequence, marks)
    for name, seconds in leads.items():
        print(f"{name[:-3]}_done_lead_ns = {seconds * 1e9:.4f}")
    print(f"done_lead_ns = {min(leads.values()) * 1e9:.4f}")

    # Precharge margin over the timed reads and the writes of row 31
    precharge = {name[:-3]: figures["precharge"] for name, figures in timing_figures.items()}
    precharge.update(write_precharge_margins(table, vdd, sequence))
    for name, seconds in precharge.items():
        print(f"{name}_precharge_margin_ns = {seconds * 1e9:.4f}")
    name, least = worst_precharge(precharge)
    log(f"least precharge margin in {name}")
    print(f"precharge_margin_ns = {least * 1e9:.4f}")
    name, worst = waveform.worse_access(times)
    log(f"worse read is {name}")
    print(f"access_ns = {worst * 1e9:.4f}")
    print(f"trim_code = {code}")
    print(f"cpu_seconds = {spent:.1f}")
    bitlines = bitline_figures(table, vdd, sequence, marks)
    for name, figures in bitlines.items():
        print(f"{name[:-3]}_lowest_bitline_v = {figures['lowest']:.4f}")
        print(f"{name[:-3]}_kick_mv = {figures['kick'] * 1e3:.2f}")
    worst = worst_bitlines(bitlines)
    print(f"lowest_bitline_v = {worst['lowest']:.4f}")
    print(f"kick_mv = {worst['kick'] * 1e3:.2f}")
    print(f"kick_split_mv = {worst['kick_split'] * 1e3:.2f}")


def energy_bench(mode):
    """Supply energy of one read cycle of the critical row right after writes, and of each phase.

    The critical-row netlist holds all 32 columns, each lumped one with the
    drawn column's wiring, so the figure is the whole word's.
    """
    code = trim_code(mode, os.environ["SIGNOFF_PROCESS"])
    timing = FAST if mode == "fast" else LOW_POWER
    sequence, marks = read_sequence(timing, MODES[mode])

    # Keep the cycle after the measured read, whose inputs change at the read's
    # falling edge and so load the read's low phase, but stop the simulation
    # 0.1 ns after the read cycle ends: the whole-row netlist is costly.
    cycle = marks["read1_after_write_ns"][0]
    sequence.cycles = sequence.cycles[:cycle + 2]
    rises, _ = sequence.starts()
    start = rises[cycle]
    table, vdd, spent = simulate(sequence, code, ["clk", f"dout{CRITICAL_BIT}", "i(vmacro)"], f"energy_{mode}", "row",
                                 stop=start + timing["period"] + 0.1e-9)
    phases = {"high": (start, start + timing["high"]), "low": (start + timing["high"], start + timing["period"])}
    energies = {}
    for phase, (begin, end) in phases.items():
        # ngspice gives a source's current flowing into its positive node, so drawn charge is negative
        energies[phase] = -waveform.charge(table["time"], table["i(vmacro)"], begin, end) * vdd
        if energies[phase] <= 0:
            raise BenchError(f"the read cycle's {phase} phase drew no charge ({energies[phase]:.3g} J)")
        print(f"{phase}_phase_pj = {energies[phase] * 1e12:.3f}")
    print(f"read_pj = {sum(energies.values()) * 1e12:.3f}")
    print(f"trim_code = {code}")
    print(f"cpu_seconds = {spent:.1f}")


def full_sequence():
    """Reads of 1 and 0 on row 31 right after a write of the opposite word, and of 0 after a deselected cycle, fast mode.

    Every bit of the word moves in each timed read.
    """
    sequence, marks = fast_reads_after_writes()
    sequence.add(FAST, cs=1, we=0, address=0)
    sequence.idle(FAST, 1)
    sequence.add(FAST, cs=1, we=0, address=CRITICAL_ROW)
    marks["read0_after_deselect_ns"] = (len(sequence.cycles) - 1, 0)
    return sequence, marks


def slowest_bits(table, vdd, sequence, marks, bits):
    """Slowest bit of each timed read, as {read: (bit, seconds)}."""
    rises, _ = sequence.starts()
    slowest = {}
    for name, (cycle, value) in marks.items():
        times = {bit: waveform.access_time(table["time"], table["clk"], table[f"dout{bit}"], vdd,
                                           rises[cycle] - 1e-9, value) for bit in bits}
        bit = max(times, key=times.get)
        slowest[name] = (bit, times[bit])
    return slowest


def full_bench():
    """The same fast reads on the full 1024-cell netlist and on the read netlist that read_fast runs.

    The full run takes about 8.6 GB, so the critical run follows it.
    """
    code = trim_code("fast", os.environ["SIGNOFF_PROCESS"])
    sequence, marks = full_sequence()
    saves = ["clk"] + [f"dout{bit}" for bit in range(BITS)] + ["xmac.tail_fast", "xmac.latch_en", "xmac.dlat"]
    table, vdd, spent_full = simulate(sequence, code, saves, "full", "full")
    full = slowest_bits(table, vdd, sequence, marks, range(BITS))
    rises, _ = sequence.starts()
    for name, (bit, seconds) in full.items():
        print(f"full_{name} = {seconds * 1e9:.4f}")
        print(f"full_{name[:-3]}_bit = {bit}")
        tail = first_crossing(table, "xmac.tail_fast", vdd / 2, True, rises[marks[name][0]])
        print(f"full_{name[:-3]}_tail_ns = {(tail - rises[marks[name][0]]) * 1e9:.4f}")
    saves = ["clk", f"dout{CRITICAL_BIT}", "xmac.tail_fast", "xmac.latch_en", "xmac.dlat"]
    table, vdd, spent_critical = simulate(sequence, code, saves, "critical", "reads")
    critical = slowest_bits(table, vdd, sequence, marks, [CRITICAL_BIT])
    for name, (_, seconds) in critical.items():
        print(f"critical_{name} = {seconds * 1e9:.4f}")
        tail = first_crossing(table, "xmac.tail_fast", vdd / 2, True, rises[marks[name][0]])
        print(f"critical_{name[:-3]}_tail_ns = {(tail - rises[marks[name][0]]) * 1e9:.4f}")
    _, slowest_full = waveform.worse_access({name: seconds for name, (_, seconds) in full.items()})
    _, slowest_critical = waveform.worse_access({name: seconds for name, (_, seconds) in critical.items()})
    print(f"full_access_ns = {slowest_full * 1e9:.4f}")
    print(f"critical_access_ns = {slowest_critical * 1e9:.4f}")
    print(f"full_minus_critical_ns = {(slowest_full - slowest_critical) * 1e9:.4f}")
    print(f"trim_code = {code}")
    print(f"full_cpu_seconds = {spent_full:.1f}")
    print(f"critical_cpu_seconds = {spent_critical:.1f}")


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
    table, vdd, _ = simulate(sequence, code, ["clk", f"dout{CRITICAL_BIT}"], f"trim_{mode}_{code}")
    try:
        _, worst = waveform.worse_access(measure_reads(table, vdd, sequence, marks))
        figures = read_timing(table, vdd, sequence, marks, mode)
        split = min(f["split"] for f in figures.values())
        latch = min(f["latch"] for f in figures.values())
    except waveform.WaveformError as error:
        # A code that reads wrong is a result of the search, not a failed run
        log(f"{mode} code {code} reads wrong: {error}")
        worst, split, latch = None, None, None
    return split, worst, latch, late_enable(table, vdd)


def trim_bench():
    """All four codes in both modes."""
    points = [(mode, code) for mode in ("fast", "low_power") for code in range(4)]
    # Two at a time, to leave cores and memory to the other benches of a run
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(points, pool.map(lambda point: trim_point(*point), points)))
    late = 0.0
    for (mode, code), (split, access, latch, enable) in results.items():
        # A code that reads wrong prints read_ok 0 and none of its timing figures
        print(f"{mode}_read_ok_{code} = {int(access is not None)}")
        if access is not None:
            print(f"{mode}_split_mv_{code} = {split * 1e3:.2f}")
            print(f"{mode}_latch_margin_ns_{code} = {latch * 1e9:.4f}")
            print(f"{mode}_access_ns_{code} = {access * 1e9:.4f}")
        late = max(late, enable)
    print(f"late_enable_v = {late:.4f}")


def sweep_sequence(mode):
    """A read of 1 and a read of 0 on row 31 at each trim code, each right after a write of the opposite word to row 30.

    Every read moves dout, so each has an access time. The code changes only
    after a deselected cycle.
    """
    timing = FAST if mode == "fast" else LOW_POWER
    level = MODES[mode]
    sequence, marks = Sequence(), {}
    sequence.idle(timing, level, 0)
    for code in range(4):
        if code:
            sequence.idle(timing, level, code - 1)
        for value in (1, 0):
            word = 0xFFFFFFFF if value else 0
            sequence.add(timing, cs=1, we=1, address=CRITICAL_ROW, data=word, mode=level, trim=code)
            sequence.add(timing, cs=1, we=1, address=CRITICAL_ROW - 1, data=word ^ 0xFFFFFFFF, mode=level,
                         trim=code)
            sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=level, trim=code)
            marks[f"code{code}_read{value}_ns"] = (len(sequence.cycles) - 1, value)
    return sequence, marks


def sweep_figures(table, vdd, sequence, marks, mode):
    """Least and greatest split at the tail, least latch margin and longest access of each code, as {code: figures or None}.

    A code with a read that gives the wrong bit or never resolves is None.
    """
    results = {}
    for name, mark in marks.items():
        code = int(name[len("code")])
        if code in results and results[code] is None:
            continue
        try:
            timing = read_timing(table, vdd, sequence, {name: mark}, mode)[name]
            access = measure_reads(table, vdd, sequence, {name: mark})[name]
        except waveform.WaveformError as error:
            log(f"{mode} code {code} reads wrong: {error}")
            results[code] = None
            continue
        seen = results.setdefault(code, {"split": timing["split"], "split_max": timing["split"],
                                         "latch": timing["latch"], "access": access})
        seen["split"] = min(seen["split"], timing["split"])
        seen["split_max"] = max(seen["split_max"], timing["split"])
        seen["latch"] = min(seen["latch"], timing["latch"])
        seen["access"] = max(seen["access"], access)
    return results


def trim_sweep_bench(mode):
    """Every trim code in one run, for the codes' split at a supply and temperature point."""
    sequence, marks = sweep_sequence(mode)
    saves = ["clk", f"dout{CRITICAL_BIT}"]
    table, vdd, spent = simulate(sequence, None, saves, f"trim_sweep_{mode}")
    results = sweep_figures(table, vdd, sequence, marks, mode)

    # Print every code before reading the table, so that a bad table loses no figure
    for code, figures in sorted(results.items()):
        print(f"read_ok_{code} = {int(figures is not None)}")
        if figures is not None:
            print(f"split_mv_{code} = {figures['split'] * 1e3:.2f}")
            print(f"split_max_mv_{code} = {figures['split_max'] * 1e3:.2f}")
            print(f"latch_margin_ns_{code} = {figures['latch'] * 1e9:.4f}")
            print(f"access_ns_{code} = {figures['access'] * 1e9:.4f}")
    chosen = trim_code(mode, os.environ["SIGNOFF_PROCESS"])
    print(f"trim_code = {chosen}")
    if results[chosen] is None:
        raise BenchError(f"the table's {mode} code {chosen} reads wrong")
    print(f"split_mv = {results[chosen]['split'] * 1e3:.2f}")
    print(f"split_max_mv = {results[chosen]['split_max'] * 1e3:.2f}")
    print(f"cpu_seconds = {spent:.1f}")


def main(argv):
    benches = {"array": lambda: array_bench(ARRAY), "array_converged": lambda: array_bench(TIMING),
               "read_fast": lambda: read_bench("fast"),
               "read_fast_low_hot": lambda: read_bench("fast", low_hot=True),
               "read_lp": lambda: read_bench("low_power"), "energy": lambda: energy_bench("fast"),
               "energy_lp": lambda: energy_bench("low_power"), "full": full_bench, "trim": trim_bench,
               "trim_sweep": lambda: trim_sweep_bench("fast"), "trim_sweep_lp": lambda: trim_sweep_bench("low_power")}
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
