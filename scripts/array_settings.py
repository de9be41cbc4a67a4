#!/usr/bin/env python3
# Integration settings of the array bench
"""Run the start of the array bench's column deck at several integration settings.

    array_settings.py RUN_DIR [STOP_NS]

RUN_DIR is a folder in which the array bench ran (for example
build/signoff/sram.sim.array/spec/array/tt), holding array_column.sp. The
script copies that deck into build/array_settings/ once per setting, with its
.options line replaced and the transient stopped at STOP_NS (85 ns, the idle
cycle, the first write and the reads of rows 0 to 2), runs ngspice on four at
a time, and prints for each setting the simulator's iteration and time-point
counts, its analysis time and the largest shift of any half-supply crossing
of the control and data nodes against the first setting, the timing benches'
one. A setting whose crossings differ in number from the reference's is
reported as such, not as a shift.
"""
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram_bench  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/array_settings"
SIGNALS = ["dout31", "xmac.d0", "xmac.dse", "xmac.dlat", "xmac.pre_n", "xmac.tail_fast", "xmac.sa_out31",
           "xmac.latch_en", "xmac.wr_en", "xmac.row_en"]
# (name, options, maximum step or None for the deck's own): the first is the reference
SETTINGS = [
    ("timing", "reltol=1e-4", None),
    ("reltol 1e-3", "reltol=1e-3", None),
    ("reltol 1e-3, bypass", "reltol=1e-3 bypass=1", None),
    ("reltol 1e-3, trtol 15", "reltol=1e-3 trtol=15", None),
    ("reltol 1e-3, trtol 15, bypass (array)", "reltol=1e-3 trtol=15 bypass=1", None),
    ("the same at a 200 ps step", "reltol=1e-3 trtol=15 bypass=1", "200p"),
    ("the same at a 400 ps step", "reltol=1e-3 trtol=15 bypass=1", "400p"),
    ("the same at a 50 ps step", "reltol=1e-3 trtol=15 bypass=1", "50p"),
    ("the same with chgtol 1e-13", "reltol=1e-3 trtol=15 bypass=1 chgtol=1e-13", None),
    ("the same with reltol 2e-3", "reltol=2e-3 trtol=15 bypass=1", None),
    ("the same with trtol 30", "reltol=1e-3 trtol=30 bypass=1", None),
]
STATISTICS = {"iterations": "Transient iterations", "points": "Accepted timepoints",
              "seconds": "Transient analysis time"}


def deck_variant(text, options, step, stop_ns, waves):
    """The deck with its options, stop time, maximum step (unless None) and output file replaced."""
    # A setting that names its own chgtol keeps it; the others take the benches' default
    chgtol = "" if "chgtol=" in options else f" chgtol={sram_bench.CHGTOL:g}"
    line = f".options {options}{chgtol} klu method={sram_bench.METHOD}"
    text, count = re.subn(r"^\.options .*$", line, text, flags=re.M)
    if count != 1:
        raise SystemExit("array_settings: the deck has no single .options line")
    tail = step if step is not None else r"\2"
    text, count = re.subn(r"^tran (\S+) \S+ 0 (\S+)$", rf"tran \1 {stop_ns}n 0 {tail}", text, flags=re.M)
    if count != 1:
        raise SystemExit("array_settings: the deck has no single tran line")
    saves = " ".join(SIGNALS)
    text, count = re.subn(r"^wrdata .*$", f"wrdata {waves} {saves}\nrusage all", text, flags=re.M)
    if count != 1:
        raise SystemExit("array_settings: the deck has no single wrdata line")
    return re.sub(r"^save .*$", f"save {saves}", text, flags=re.M)


def run(index, options, step, deck_text, stop_ns):
    folder = OUTPUT / f"setting{index}"
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "waves.txt"
    deck = folder / "array_column.sp"
    deck.write_text(deck_variant(deck_text, options, step, stop_ns, waves))
    (folder / ".spiceinit").write_text(sram_bench.SPICEINIT)
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not waves.exists():
        raise SystemExit(f"array_settings: ngspice failed on setting {index}; see {log}")
    stats = {}
    for key, label in STATISTICS.items():
        found = re.search(rf"^{label}\s*=\s*(\S+)", log.read_text(), re.M)
        if not found:
            raise SystemExit(f"array_settings: {label} is missing from {log}")
        stats[key] = float(found.group(1))
    return stats, waves


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    deck = Path(argv[1]) / "array_column.sp"
    if not deck.exists():
        sys.exit(f"array_settings: {deck} is missing; run the array bench with --out first")
    stop_ns = float(argv[2]) if len(argv) == 3 else 85.0
    text = deck.read_text()
    supply = re.search(r"^vmacro vdd 0 (\S+)$", text, re.M)
    if not supply:
        sys.exit(f"array_settings: {deck} has no vmacro supply line")
    level = float(supply.group(1)) / 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda item: run(item[0], item[1][1], item[1][2], text, stop_ns), enumerate(SETTINGS)))
    reference = waveform.read_table(results[0][1])
    print(f"{'setting':40s} {'iterations':>10s} {'points':>7s} {'seconds':>8s} {'largest shift (ps)':>19s}")
    for (name, _, _), (stats, waves) in zip(SETTINGS, results):
        table = waveform.read_table(waves)
        shifts, note = [], ""
        for signal in SIGNALS:
            ours = waveform.crossings(table["time"], table[signal], level)
            theirs = waveform.crossings(reference["time"], reference[signal], level)
            if len(ours) != len(theirs):
                note = f" ({signal}: {len(ours)} crossings against {len(theirs)})"
                continue
            shifts += [abs(a - b) for a, b in zip(ours, theirs)]
        shift = f"{max(shifts) * 1e12:.1f}" if shifts else "none"
        print(f"{name:40s} {stats['iterations']:10.0f} {stats['points']:7.0f} {stats['seconds']:8.1f} "
              f"{shift:>19s}{note}")


if __name__ == "__main__":
    main(sys.argv)
