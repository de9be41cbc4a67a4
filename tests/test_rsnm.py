# Read static noise margin
import os
import stat
from pathlib import Path

import pytest

import rsnm

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.8


def lobes_mv(name):
    sweep, q, qb = rsnm.parse_butterfly(str(CASES / f"rsnm_{name}.dat"), VDD)
    side_q1, side_q0 = rsnm.lobes(sweep, q, qb)
    print(f"{name}: q1 lobe {side_q1 * 1e3:.3f} mV, q0 lobe {side_q0 * 1e3:.3f} mV")
    return side_q1 * 1e3, side_q0 * 1e3


def test_symmetric_cell():
    # Both inverters hold vdd up to 0.6 V and fall linearly to 0 at 1.2 V, so each square has a 0.6 V side
    side_q1, side_q0 = lobes_mv("symmetric")
    assert side_q1 == pytest.approx(600, abs=0.5)
    assert side_q0 == pytest.approx(600, abs=0.5)


def test_unequal_lobes():
    # The q inverter trips between 0.58 and 0.62 V and the qb inverter between 0.88 and 0.92 V.
    # Each square touches one steep edge, giving 26.98/46 V for q=1 and 40.78/46 V for q=0.
    side_q1, side_q0 = lobes_mv("skew")
    assert side_q1 == pytest.approx(1e3 * 26.98 / 46, abs=0.5)
    assert side_q0 == pytest.approx(1e3 * 40.78 / 46, abs=0.5)
    sweep, q, qb = rsnm.parse_butterfly(str(CASES / "rsnm_skew.dat"), VDD)
    assert rsnm.margin(sweep, q, qb) * 1e3 == pytest.approx(side_q1)


def test_unequal_lobes_mirrored():
    side_q1, side_q0 = lobes_mv("skew_mirror")
    assert side_q1 == pytest.approx(1e3 * 40.78 / 46, abs=0.5)
    assert side_q0 == pytest.approx(1e3 * 26.98 / 46, abs=0.5)
    sweep, q, qb = rsnm.parse_butterfly(str(CASES / "rsnm_skew_mirror.dat"), VDD)
    assert rsnm.margin(sweep, q, qb) * 1e3 == pytest.approx(side_q0)


def test_cell_that_flips_on_read():
    # The read lifts q to 0.6 V, above the qb inverter's 0.3 V trip point, so the q=0 lobe is gone
    side_q1, side_q0 = lobes_mv("one_lobe")
    assert side_q1 > 500
    assert side_q0 <= 0
    sweep, q, qb = rsnm.parse_butterfly(str(CASES / "rsnm_one_lobe.dat"), VDD)
    assert rsnm.margin(sweep, q, qb) <= 0


@pytest.mark.parametrize("name", ["empty", "no_header", "garbled", "truncated", "short_sweep", "missing"])
def test_bad_simulator_output(name):
    print(f"parsing rsnm_{name}.dat")
    with pytest.raises(rsnm.ButterflyError):
        rsnm.parse_butterfly(str(CASES / f"rsnm_{name}.dat"), VDD)


def test_broken_loop_keeps_every_device():
    ports, body = rsnm.read_subckt((ROOT / "cells" / "sram_cell.spice").read_text(), "sram_cell")
    assert ports == ["wl", "bl", "blb", "vdd", "vss"]
    text = rsnm.break_loop(ports, body)
    devices = [line.split() for line in text.splitlines() if line[0].lower() in "xm"]
    print(f"open cell holds {len(devices)} devices")
    assert len(devices) == len(body) == 6
    assert len({device[0] for device in devices}) == 6
    gates = [device[2] for device in devices]
    assert "q" not in gates and "qb" not in gates
    assert gates.count("in_q") == 2 and gates.count("in_qb") == 2
    assert text.splitlines()[0].split()[-4:] == ["in_q", "in_qb", "q", "qb"]


def test_missing_subcircuit():
    with pytest.raises(rsnm.ButterflyError):
        rsnm.read_subckt(".subckt other a b\nr1 a b 1k\n.ends\n", "sram_cell")


def fake_ngspice(directory, script):
    path = directory / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", [
    "echo 'Error: unknown model'\nexit 1\n",
    "echo 'Error: no such vector v(q)'\nexit 0\n",
    "exit 0\n",
])
def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "sram_cell.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rsnm.main() != 0
