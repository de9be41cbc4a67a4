# Judging of the trim extremes runs
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTREMES = [(process, supply, temperature) for process in ("tt", "ss", "ff", "sf", "fs")
            for supply in ("1.62", "1.98") for temperature in ("-40", "85")]


def fill(output, changes=None, missing=()):
    """A log for every run from the good cases, with some figures changed or some runs left out."""
    changes = changes or {}
    for bench, case in (("read_fast", "trim_extremes_fast.log"), ("read_lp", "trim_extremes_lp.log")):
        for process, supply, temperature in EXTREMES:
            name = f"{bench}_{process}_{supply}_{temperature}"
            if name in missing:
                continue
            folder = output / name / "spec" / bench / "run"
            folder.mkdir(parents=True)
            text = (CASES / case).read_text()
            for old, new in changes.get(name, []):
                assert old in text
                text = text.replace(old, new)
            (folder / "command.log").write_text(text)


def judge(output):
    environment = dict(os.environ, TRIM_EXTREMES_OUT=str(output))
    result = subprocess.run(["bash", str(ROOT / "scripts/trim_extremes.sh"), "--summary"], env=environment,
                            capture_output=True, text=True, timeout=120)
    rows = {}
    for line in result.stdout.splitlines()[1:]:
        bench, process, supply, temperature, *_, holds = line.split()
        rows[f"{bench}_{process}_{supply}_{temperature}"] = holds
    return result.returncode, rows


def test_every_run_holds(tmp_path):
    print("40 good runs: every row holds and the script exits 0")
    fill(tmp_path)
    code, rows = judge(tmp_path)
    assert code == 0
    assert len(rows) == 40 and set(rows.values()) == {"yes"}


@pytest.mark.parametrize("name,old,new", [
    ("read_fast_ss_1.62_85", "split_mv = 149.80", "split_mv = 99.50"),
    ("read_fast_ff_1.98_-40", "split_max_mv = 155.10", "split_max_mv = 250.40"),
    ("read_fast_tt_1.62_85", "access_ns = 3.5658", "access_ns = 6.0100"),
    ("read_fast_fs_1.98_85", "latch_margin_ns = 0.2663", "latch_margin_ns = -0.0100"),
    ("read_lp_sf_1.62_-40", "access_ns = 9.8120", "access_ns = 20.0300"),
    ("read_lp_ss_1.98_-40", "latch_margin_ns = 2.4100", "latch_margin_ns = -0.2000"),
])
def test_one_figure_out_of_range_fails(tmp_path, name, old, new):
    fill(tmp_path, {name: [(old, new)]})
    code, rows = judge(tmp_path)
    assert code == 1
    assert rows[name] == "no"
    assert sum(holds == "yes" for holds in rows.values()) == 39


def test_low_power_split_is_printed_but_not_judged(tmp_path):
    print("a low-power split of 90 mV has no row of its own")
    fill(tmp_path, {"read_lp_tt_1.62_85": [("split_mv = 140.20", "split_mv = 90.00")]})
    code, rows = judge(tmp_path)
    assert code == 0 and rows["read_lp_tt_1.62_85"] == "yes"


def test_missing_or_garbled_run_is_an_error(tmp_path):
    fill(tmp_path, missing={"read_fast_sf_1.98_85"})
    broken = tmp_path / "read_lp_fs_1.62_-40" / "spec" / "read_lp" / "run"
    shutil.copy(CASES / "trim_extremes_garbled.log", broken / "command.log")
    code, rows = judge(tmp_path)
    assert code == 1
    assert rows["read_fast_sf_1.98_85"] == "error"
    assert rows["read_lp_fs_1.62_-40"] == "error"
