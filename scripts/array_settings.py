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

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/array_settings"
SIGNALS = ["dout31", "xmac.d0", "xmac.dse", "xmac.dlat", "xmac.pre_n", "xmac.tail_fast", "xmac.sa_out31",
           "xmac.latch_en", "xmac.wr_en", "xmac.row_en"]
# (name, options): the first is the reference
SETTINGS = [
    ("timing", "reltol=1e-4"),
    ("reltol 1e-3", "reltol=1e-3"),
    ("reltol 1e-3, bypass", "reltol=1e-3 bypass=1"),
    ("reltol 1e-3, trtol 15", "reltol=1e-3 trtol=15"),
    ("reltol 1e-3, trtol 15, bypass (array)", "reltol=1e-3 trtol=15 bypass=1"),
]
STATISTICS = {"iterations": "Transient iterations", "points": "Accepted timepoints",
              "seconds": "Transient analysis time"}


def deck_variant(text, options, stop_ns, waves):
    """The deck with its options, stop time and output file replaced."""
    text, count = re.subn(r"^\.options .*$", f".options {options} chgtol=1e-14 klu method=gear", text, flags=re.M)
    if count != 1:
        raise SystemExit("array_settings: the deck has no single .options line")
    text, count = re.subn(r"^tran (\S+) \S+ 0 (\S+)$", rf"tran \1 {stop_ns}n 0 \2", text, flags=re.M)
    if count != 1:
        raise SystemExit("array_settings: the deck has no single tran line")
    saves = " ".join(SIGNALS)
    text, count = re.subn(r"^wrdata .*$", f"wrdata {waves} {saves}\nrusage all", text, flags=re.M)
    if count != 1:
        raise SystemExit("array_settings: the deck has no single wrdata line")
    return re.sub(r"^save .*$", f"save {saves}", text, flags=re.M)


def run(index, options, deck_text, stop_ns):
    folder = OUTPUT / f"setting{index}"
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "waves.txt"
    deck = folder / "array_column.sp"
    deck.write_text(deck_variant(deck_text, options, stop_ns, waves))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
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


def crossings(time, values, level):
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    return [time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i]) for i in edges]


def read_waves(path):
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    return {name: table[:, index] for index, name in enumerate(names)}


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    deck = Path(argv[1]) / "array_column.sp"
    if not deck.exists():
        sys.exit(f"array_settings: {deck} is missing; run the array bench with --out first")
    stop_ns = float(argv[2]) if len(argv) == 3 else 85.0
    text = deck.read_text()
    level = float(re.search(r"^vmacro vdd 0 (\S+)$", text, re.M).group(1)) / 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda item: run(item[0], item[1][1], text, stop_ns), enumerate(SETTINGS)))
    reference = read_waves(results[0][1])
    print(f"{'setting':40s} {'iterations':>10s} {'points':>7s} {'seconds':>8s} {'largest shift (ps)':>19s}")
    for (name, _), (stats, waves) in zip(SETTINGS, results):
        table = read_waves(waves)
        shifts, note = [], ""
        for signal in SIGNALS:
            ours = crossings(table["time"], table[signal], level)
            theirs = crossings(reference["time"], reference[signal], level)
            if len(ours) != len(theirs):
                note = f" ({signal}: {len(ours)} crossings against {len(theirs)})"
                continue
            shifts += [abs(a - b) for a, b in zip(ours, theirs)]
        shift = f"{max(shifts) * 1e12:.1f}" if shifts else "none"
        print(f"{name:40s} {stats['iterations']:10.0f} {stats['points']:7.0f} {stats['seconds']:8.1f} "
              f"{shift:>19s}{note}")


if __name__ == "__main__":
    main(sys.argv)
