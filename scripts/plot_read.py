#!/usr/bin/env python3
# Read waveform plot
"""Plot one read of the critical cell from a read bench's waveform table.

    plot_read.py WAVES.txt START_NS STOP_NS OUT.png TITLE
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import waveform  # noqa: E402

TRACES = [("clk", "clk"), ("xmac.wl31", "wl31"), ("xmac.bl31", "bl31"), ("xmac.blb31", "blb31"),
          ("xmac.dse", "dse"), ("xmac.dlat", "dlat"), ("xmac.sa_out31", "sa_out31"), ("dout31", "dout31")]


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__)
    table = waveform.read_table(argv[1])
    start, stop = float(argv[2]) * 1e-9, float(argv[3]) * 1e-9
    inside = [index for index, when in enumerate(table["time"]) if start <= when <= stop]
    if not inside:
        sys.exit(f"plot_read: no samples between {argv[2]} and {argv[3]} ns")

    # Draw each trace in its own strip
    figure, axes = plt.subplots(len(TRACES), 1, figsize=(6, 6), sharex=True)
    for axis, (name, label) in zip(axes, TRACES):
        if name not in table:
            sys.exit(f"plot_read: {argv[1]} has no trace {name}")
        axis.plot([table["time"][i] * 1e9 for i in inside], [table[name][i] for i in inside], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axis.set_ylim(-0.2, 2.0)
        axis.tick_params(labelsize=7)
    axes[0].set_title(argv[5], fontsize=9)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[4], dpi=80)
    print(f"plot_read: wrote {argv[4]}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
