# Edge-by-edge comparison of two array runs
import pytest

import array_compare

DECK = """* macro bench
vmacro vdd 0 1.8
vsrc_clk src_clk 0 pwl(0.0000n 0 4.9500n 0 5.0500n 1.8 10.9500n 1.8 11.0500n 0 14.9500n 0 15.0500n 1.8 20.9500n 1.8 21.0500n 0 24.9500n 0 25.0500n 1.8 30.9500n 1.8 31.0500n 0)
vsrc_cs src_cs 0 pwl(0.0000n 0 11.0000n 0 11.1000n 1.8)
vsrc_we src_we 0 pwl(0.0000n 0 11.0000n 0 11.1000n 1.8 21.0000n 1.8 21.1000n 0)
vsrc_addr0 src_addr0 0 pwl(0.0000n 0 21.0000n 0 21.1000n 1.8)
vsrc_mode src_mode 0 pwl(0.0000n 1.8)
vtrim1 trim1 0 1.8
vtrim0 trim0 0 0
"""


def test_cycles_read_each_rising_edge_and_the_pins_there():
    print("array_compare: three rising edges at 5, 15 and 25 ns; idle, write of row 0, read of row 1")
    found = array_compare.cycles(DECK)
    assert [rise for rise, _ in found] == pytest.approx([5e-9, 15e-9, 25e-9])
    pins = [dict(zip(array_compare.PINS, levels)) for _, levels in found]
    assert [(p["cs"], p["we"], p["addr0"]) for p in pins] == [(0, 0, 0), (1, 1, 0), (1, 0, 1)]
    assert all(p["mode"] == 1 and p["trim1"] == 1 and p["trim0"] == 0 for p in pins)
    assert pins[0]["din5"] is None


def test_a_garbled_pwl_stops():
    garbled = DECK.replace("21.1000n 1.8)\nvsrc_mode", "21.1000n)\nvsrc_mode")
    with pytest.raises(array_compare.CompareError):
        array_compare.cycles(garbled)


def test_a_deck_without_a_clock_stops():
    with pytest.raises(array_compare.CompareError, match="no clock"):
        array_compare.cycles("\n".join(line for line in DECK.splitlines() if "src_clk" not in line))


def test_pairs_skip_a_cycle_that_one_run_lacks():
    before = [(0, ("idle",)), (1, ("a",)), (2, ("b",)), (3, ("c",))]
    after = [(0, ("idle",)), (1, ("a",)), (2, ("c",)), (3, ("d",))]
    paired, left, right = array_compare.pairs(before, after)
    assert paired == [(0, 0), (1, 1), (3, 2)]
    assert left == [2] and right == [3]


def trace(edges, stop=40e-9):
    """A signal that rises at the first edge, falls at the next and so on, with 10 ps ramps."""
    time, values, level = [0.0], [0.0], 0.0
    for edge in edges:
        time += [edge - 5e-12, edge + 5e-12]
        values += [level, 1.8 - level]
        level = 1.8 - level
    return time + [stop], values + [level]


def tables(before_edges, after_edges, before_start=0.0, after_start=0.0):
    result = []
    for edges, start in ((before_edges, before_start), (after_edges, after_start)):
        time, values = trace([start + edge for edge in edges], start + 40e-9)
        result.append({"time": time, "xmac.d0": values})
    return result


def test_compare_times_each_edge_from_its_own_cycle():
    print("array_compare: the after run starts 10 ns later and its second d0 edge comes 7 ps later")
    before = [(5e-9, ("idle",)), (15e-9, ("w",)), (25e-9, ("r",))]
    after = [(15e-9, ("idle",)), (25e-9, ("w",)), (35e-9, ("r",))]
    table_before, table_after = tables([16e-9, 20e-9, 26e-9], [16e-9, 20.007e-9, 26e-9], 0.0, 10e-9)
    largest, unequal = array_compare.compare(before, after, table_before, table_after, 0.9, ["xmac.d0"])
    shift, a, b = largest["xmac.d0"]
    assert shift == pytest.approx(7e-12, abs=0.1e-12)
    assert (a, b) == (1, 1)
    assert not unequal


def test_compare_finds_the_larger_shift_either_way():
    before = [(5e-9, ("w",)), (15e-9, ("r",))]
    for first, second in ((3e-12, 40e-12), (40e-12, 3e-12)):
        table_before, table_after = tables([6e-9, 16e-9], [6e-9 + first, 16e-9 - second])
        largest, _ = array_compare.compare(before, before, table_before, table_after, 0.9, ["xmac.d0"])
        assert largest["xmac.d0"][0] == pytest.approx(40e-12, abs=0.1e-12)


def test_compare_reports_a_missing_edge_as_unequal_not_as_a_shift():
    before = [(5e-9, ("w",)), (15e-9, ("r",))]
    table_before, table_after = tables([6e-9, 8e-9, 16e-9], [16e-9, 18e-9])
    largest, unequal = array_compare.compare(before, before, table_before, table_after, 0.9, ["xmac.d0"])
    assert unequal == [("xmac.d0", 0, 0, (2, 0)), ("xmac.d0", 1, 1, (1, 2))]
    assert "xmac.d0" not in largest


def test_compare_stops_on_an_unsaved_signal():
    before = [(5e-9, ("w",))]
    table_before, table_after = tables([6e-9], [6e-9])
    with pytest.raises(array_compare.CompareError, match="saved no xmac.dse"):
        array_compare.compare(before, before, table_before, table_after, 0.9, ["xmac.dse"])


def test_same_history_keeps_pairs_whose_cycle_before_is_paired_too():
    paired = [(0, 0), (1, 1), (3, 2), (4, 3), (6, 5)]
    assert array_compare.same_history(paired) == [(1, 1), (4, 3)]
