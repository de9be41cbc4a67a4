# Kit cells of the routed clock tree in the macro benches' cell lists
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TREE = ROOT / "netlists/sram_clock_tree.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def tree_cells(text):
    """Kit cells that a clock tree netlist instantiates."""
    cells = set(KIT_CELL.findall(text))
    if not cells:
        raise ValueError("the clock tree names no kit cell")
    return cells


def benches_with_tree(config):
    """Benches whose decks include the routed clock tree, by name."""
    found = {}
    for bench in config["bench"]:
        command = bench.get("command", "")
        deck = bench.get("deck")
        uses_tree = "sram_bench.py" in command or "model_bench.py" in command
        if deck:
            uses_tree = uses_tree or "sram_clock_tree.spice" in (ROOT / deck).read_text()
        if uses_tree:
            found[bench["name"]] = set(bench.get("cell", []))
    return found


def test_every_tree_cell_is_listed():
    config = tomllib.loads((ROOT / "signoff/sram.toml").read_text())
    needed = tree_cells(TREE.read_text())
    benches = benches_with_tree(config)
    print(f"test_bench_cells: {len(benches)} benches include the tree, which uses {sorted(needed)}")
    assert "read_fast" in benches and "leakage" in benches
    missing = {name: sorted(needed - cells) for name, cells in benches.items() if needed - cells}
    assert not missing, f"benches lack the clock tree's kit cells: {missing}"


def test_tree_cells_known_answer():
    text = "xa clk vss vss vdd vdd y sky130_fd_sc_hd__clkbuf_16\nxb y vss vss vdd vdd z sky130_fd_sc_hd__inv_6\n"
    assert tree_cells(text) == {"sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_6"}


def test_tree_without_cells_fails():
    with pytest.raises(ValueError):
        tree_cells("r1 a b 10\nc1 a 0 1f\n")
