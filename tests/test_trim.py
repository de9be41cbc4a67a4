# Trim table lookup
from pathlib import Path

import pytest

import sram_bench

CASES = Path(__file__).parent / "cases"


def test_typical_codes_from_the_table():
    print("reading the project's trim table at tt")
    assert sram_bench.trim_code("fast", "tt") in range(4)
    assert sram_bench.trim_code("low_power", "tt") in range(4)


def test_known_codes():
    table = CASES / "trim_missing_ss.toml"
    assert sram_bench.trim_code("fast", "tt", table) == 1
    assert sram_bench.trim_code("low_power", "tt", table) == 0


def test_missing_corner_stops():
    print("a process corner missing from the table must stop the bench")
    with pytest.raises(sram_bench.BenchError, match="no fast code for process corner ss"):
        sram_bench.trim_code("fast", "ss", CASES / "trim_missing_ss.toml")


@pytest.mark.parametrize("mode,table", [("fast", "trim_bad_code.toml"), ("fast", "absent.toml"),
                                        ("sleep", "trim_missing_ss.toml")])
def test_bad_table_stops(mode, table):
    with pytest.raises(sram_bench.BenchError):
        sram_bench.trim_code(mode, "tt", CASES / table)
