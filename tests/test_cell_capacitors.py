# Plain capacitors in the cells
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
WIRE = re.compile(r"\bwir(e|es|ing)\b", re.IGNORECASE)


class CellError(Exception):
    pass


def capacitors(text):
    """Each plain capacitor as (name, line, wire), where wire says whether its
    name, its own comment or the comment heading its group of devices calls it
    wiring. A group is the run of device lines below a comment, up to a blank
    line."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped[0].lower() != "c":
            continue
        body, _, own_comment = stripped.partition("$")
        fields = body.split()
        if len(fields) < 4:
            raise CellError(f"line {number + 1}: capacitor without two nodes and a value: {stripped}")

        # find the comment above the group
        above = number - 1
        while above >= 0 and lines[above].strip() and not lines[above].lstrip().startswith("*"):
            above -= 1
        heading = []
        while above >= 0 and lines[above].lstrip().startswith("*"):
            heading.append(lines[above])
            above -= 1

        described = [own_comment] + heading
        wire = "wire" in fields[0].lower() or any(WIRE.search(comment) for comment in described)
        found.append((fields[0], number + 1, wire))
    return found


def test_known_capacitors_in_a_case():
    print("case: three wire estimates (by name, by own comment, by group heading) and three plain capacitors, one of them below a blank line that ends a wire group")
    found = capacitors((CASES / "cell_capacitors.spice").read_text())
    print(found)
    assert [name for name, _, wire in found if wire] == ["cbuswire", "cstrap", "cnear"]
    assert [(name, line) for name, line, wire in found if not wire] == [("Cdelay", 14), ("cafter", 23), ("cloose", 24)]


def test_garbled_capacitor_fails():
    with pytest.raises(CellError, match="line 3"):
        capacitors("* delay\n.subckt a b vss\nc1 b\n.ends\n")


def test_every_cell_capacitor_is_a_wire_estimate():
    cells = sorted((ROOT / "cells").glob("*.spice"))
    assert cells, "no cells found"
    count = 0
    plain = []
    for cell in cells:
        for name, line, wire in capacitors(cell.read_text()):
            count += 1
            if not wire:
                plain.append(f"{cell.relative_to(ROOT)}:{line} {name}")
    print(f"{count} capacitors in {len(cells)} cells, {len(plain)} not described as wiring")
    assert count, "no capacitor found in cells/, so the scan read nothing"
    assert not plain, "plain capacitors that are no wire estimate: " + ", ".join(plain)
