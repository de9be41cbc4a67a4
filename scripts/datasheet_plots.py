#!/usr/bin/env python3
# Datasheet curves
"""Draw the datasheet's curves from finished sign-off runs.

    datasheet_plots.py SPEC_DIR SWEEP_DIR OUT_DIR

SPEC_DIR is the spec folder of a whole `signoff run signoff/sram.toml`
(build/signoff/sram/spec), SWEEP_DIR the output folder of `make trim-sweep`
(build/trim_sweep). Every curve fails loudly when its run is missing.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
LABELS = {"tt": "tt 1.8 V 27 C", "ss": "ss 1.62 V -40 C", "ff": "ff 1.98 V 85 C",
          "sf": "sf (fast n, slow p) 1.62 V 85 C", "fs": "fs (slow n, fast p) 1.62 V 85 C"}
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


class PlotError(RuntimeError):
    """A run that can't give its curve."""


def log(message):
    print(f"datasheet_plots: {message}", file=sys.stderr, flush=True)


def figures(path):
    """name = number lines of a bench's log."""
    if not path.exists():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise PlotError(f"{path} prints no figures")
    return found


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


EXTREMES = [(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)]


def sweep_curves(sweep_dir, out):
    """Lesser split at the tail against trim code at the four extremes of every process, fast mode."""
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 2.8), sharey=True)
    for axis, process in zip(axes, CORNERS):
        for supply, temperature in EXTREMES:
            logs = sorted((sweep_dir / f"{process}_{supply}_{temperature}").glob("spec/trim_sweep/*/command.log"))
            if len(logs) != 1:
                raise PlotError(f"the trim sweep at {process}, {supply} V, {temperature} C has {len(logs)} logs, not 1")
            values = figures(logs[0])
            codes = [code for code in range(4) if f"split_mv_{code}" in values]
            if len(codes) != 4:
                raise PlotError(f"the trim sweep at {process}, {supply} V, {temperature} C read {len(codes)} codes, not 4")
            axis.plot(codes, [values[f"split_mv_{code}"] for code in codes], marker="o",
                      label=f"{supply} V, {temperature} C")
        axis.axhspan(100, 250, color="green", alpha=0.08)
        axis.set_title(process, fontsize=9)
        axis.set_xlabel("trim code", fontsize=8)
        axis.set_xticks(range(4))
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("split at the tail (mV)", fontsize=8)
    axes[0].legend(fontsize=6)
    save(figure, out)


def butterfly(spec_dir, out):
    """Read butterfly of one cell at tt, from the rsnm bench's sweep of v(q) and v(qb)."""
    path = spec_dir / "rsnm" / "tt" / "butterfly.dat"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise PlotError(f"{path} is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise PlotError(f"{path} does not hold a sweep with q and qb")
    figure, axis = plt.subplots(figsize=(3.6, 3.6))
    # Each half-cell's output against the swept input, the second with its axes swapped
    axis.plot(data[:, 0], data[:, 2], label="qb half-cell")
    axis.plot(data[:, 1], data[:, 0], label="q half-cell")
    axis.set_xlabel("q (V)", fontsize=8)
    axis.set_ylabel("qb (V)", fontsize=8)
    axis.legend(fontsize=7)
    axis.set_title("read butterfly, tt, wordline and bitlines at vdd", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    save(figure, out)


def offset_histogram(spec_dir, out):
    """Input offset of the sa_offset samples at every corner."""
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        offsets = []
        for folder in sorted((spec_dir / "sa_offset").glob(f"{corner}_sample_*")):
            values = figures(folder / "run.log")
            if "offset_mv" not in values:
                raise PlotError(f"{folder} prints no offset_mv")
            offsets.append(values["offset_mv"])
        if len(offsets) < 10:
            raise PlotError(f"sa_offset has {len(offsets)} samples at {corner}")
        axis.hist(offsets, bins=np.arange(-30, 31, 2.5), histtype="step", label=f"{corner}, sigma "
                  f"{np.std(offsets, ddof=1):.1f} mV")
    axis.set_xlabel("input offset, fast tail (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    save(figure, out)


def split_curve(spec_dir, out):
    """Bitline split of the fast read of 0 at tt, the model against the extracted column."""
    path = spec_dir / "model" / "tt" / "split_curve.csv"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "time_ns,wordline_v,column_mv,model_mv":
        raise PlotError(f"{path} has no proper header")
    try:
        data = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path} is not numeric") from None
    # Show one nanosecond from just before the wordline's rise
    rising = np.nonzero(data[:, 1] > 0.1 * data[:, 1].max())[0]
    if not rising.size:
        raise PlotError(f"{path}: the wordline never rises")
    start = data[rising[0], 0] - 0.1
    inside = (data[:, 0] > start) & (data[:, 0] < start + 1.0)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(data[inside, 0], data[inside, 2], label="extracted column")
    axis.plot(data[inside, 0], data[inside, 3], "--", label="model")
    axis.set_xlabel("time after the clock edge (ns)", fontsize=8)
    axis.set_ylabel("blb - bl (mV)", fontsize=8)
    axis.set_title("bitline split, fast read of 0, tt", fontsize=8)
    axis.set_ylim(-20, 600)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    spec_dir, sweep_dir, out_dir = Path(argv[1]), Path(argv[2]), Path(argv[3])
    out_dir.mkdir(parents=True, exist_ok=True)
    plots = [(sweep_curves, sweep_dir, "trim_split.png"), (butterfly, spec_dir, "butterfly.png"),
             (offset_histogram, spec_dir, "offset_histogram.png"), (split_curve, spec_dir, "bitline_split.png")]
    try:
        for draw, source, name in plots:
            draw(source, out_dir / name)
            log(f"wrote {out_dir / name}")
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
