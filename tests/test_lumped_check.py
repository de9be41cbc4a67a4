# Lumped bitline load check
from pathlib import Path

import numpy as np
import pytest

import lumped_check

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.8


def traces(name):
    print(f"parsing lumped_{name}.dat")
    return lumped_check.parse_traces(str(CASES / f"lumped_{name}.dat"))


def test_known_step():
    # A 100 mV fall at 2 ns, with 40 fF and 50 fF taken as triangles of charge,
    # over leakage of 100 nA and 110 nA at 1.8 V and 90 nA and 95 nA at 1.7 V
    figures = lumped_check.measure(traces("good"))
    print({name: f"{value:.4e}" for name, value in figures.items()})
    assert figures["leak_lumped"] == pytest.approx(100e-9, rel=1e-3)
    assert figures["leak_cells"] == pytest.approx(110e-9, rel=1e-3)
    assert figures["cap_lumped"] == pytest.approx(40e-15, rel=5e-3)
    assert figures["cap_cells"] == pytest.approx(50e-15, rel=5e-3)
    assert lumped_check.percent_error(figures["cap_lumped"], figures["cap_cells"]) == pytest.approx(-20, abs=0.2)


def test_rising_step_gives_the_same_capacitance():
    # A 10 fF load stepped up 100 mV with no leakage
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.interp(time, [0, 2e-9, 2.1e-9, 10e-9], [1.7, 1.7, 1.8, 1.8])
    current = np.gradient(voltage, time) * 10e-15
    capacitance = lumped_check.step_capacitance(time, current, voltage, (1e-9, 2e-9), (8e-9, 10e-9))
    assert capacitance == pytest.approx(10e-15, rel=1e-3)


def test_leakage_is_not_counted_as_charge():
    # Only leakage that falls with the bitline, 1 uA over 6 ns would read as 60 fF if left in
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.interp(time, [0, 2e-9, 2.1e-9, 10e-9], [1.8, 1.8, 1.7, 1.7])
    current = 1e-6 * (voltage - 0.8)
    capacitance = lumped_check.step_capacitance(time, current, voltage, (1e-9, 2e-9), (8e-9, 10e-9))
    assert abs(capacitance) < 1e-18


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert lumped_check.window_mean(time, values, (0.0, 4.0)) == pytest.approx((0.1 * 1.0 + 2.9 * 2.0) / 4.0)


def test_percent_error_sign():
    assert lumped_check.percent_error(90.0, 100.0) == pytest.approx(-10.0)
    assert lumped_check.percent_error(-110.0, -100.0) == pytest.approx(-10.0)
    with pytest.raises(lumped_check.LumpedCheckError):
        lumped_check.percent_error(1.0, 0.0)


@pytest.mark.parametrize("name", ["empty", "no_header", "garbled", "truncated", "missing"])
def test_bad_simulator_output(name):
    with pytest.raises(lumped_check.LumpedCheckError):
        traces(name)


def test_trace_that_stops_early():
    with pytest.raises(lumped_check.LumpedCheckError, match="covers"):
        lumped_check.measure(traces("short"))


def test_cell_that_lost_its_data():
    lumped_check.check_storage(traces("good"), "q", VDD, VDD)
    with pytest.raises(lumped_check.LumpedCheckError, match="xcell17"):
        lumped_check.check_storage(traces("flipped"), "q", VDD, VDD)


def test_loads_match_the_generated_netlist():
    loads = lumped_check.lumped_loads((ROOT / "cells" / "sram_cell.spice").read_text())
    assert loads["bl"][0] == "vdd"
    assert loads["blb"][0] == "vss"
    committed = (ROOT / "netlists" / "sram_macro_critical.spice").read_text().splitlines()
    for bitline in ("bl", "blb"):
        line = loads[bitline][1]
        print(line)
        assert line in committed
        # 31 access devices of 0.42/0.60 with 0.122 um2 and 1.42 um junctions each
        assert "w=13.02" in line and "l=0.60" in line and "ad=3.782" in line and "pd=44.02" in line


@pytest.mark.parametrize("bitline,far,near,level", [("bl", "vdd", "q", VDD), ("blb", "vss", "qb", 0.0)])
def test_deck_stores_the_assumed_data(tmp_path, bitline, far, near, level):
    loads = lumped_check.lumped_loads((ROOT / "cells" / "sram_cell.spice").read_text())
    deck, data, node, expected = lumped_check.write_deck(str(tmp_path), "header.spice", "cells.spice",
                                                         bitline, far, loads[bitline][1], VDD)
    text = Path(deck).read_text()
    lines = text.splitlines()
    cells = [line for line in lines if line.endswith(" sram_cell")]
    assert len(cells) == lumped_check.COUNT
    assert all(line.split()[1] == "vss" for line in cells)
    assert all(line.split()[2 if bitline == "bl" else 3] == "bit_cells" for line in cells)
    assert (node, expected) == (near, level)
    assert f".ic v(xcell1.q)={VDD:g} v(xcell1.qb)=0" in text
    assert [line for line in lines if line.startswith("xlumped")][0].split()[1:5] == ["bit_lumped", "vss", far, "vss"]
