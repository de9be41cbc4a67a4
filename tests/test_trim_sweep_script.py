# Judging of the trim sweep runs
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTREMES = [f"{process}_{supply}_{temperature}" for process in ("tt", "ss", "ff", "sf", "fs")
            for supply in ("1.62", "1.98") for temperature in ("-40", "85")]


def fill(output, changes=None, missing=()):
    """A log for every extreme from the good case, with some lines changed or some runs left out."""
    changes = changes or {}
    for name in EXTREMES:
        if name in missing:
            continue
        folder = output / name / "spec" / "trim_sweep" / "run"
        folder.mkdir(parents=True)
        text = (CASES / "trim_sweep_good.log").read_text()
        for old, new in changes.get(name, []):
            assert old in text
            text = text.replace(old, new)
        (folder / "command.log").write_text(text)


def judge(output):
    environment = dict(os.environ, TRIM_SWEEP_OUT=str(output))
    result = subprocess.run(["bash", str(ROOT / "scripts/trim_sweep.sh"), "--summary"], env=environment,
                            capture_output=True, text=True, timeout=120)
    rows = {}
    for line in result.stdout.splitlines()[1:]:
        process, supply, temperature, *columns = line.split()
        rows[f"{process}_{supply}_{temperature}"] = columns
    return result.returncode, rows


def test_every_extreme_holds_at_the_table_code(tmp_path):
    print("20 good sweeps at code 1 (109.40 to 117.27 mV): every row holds")
    fill(tmp_path)
    code, rows = judge(tmp_path)
    assert code == 0 and len(rows) == 20
    for columns in rows.values():
        assert columns[:4] == ["80.12", "109.40", "150.02", "185.51"]
        assert columns[4:] == ["1", "109.40", "117.27", "3.4989", "yes"]


@pytest.mark.parametrize("changes", [
    [("split_mv_1 = 109.40", "split_mv_1 = 99.90")],
    [("split_max_mv_1 = 117.27", "split_max_mv_1 = 250.10")],
    [("access_ns_1 = 3.4989", "access_ns_1 = 6.0020")],
    [("read_ok_1 = 1\nsplit_mv_1 = 109.40\nsplit_max_mv_1 = 117.27", "read_ok_1 = 0")],
    [("trim_code = 1", "trim_code = 0")],
])
def test_the_table_code_out_of_range_fails(tmp_path, changes):
    fill(tmp_path, {"ss_1.62_85": changes})
    code, rows = judge(tmp_path)
    assert code == 1 and rows["ss_1.62_85"][-1] == "no"
    assert sum(columns[-1] == "yes" for columns in rows.values()) == 19


def test_another_code_out_of_range_does_not_fail(tmp_path):
    fill(tmp_path, {"ff_1.98_-40": [("split_mv_3 = 185.51", "split_mv_3 = 280.00"),
                                     ("split_max_mv_3 = 197.10", "split_max_mv_3 = 290.00")]})
    code, rows = judge(tmp_path)
    assert code == 0 and rows["ff_1.98_-40"][3] == "280.00"


def test_missing_or_garbled_sweep_is_an_error(tmp_path):
    fill(tmp_path, {"fs_1.98_85": [("read_ok_2 = 1", "read_ok_2 = ")]}, missing={"sf_1.62_-40"})
    code, rows = judge(tmp_path)
    assert code == 1
    assert rows["sf_1.62_-40"][-1] == "error" and rows["fs_1.98_85"][-1] == "error"
