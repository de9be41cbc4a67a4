#!/usr/bin/env python3
# Model bench
"""Simulate the read path's parameters at one corner and run the read model.

    model_bench.py          the model bench
    model_bench.py split    its split at the tail alone

Run by signoff as command benches. A run with plain models reads in both
modes on the critical column and compares the model's access time with the
simulated one. A mismatch sample reads in fast mode only and adds an ensemble
of separately placed amplifiers (in extracted columns) and cells for the
offset and the cell-current spread, and prints the failure probability. The
split alone takes the sample's read without the amplifiers.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import column_wiring  # noqa: E402
import ngspice_batch  # noqa: E402
import sram_bench  # noqa: E402
import sram_model  # noqa: E402
import waveform  # noqa: E402
from sram_bench import BenchError, CRITICAL_BIT, CRITICAL_ROW, FAST, LOW_POWER, MODES  # noqa: E402

# Length of the split curve after the read's clock edge
SPLIT_WINDOW = 3e-9

AMPLIFIERS = 16
CELLS = 64
OFFSET_LIMIT_MV = 80
# 20 halvings of 160 mV leave 0.15 uV
BISECTIONS = 20
AC_FREQUENCY = 1e6
NUMBER = r"[-+]?[0-9.]+(?:e[-+]?[0-9]+)?"
# An ac plot prints a real value as "value,0.000000e+00"
FIGURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:,({NUMBER}))?\s*$", re.IGNORECASE)


def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def mismatch_sample(header_path):
    """True when the corner's model header switches mismatch on."""
    text = Path(header_path).read_text()
    found = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"the model header {header_path} does not set MC_MM_SWITCH")
    return found.group(1) == "1"


def printed_figures(text, names):
    """Values of 'name = number' lines in ngspice's output, for each of names."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            if match.group(3) is not None and float(match.group(3)) != 0:
                raise BenchError(f"{match.group(1)} came out complex: {line.strip()}")
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")
    return figures


def run_deck(name, body, folder, header, netlist, table=None):
    """Write a deck around the corner's header and netlist, run it, and return its log text.

    A table that the deck writes is removed first, so a stale one is never read.
    """
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* model bench: {name}", f".include {header}", f".include {netlist}", body, ""]))
    (folder / ".spiceinit").write_text(sram_bench.SPICEINIT)
    log_path = folder / f"{name}.log"
    spent = ngspice_batch.run(str(deck), folder, log_path, table or folder / f"{name}.txt", BenchError)
    log(f"{name} took {spent:.1f} s of CPU")
    return log_path.read_text()


def bitline_capacitance(folder, header, netlist, vdd):
    """Capacitance of the extracted column's bl at vdd, from a small-signal current.

    Every wordline, the precharge, the write driver and both tails are
    off, as while a read develops.
    """
    body = "\n".join([
        f"vsupply vdd 0 {vdd}",
        f"vprecharge pre_n 0 {vdd}",
        f"vbl bl 0 dc {vdd} ac 1",
        f"vblb blb 0 {vdd}",
        "xcol " + " ".join(["0"] * 32) + " pre_n 0 0 0 0 out bl blb vdd 0 sram_column",
        ".control",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "let bitline_ff = -imag(i(vbl))/(2*pi*frequency)*1e15",
        "print bitline_ff",
        ".endc"])
    value = printed_figures(run_deck("bitline", body, folder, header, netlist), ["bitline_ff"])["bitline_ff"]
    if not 1 < value < 1000:
        raise BenchError(f"the bitline capacitance came out {value:.4g} fF")
    return value * 1e-15


def cell_currents(folder, header, netlist, vdd, count):
    """Read current of separately placed cells, and of one more against its wordline's level.

    Each cell stores 0 with its bitlines at vdd. The ensemble has its
    wordline at vdd; the last cell's wordline sweeps from 0 to vdd.
    Returns the ensemble's currents and the curve as (levels, currents).
    """
    lines = [f"vsupply vdd 0 {vdd}", f"vwordline wl 0 {vdd}", f"vblb blb 0 {vdd}",
             f"vsweep wl_sweep 0 {vdd}", f"vbl_sweep bl_sweep 0 {vdd}",
             "xsweep wl_sweep bl_sweep blb vdd 0 sram_cell"]
    for index in range(count):
        lines += [f"vbl{index} bl{index} 0 {vdd}", f"xcell{index} wl bl{index} blb vdd 0 sram_cell"]
    cells = [f"xcell{index}" for index in range(count)] + ["xsweep"]
    lines.append(".nodeset " + " ".join(f"v({cell}.q)=0 v({cell}.qb)={vdd}" for cell in cells))
    curve = folder / "cell_curve.txt"
    lines += [".control", "op"]
    lines += [f"let cell{index}_ua = -i(vbl{index})*1e6" for index in range(count)]
    lines += [f"print cell{index}_ua" for index in range(count)]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"dc vsweep 0 {vdd} {vdd / 36:.5g}",
              "let cell_current = -i(vbl_sweep)",
              f"wrdata {curve} cell_current",
              ".endc"]
    names = [f"cell{index}_ua" for index in range(count)]
    figures = printed_figures(run_deck("cells", "\n".join(lines), folder, header, netlist, curve), names)
    currents = [figures[name] * 1e-6 for name in names]
    if min(currents) <= 0:
        raise BenchError(f"a cell reads no current ({min(currents) * 1e6:.3g} uA); it may not hold its 0")
    columns, data = ngspice_batch.read_table(curve, BenchError, "the cell-current curve", fewest=20)
    if len(columns) != 2 or columns[1] != "cell_current":
        raise BenchError(f"{curve} holds {columns}, not the sweep and the current")
    levels, swept = data[:, 0].tolist(), data[:, 1].tolist()
    if abs(levels[-1] - vdd) > 1e-3 or swept[-1] <= 0:
        raise BenchError(f"the wordline sweep ends at {levels[-1]:.3f} V with {swept[-1] * 1e6:.3g} uA")
    return currents, (levels, swept)


def amplifier_offsets(folder, header, netlist, vdd, count):
    """Input offset of separately placed amplifiers, one in each extracted column, fast tail.

    Each amplifier has its own split source between bl and blb. All splits
    are bisected at once by operating points, each towards the split at
    which its own output sits at half supply; the offset is bl - blb there.
    """
    limit = OFFSET_LIMIT_MV * 1e-3
    half = vdd / 2
    # KLU orders the 16 columns' matrix once. Sparse reorders it at every
    # operating point, which took 3.4 s of each one's 4.7 s.
    lines = [".options klu",
             f"vsupply vdd 0 {vdd}",
             f"vfast fast_src 0 {vdd}",
             "rfast fast_src tail_fast 1k",
             f"vbl bl_src 0 {vdd}"]
    for index in range(count):
        lines += [f"vsplit{index} bl_src blb_src{index} dc 0",
                  f"rbl{index} bl_src bl{index} 2k",
                  f"rblb{index} blb_src{index} blb{index} 2k",
                  f"xcol{index} " + " ".join(["0"] * 32) + f" vdd 0 0 tail_fast 0 out{index} bl{index} blb{index} "
                  "vdd 0 sram_column",
                  f"xloadp{index} out_n{index} out{index} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                  "ad=0.244 as=0.244 pd=2.26 ps=2.26",
                  f"xloadn{index} out_n{index} out{index} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                  "ad=0.122 as=0.122 pd=1.42 ps=1.42"]
    amplifiers = range(count)
    saves = [f"out{index}" for index in amplifiers] + [f"bl{index}" for index in amplifiers] + \
        [f"blb{index}" for index in amplifiers]
    lines += [".control", f"save {' '.join(saves)}"]

    # Every vector that the loop carries is made before the first analysis,
    # in the constant plot, since a vector made after one is lost at the next.
    lines += [f"let low{index} = {-limit:g}" for index in amplifiers]
    lines += [f"let high{index} = {limit:g}" for index in amplifiers]
    lines += [f"let middle{index} = 0" for index in amplifiers]
    lines += [f"let above{index} = 0" for index in amplifiers]
    lines.append("let step = 0")

    # Check that each output crosses inside the range
    for side, split in (("below", -limit), ("above", limit)):
        lines += [f"alter vsplit{index} dc = {split:g}" for index in amplifiers]
        lines.append("op")
        lines += [f"let {side}{index}_v = v(out{index})" for index in amplifiers]
        lines += [f"print {side}{index}_v" for index in amplifiers]

    # Bisect every split at once
    lines.append(f"while step < {BISECTIONS}")
    for index in amplifiers:
        lines += [f"  let middle{index} = (low{index} + high{index})/2",
                  f"  alter vsplit{index} dc = $&middle{index}"]
    lines.append("  op")
    for index in amplifiers:
        lines += [f"  let above{index} = v(out{index}) gt {half:g}",
                  f"  let high{index} = above{index}*middle{index} + (1 - above{index})*high{index}",
                  f"  let low{index} = above{index}*low{index} + (1 - above{index})*middle{index}"]
    lines += ["  let step = step + 1", "end"]
    lines += [f"let offset{index}_mv = 1000*(v(bl{index}) - v(blb{index}))" for index in amplifiers]
    lines += [f"print offset{index}_mv" for index in amplifiers]
    lines.append(".endc")
    text = run_deck("offsets", "\n".join(lines), folder, header, netlist)
    names = [f"{side}{index}_v" for side in ("below", "above") for index in amplifiers]
    names += [f"offset{index}_mv" for index in amplifiers]
    return offsets_from_bisection(printed_figures(text, names), vdd, count, limit)


def offsets_from_bisection(figures, vdd, count, limit):
    """Each amplifier's bisected offset in volts, after checking that its output crosses inside the range.

    figures holds below{k}_v and above{k}_v, output k at splits of -limit and
    +limit, and offset{k}_mv, the split where the bisection ended.
    """
    missing = [name for index in range(count) for name in (f"below{index}_v", f"above{index}_v", f"offset{index}_mv")
               if name not in figures]
    if missing:
        raise BenchError(f"the offset run gave no {', '.join(missing)}")
    offsets = []
    for index in range(count):
        below, above = figures[f"below{index}_v"], figures[f"above{index}_v"]
        if not below < vdd / 2 < above:
            raise BenchError(f"amplifier {index} does not cross half supply between splits of "
                             f"{-limit * 1e3:g} and {limit * 1e3:g} mV (output {below:.3f} V and {above:.3f} V)")
        offset = figures[f"offset{index}_mv"] * 1e-3
        if not -limit < offset < limit:
            raise BenchError(f"amplifier {index}'s bisection ended at {offset * 1e3:.3f} mV, "
                             f"outside the {limit * 1e3:g} mV range")
        offsets.append(offset)
    return offsets


def read_sequence(modes, codes, both_values):
    """Reads in column 31 in each mode.

    With both values, as in the stage decks, each read follows a read of the
    other value: 0 from row 31 after 1 from row 30, then 1 from row 30 again.
    Otherwise one read of 0 from row 31 right after a write of 1s to row 30,
    the read whose bitlines start from a write. A mode change follows two
    deselected cycles, one in each mode. Writes and deselected cycles take
    the fast mode's cycle in either mode, as in sram_bench's read_sequence,
    since the mode pin steers only a read's tail. With both values the later
    modes read the words that the first one wrote.
    """
    sequence, marks = sram_bench.Sequence(), {}
    for number, mode in enumerate(modes):
        timing, level, code = (FAST if mode == "fast" else LOW_POWER), MODES[mode], codes[mode]
        if number:
            previous = modes[number - 1]
            sequence.idle(FAST, MODES[previous], codes[previous])
        sequence.idle(FAST, level, code)
        if not number or not both_values:
            sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW, data=0, mode=level, trim=code)
            sequence.add(FAST, cs=1, we=1, address=CRITICAL_ROW - 1, data=0xFFFFFFFF, mode=level, trim=code)
        if both_values:
            sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW - 1, mode=level, trim=code)
        sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW, mode=level, trim=code)
        marks[(mode, 0)] = len(sequence.cycles) - 1
        if both_values:
            sequence.add(timing, cs=1, we=0, address=CRITICAL_ROW - 1, mode=level, trim=code)
            marks[(mode, 1)] = len(sequence.cycles) - 1
    return sequence, marks


def read_stop(sequence, marks, split_only):
    """End of the read's simulation: the split curve's end after the fast read of 0, or the last timed read's clock fall.

    An access time is read at the clock's fall, so a timed read runs just past it.
    """
    rises, _ = sequence.starts()
    if split_only:
        return rises[marks[("fast", 0)]] + SPLIT_WINDOW + 0.5e-9
    last = max(marks.values())
    return rises[last] + sequence.cycles[last]["high"] + 0.5e-9


def read_events(table, vdd, sequence, marks, with_access, curve=None, capacitance=None):
    """Wordline arrival, tail enable and split at the tail of each marked read, and its access time if asked.

    A split of the wrong sign comes out negative. A sample takes no access
    time, so a read that goes wrong there still gives its split.
    """
    rises, _ = sequence.starts()
    time = table["time"]
    events = {}
    for (mode, value), cycle in marks.items():
        start = rises[cycle] - 1e-9
        row = sequence.cycles[cycle]["address"]
        clock = sram_bench.first_crossing(table, "clk", vdd / 2, True, start)
        # A split-only run may stop before the clock falls
        falls = [t for t in waveform.crossings(time, table["clk"], vdd / 2, False) if t > clock]
        clock_fall = falls[0] if falls else time[-1]
        # A wordline too weak to reach half supply before the read's cut has no arrival
        risen = [t for t in waveform.crossings(time, table[f"xmac.wl{row}"], vdd / 2, True) if start < t < clock_fall]
        wordline = risen[0] if risen else None
        tail = sram_bench.first_crossing(table, sram_bench.TAILS[mode], vdd / 2, True, start)
        split = (waveform.value_at(time, table[f"xmac.blb{CRITICAL_BIT}"], tail)
                 - waveform.value_at(time, table[f"xmac.bl{CRITICAL_BIT}"], tail))
        if value == 1:
            split = -split
        events[(mode, value)] = {"wordline": None if wordline is None else wordline - clock,
                                 "tail": tail - clock, "split": split}
        if curve is not None:
            _, model = model_split_along(table, row, clock, tail, curve, capacitance)
            events[(mode, value)]["model_split"] = float(model[-1])
        if with_access:
            events[(mode, value)]["access"] = waveform.access_time(time, table["clk"], table[f"dout{CRITICAL_BIT}"],
                                                                   vdd, start, value)
    return events


def model_split_along(table, row, start, stop, curve, capacitance, end_point=True):
    """The model's split along a row's simulated wordline from start to stop, as (indices, splits).

    indices are the table's points inside the window; with end_point the
    split also gets a last value at stop itself, interpolated on the wordline.
    """
    time, wordline = table["time"], table[f"xmac.wl{row}"]
    window = [index for index, when in enumerate(time) if start <= when <= stop]
    times = [time[index] for index in window]
    levels = [wordline[index] for index in window]
    if end_point:
        times.append(stop)
        levels.append(waveform.value_at(time, wordline, stop))
    return window, sram_model.bitline_split(times, levels, *curve, capacitance)


def write_split_curve(path, table, sequence, cycle, curve, capacitance, vdd):
    """The fast read of 0: bitline split of the column and of the model, 3 ns from the clock edge."""
    rises, _ = sequence.starts()
    clock = sram_bench.first_crossing(table, "clk", vdd / 2, True, rises[cycle] - 1e-9)
    time = table["time"]
    window, model = model_split_along(table, CRITICAL_ROW, clock, clock + SPLIT_WINDOW, curve, capacitance,
                                      end_point=False)
    rows = ["time_ns,wordline_v,column_mv,model_mv"]
    for index, split in zip(window, model):
        column = table[f"xmac.blb{CRITICAL_BIT}"][index] - table[f"xmac.bl{CRITICAL_BIT}"][index]
        rows.append(f"{(time[index] - clock) * 1e9:.4f},{table[f'xmac.wl{CRITICAL_ROW}'][index]:.4f},"
                    f"{column * 1e3:.3f},{split * 1e3:.3f}")
    path.write_text("\n".join(rows) + "\n")


def stage_delays(mode, code, folder, header, netlist, vdd):
    """Delays of the read path's timing stages in one mode, from the blocks without the array.

    The clock, at the mode's period and high phase, starts the delay line at
    the mode's trim code. Its dse drives the sense enable, whose tails reach
    32 amplifiers, and the 32 drawn columns' wiring on each tail and output,
    on held bitlines that swap their data at every clock fall,
    and whose dlat opens the output latches through the control's gate and
    driver: one whole data bit, its dout into a kit inverter, and the
    latch-enable gate of each of the other 31. The worse of
    the second and third cycles, reads of 0 and of 1 after a read of the
    other value, is taken.
    """
    timing = FAST if mode == "fast" else LOW_POWER
    period, high = timing["period"] * 1e9, timing["high"] * 1e9
    edge = sram_bench.EDGE * 1e9
    clock = ["0 0"]
    for cycle in range(3):
        rise = 1 + cycle * period
        clock += [f"{rise - edge / 2:g}n 0", f"{rise + edge / 2:g}n {vdd}",
                  f"{rise + high - edge / 2:g}n {vdd}", f"{rise + high + edge / 2:g}n 0"]
    data = [f"0 {vdd}"]
    for cycle in range(2):
        fall = 1 + cycle * period + high
        level = vdd if cycle % 2 == 0 else 0
        data += [f"{fall:g}n {level}", f"{fall + edge:g}n {vdd - level}"]
    fast_level = vdd if mode == "fast" else 0
    try:
        wiring = column_wiring.read_table()["cap"]
    except column_wiring.WiringError as error:
        raise BenchError(f"the column's wiring table: {error}") from error
    lines = [f"vsupply vdd 0 {vdd}",
             f"vclock clock_src 0 pwl({' '.join(clock)})",
             "xclock clock_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
             f"xdelay clk {'vdd' if code >> 1 & 1 else '0'} {'vdd' if code & 1 else '0'} d0 dse vdd 0 delay_line",
             f"vfast fast_src 0 {fast_level}",
             f"vlp lp_src 0 {vdd - fast_level}",
             "xfast fast_src 0 0 vdd vdd fast_en sky130_fd_sc_hd__buf_2",
             "xlp lp_src 0 0 vdd vdd lp_en sky130_fd_sc_hd__buf_2",
             "xsense dse fast_en lp_en tail_fast tail_lp dlat cut_n vdd 0 sense_enable",
             "ccut cut_n 0 30f",
             "xopen dlat vdd clk 0 0 vdd vdd latch_open sky130_fd_sc_hd__and3_1",
             "xdrive latch_open 0 0 vdd vdd latch_en sky130_fd_sc_hd__buf_8",
             f"vreset rst_n 0 {vdd}",
             "* bitline data, 1 in the first and third cycles and 0 in the second, 150 mV split",
             f"vdata data 0 pwl({' '.join(data)})",
             "bhigh high 0 v=v(vdd)-0.15*(1-v(data)/v(vdd))",
             "blow low 0 v=v(vdd)-0.15*v(data)/v(vdd)"]
    for index in range(32):
        lines += [f"rbl{index} high bl{index} 2k", f"cbl{index} bl{index} 0 40f",
                  f"rblb{index} low blb{index} 2k", f"cblb{index} blb{index} 0 40f",
                  f"xamp{index} bl{index} blb{index} tail_fast tail_lp sa_out{index} vdd 0 sense_amp",
                  f"cwout{index} sa_out{index} 0 {wiring['out']:.3f}f"]

    # Put the 32 drawn columns' wiring on the tails, as the macro netlists do
    lines += [f"cwtail_fast tail_fast 0 {32 * wiring['tail_fast']:.2f}f",
              f"cwtail_lp tail_lp 0 {32 * wiring['tail_lp']:.2f}f"]

    # Data bit 0 whole, and latch_en's gate in each of the other 31
    lines += ["xbit0 0 rst_n 0 latch_en 0 sa_out0 din_q0 dout0 vdd 0 sram_data_bit",
              "xload0 dout0 0 0 vdd vdd dout_load0 sky130_fd_sc_hd__inv_1"]
    lines += [f"xgate{index} latch_en rst_n 0 0 vdd vdd gate_out{index} sky130_fd_sc_hd__nand2b_1"
              for index in range(1, 32)]
    lines += [f".options method={sram_bench.METHOD} chgtol={sram_bench.CHGTOL:g}",
              ".control", f"tran 5p {1 + 2 * period + high + 0.5:g}n 0 {sram_bench.MAX_STEP * 1e12:g}p"]
    half = vdd / 2
    for cycle, edge_of_dout in ((2, "fall"), (3, "rise")):
        for name, start, stop in (("dse", "clk", "dse"), ("dlat", "dse", "dlat"), ("open", "dlat", "latch_en")):
            lines.append(f"meas tran {name}{cycle} trig v({start}) val={half} rise={cycle} "
                         f"targ v({stop}) val={half} rise={cycle}")
        lines.append(f"meas tran dout{cycle} trig v(latch_en) val={half} rise={cycle} "
                     f"targ v(dout0) val={half} {edge_of_dout}=LAST")
    for name in ("dse", "dlat", "open", "dout"):
        lines += [f"let {name}_ns = max({name}2, {name}3)*1e9", f"print {name}_ns"]
    lines.append(".endc")
    text = run_deck(f"stages_{mode}", "\n".join(lines), folder, header, netlist)
    figures = printed_figures(text, ["dse_ns", "dlat_ns", "open_ns", "dout_ns"])
    return {"clock to sense enable": figures["dse_ns"] * 1e-9, "sense enable to dlat": figures["dlat_ns"] * 1e-9,
            "dlat to latch enable": figures["open_ns"] * 1e-9, "latch enable to dout": figures["dout_ns"] * 1e-9}


def model_access(mode, stages):
    """The model's access time for one mode, the sum of its stages."""
    for name, delay in stages.items():
        log(f"{mode} stage {name}: {delay * 1e9:.4f} ns")
    return sram_model.access_time(stages)


def main(argv):
    if len(argv) > 2 or len(argv) == 2 and argv[1] != "split":
        sys.exit("usage: model_bench.py [split]")
    split_only = len(argv) == 2
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.exit(f"model_bench: {name} is not set; run this through signoff")
    folder, header, netlist, vdd = ngspice_batch.bench_environment()
    folder = Path(folder)
    process = os.environ["SIGNOFF_PROCESS"]
    try:
        sample = mismatch_sample(header)
        codes = {mode: sram_bench.trim_code(mode, process) for mode in MODES}
        log(f"{'mismatch sample' if sample else 'plain models'} at {process}, {vdd} V, codes {codes}")

        # Bitline and cells
        capacitance = bitline_capacitance(folder, header, netlist, vdd)
        currents, (levels, swept) = cell_currents(folder, header, netlist, vdd, CELLS)
        current_mean, current_sigma = sram_model.normal_spread(currents, "cell current")
        curve = (levels, [current_mean * value / swept[-1] for value in swept])
        print(f"bitline_ff = {capacitance * 1e15:.3f}")
        print(f"cell_current_ua = {current_mean * 1e6:.3f}")
        print(f"cell_current_sigma_ua = {current_sigma * 1e6:.4f}")

        # Reads on the critical column
        # The split alone needs only the fast read that follows a write.
        one_read = sample or split_only
        modes = ["fast"] if one_read else ["fast", "low_power"]
        sequence, marks = read_sequence(modes, codes, both_values=not one_read)
        saves = ["clk", f"dout{CRITICAL_BIT}", f"xmac.bl{CRITICAL_BIT}", f"xmac.blb{CRITICAL_BIT}",
                 f"xmac.wl{CRITICAL_ROW}", f"xmac.wl{CRITICAL_ROW - 1}", "xmac.tail_fast", "xmac.tail_lp"]
        stop = read_stop(sequence, marks, one_read)
        table, _, spent = sram_bench.simulate(sequence, None, saves, "model_read", stop=stop)
        events = read_events(table, vdd, sequence, marks, not one_read, curve, capacitance)
        log(f"read took {spent:.0f} s of CPU")

        # Split at the tail, model against the column
        fast = [event for (mode, _), event in events.items() if mode == "fast"]
        split = min(event["model_split"] for event in fast)
        if all(event["wordline"] is not None for event in fast):
            print(f"wordline_to_tail_ns = {min(event['tail'] - event['wordline'] for event in fast) * 1e9:.4f}")
        else:
            # The split below is still the model's along the wordline as simulated
            log(f"wordline {CRITICAL_ROW} stays below half supply through a timed fast read's high phase, "
                "so no wordline_to_tail_ns is given")
        print(f"split_model_mv = {split * 1e3:.2f}")
        print(f"split_column_mv = {min(event['split'] for event in fast) * 1e3:.2f}")
        write_split_curve(folder / "split_curve.csv", table, sequence, marks[("fast", 0)], curve, capacitance, vdd)
        if split_only:
            return

        if sample:
            offsets = amplifier_offsets(folder, header, netlist, vdd, AMPLIFIERS)
            offset_mean, offset_sigma = sram_model.normal_spread(offsets, "offset")
            spread = sram_model.split_sigma(split, current_mean, current_sigma)
            probability = sram_model.failure_probability(split, spread, offset_mean, offset_sigma)
            print(f"offset_mean_mv = {offset_mean * 1e3:.3f}")
            print(f"offset_sigma_mv = {offset_sigma * 1e3:.3f}")
            print(f"split_sigma_mv = {spread * 1e3:.3f}")
            print(f"fail_probability = {probability:.4g}")
            return

        # Access time, model from the block runs against the column
        log("plain models carry no mismatch, so this run gives no failure probability")
        errors = {}
        for mode in modes:
            simulated = max(event["access"] for (name, _), event in events.items() if name == mode)
            model = model_access(mode, stage_delays(mode, codes[mode], folder, header, netlist, vdd))
            errors[mode] = sram_model.access_error_pct(model, simulated)
            key = "fast" if mode == "fast" else "lp"
            print(f"access_model_{key}_ns = {model * 1e9:.4f}")
            print(f"access_column_{key}_ns = {simulated * 1e9:.4f}")
            print(f"access_error_{key}_pct = {errors[mode]:.3f}")
        mode, worst = sram_model.worse_error(errors)
        log(f"worse agreement in {mode} mode")
        print(f"access_error_pct = {worst:.3f}")
    except (BenchError, waveform.WaveformError, sram_model.ModelError) as error:
        sys.exit(f"model_bench: {error}")


if __name__ == "__main__":
    main(sys.argv)
