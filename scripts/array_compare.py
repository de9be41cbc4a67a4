#!/usr/bin/env python3
# Array runs compared edge by edge
"""Compare the half-supply crossings of two runs of one array deck, cycle by cycle.

    array_compare.py BEFORE_DIR AFTER_DIR [column|row]

Each folder is one in which the array bench ran (for example
build/try/array_before_tt/spec/array/tt). The script reads each run's deck
(array_column.sp or array_row.sp) for the pins at every rising clock edge,
pairs the cycles of the two runs that do the same access in the same order,
and compares the crossings of the signals of scripts/array_settings.py in
each pair of cycles, timed from the cycle's own rising edge. It prints the
largest shift of each signal, the largest of all, the largest over the
cycles that both runs reach from the same access, and the cycles that one
run has and the other has not. A pair of cycles whose crossings differ in
number is reported as such, not as a shift.
"""
import difflib
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import array_settings  # noqa: E402
import waveform  # noqa: E402

PINS = ["cs", "we", "mode", "trim1", "trim0", *[f"addr{i}" for i in range(5)], *[f"din{i}" for i in range(32)]]
UNITS = {"": 1.0, "n": 1e-9, "p": 1e-12}


class CompareError(RuntimeError):
    """Two runs that can't be compared."""


def number(token):
    match = re.fullmatch(r"([-+0-9.eE]+)([np]?)", token)
    if not match:
        raise CompareError(f"can't read {token!r} as a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def sources(text):
    """Each pin's drive in a deck, as {pin: [(time, volts)]}; a static source is one point at 0."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^v(?:src_)?(\w+) (?:src_)?(\w+) 0 (.*)$", line)
        if not match or match.group(1) != match.group(2):
            continue
        value = match.group(3).strip()
        if value.startswith("pwl(") and value.endswith(")"):
            tokens = value[4:-1].split()
            if not tokens or len(tokens) % 2:
                raise CompareError(f"the pwl of {match.group(1)} has an odd number of values")
            found[match.group(1)] = [(number(tokens[i]), number(tokens[i + 1])) for i in range(0, len(tokens), 2)]
        else:
            found[match.group(1)] = [(0.0, number(value))]
    return found


def level_at(points, when):
    """Level of a piecewise-linear drive at a time, held after its last point."""
    level = points[0][1]
    for (start, first), (end, second) in zip(points, points[1:]):
        if when >= end:
            level = second
        elif when > start:
            return first + (second - first) * (when - start) / (end - start)
    return level


def cycles(text):
    """Rising clock edges of a deck and the pins at each, as [(rise, pins)].

    A pin reads 1 above half its highest level. The pins change at the falling
    edge before each access, so they are read at the rising edge.
    """
    drives = sources(text)
    if "clk" not in drives:
        raise CompareError("the deck has no clock source")
    clock = drives["clk"]
    high = max(level for _, level in clock)
    if high <= 0:
        raise CompareError("the clock never rises")
    rises = [start + (end - start) / 2 for (start, first), (end, second) in zip(clock, clock[1:])
             if first < high / 2 <= second]
    found = []
    for rise in rises:
        pins = tuple(int(level_at(drives[pin], rise) > high / 2) if pin in drives else None for pin in PINS)
        found.append((rise, pins))
    if not found:
        raise CompareError("the clock has no rising edge")
    return found


def pairs(before, after):
    """Indices of the cycles that both runs share, in order, as [(before, after)], and those left unpaired."""
    matcher = difflib.SequenceMatcher(None, [pins for _, pins in before], [pins for _, pins in after], autojunk=False)
    paired = [(block.a + k, block.b + k) for block in matcher.get_matching_blocks() for k in range(block.size)]
    left = sorted(set(range(len(before))) - {a for a, _ in paired})
    right = sorted(set(range(len(after))) - {b for _, b in paired})
    return paired, left, right


def same_history(paired):
    """The pairs whose cycle before is paired too, so that both runs reach them the same way."""
    kept = set(paired)
    return [(a, b) for a, b in paired if (a - 1, b - 1) in kept]


def window(table, signal, level, start, stop):
    return [when - start for when in waveform.crossings(table["time"], table[signal], level) if start <= when < stop]


def compare(before, after, table_before, table_after, level, signals=array_settings.SIGNALS, paired=None):
    """Largest crossing shift of each signal over the paired cycles, or over the given pairs.

    Returns ({signal: (shift, before_index, after_index)}, [(signal, before_index, after_index, counts)]),
    the second for paired cycles whose crossings differ in number. A cycle
    runs from its rising edge to the next, or to the end of the shorter trace.
    """
    if paired is None:
        paired, _, _ = pairs(before, after)
    largest, unequal = {}, []
    for signal in signals:
        for side, table in (("before", table_before), ("after", table_after)):
            if signal not in table:
                raise CompareError(f"the {side} run saved no {signal}")
        for a, b in paired:
            start_a, start_b = before[a][0], after[b][0]
            length = min(before[a + 1][0] - start_a if a + 1 < len(before) else float("inf"),
                         after[b + 1][0] - start_b if b + 1 < len(after) else float("inf"),
                         table_before["time"][-1] - start_a, table_after["time"][-1] - start_b)
            if length <= 0:
                continue
            ours = window(table_before, signal, level, start_a, start_a + length)
            theirs = window(table_after, signal, level, start_b, start_b + length)
            if len(ours) != len(theirs):
                unequal.append((signal, a, b, (len(ours), len(theirs))))
                continue
            for x, y in zip(ours, theirs):
                if abs(x - y) > largest.get(signal, (-1.0,))[0]:
                    largest[signal] = (abs(x - y), a, b)
    return largest, unequal


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    run = argv[3] if len(argv) == 4 else "column"
    if run not in ("column", "row"):
        sys.exit(__doc__)
    folders = [Path(argv[1]), Path(argv[2])]
    try:
        decks = [(folder / f"array_{run}.sp").read_text() for folder in folders]
    except OSError as error:
        sys.exit(f"array_compare: {error}")
    supply = re.search(r"^vmacro vdd 0 (\S+)$", decks[0], re.M)
    if not supply:
        sys.exit("array_compare: the before deck has no vmacro supply line")
    level = float(supply.group(1)) / 2
    try:
        before, after = cycles(decks[0]), cycles(decks[1])
        tables = [waveform.read_table(folder / f"array_{run}.waves.txt") for folder in folders]
        largest, unequal = compare(before, after, tables[0], tables[1], level)
    except (CompareError, waveform.WaveformError) as error:
        sys.exit(f"array_compare: {error}")
    paired, left, right = pairs(before, after)
    print(f"array_compare: {run} run, {len(paired)} cycles paired, {len(left)} only before, {len(right)} only after",
          file=sys.stderr)
    for name, indices in (("only_before", left), ("only_after", right)):
        print(f"{name} = {' '.join(str(index) for index in indices) or 'none'}")
    for signal in array_settings.SIGNALS:
        if signal in largest:
            shift, a, b = largest[signal]
            print(f"{signal}_shift_ps = {shift * 1e12:.1f} (cycle {a} before, {b} after)")
    for signal, a, b, counts in unequal:
        print(f"unequal_crossings = {signal} in cycle {a} before, {b} after: {counts[0]} against {counts[1]}")
    if not largest:
        sys.exit("array_compare: no crossing was compared")
    signal, (shift, a, b) = max(largest.items(), key=lambda item: item[1][0])
    print(f"largest_shift_ps = {shift * 1e12:.1f} ({signal}, cycle {a} before, {b} after)")

    # The same over the cycles that both runs reach from the same access
    steady, steady_unequal = compare(before, after, tables[0], tables[1], level, paired=same_history(paired))
    if steady:
        signal, (shift, a, b) = max(steady.items(), key=lambda item: item[1][0])
        print(f"same_history_shift_ps = {shift * 1e12:.1f} ({signal}, cycle {a} before, {b} after)")
    print(f"same_history_unequal = {len(steady_unequal)}")
    if unequal:
        sys.exit(f"array_compare: {len(unequal)} paired cycles differ in their number of crossings")

if __name__ == "__main__":
    main(sys.argv)
