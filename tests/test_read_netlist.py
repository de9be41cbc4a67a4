# The read netlist: the critical-column netlist with the decoder of the read benches' rows only
import re
from pathlib import Path

import pytest

import make_netlists
import model_bench
import sram_bench

ROOT = Path(__file__).resolve().parent.parent
DECODER = (ROOT / "cells/decoder_3to8.spice").read_text()
ROWS = (ROOT / "cells/row_decoder.spice").read_text()


def devices(lines):
    return [line.split()[0] for line in lines if line.lower().startswith("x")]


def test_unselected_decoder_keeps_the_address_buffers_and_lumps_the_rest():
    print("decoder_3to8_unselected: 12 buffer devices, one or two lumped gates on each buffered net and en")
    lines = make_netlists.unselected_decoder(DECODER)
    names = devices(lines)
    buffers = [name for name in names if not name.startswith("xload_")]
    assert sorted(buffers) == sorted(f"x{kind}{bit}{side}" for kind in "ct" for bit in range(3) for side in "pn")
    loaded = {name.split("_")[1] for name in names if name.startswith("xload_")}
    assert loaded == {"a2b", "a1b", "a0b", "a2t", "a1t", "a0t", "en"}
    # en drives eight NAND4s, each with one 0.84 um nfet and one 0.42 um pfet on it
    en = {line.split()[5]: float(re.search(r" w=([\d.]+)", line).group(1)) for line in lines if "xload_en_" in line}
    assert en == {"sky130_fd_pr__nfet_01v8": pytest.approx(6.72), "sky130_fd_pr__pfet_01v8": pytest.approx(3.36)}


def test_read_decoder_leaves_out_the_drivers_of_rows_8_to_23_only():
    print("row_decoder_reads: rows 8 to 23 held low, every other driver and both group decoders kept")
    lines = make_netlists.read_decoder(ROWS)
    names = devices(lines)
    for row in range(32):
        driver = {f"xw{row}n0", f"xw{row}n1", f"xw{row}p0", f"xw{row}p1", f"xd{row}p", f"xd{row}n"}
        if row in make_netlists.READ_ROWS:
            assert driver <= set(names)
        else:
            assert not driver & set(names)
            assert f"rhold{row} wl{row} vss {make_netlists.HELD_OHMS}" in lines
    kinds = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("xdec")}
    assert kinds == {"xdec0": "decoder_3to8", "xdec1": "decoder_3to8_unselected",
                     "xdec2": "decoder_3to8_unselected", "xdec3": "decoder_3to8"}


def test_a_decoder_with_a_missing_driver_device_stops():
    broken = re.sub(r"^xd12n .*$", "", ROWS, flags=re.M)
    with pytest.raises(ValueError, match="wordline driver devices"):
        make_netlists.read_decoder(broken)


def test_read_netlist_differs_from_the_column_netlist_only_in_its_decoder():
    print("sram_macro_reads and sram_macro_column: the same lines apart from the title, the decoder and the name")
    reads = (ROOT / "netlists/sram_macro_reads.spice").read_text().splitlines()
    column = (ROOT / "netlists/sram_macro_column.spice").read_text().splitlines()
    start = reads.index(".subckt wordline_load wl vss")
    body = [line.replace("sram_macro_reads", "sram_macro_column").replace(" row_decoder_reads", " row_decoder")
            for line in reads[start:]]
    assert body == column[column.index(".subckt wordline_load wl vss"):]


def test_the_read_benches_sequences_select_only_rows_of_the_read_netlist():
    sequences = [sram_bench.read_sequence(sram_bench.FAST, 1)[0], sram_bench.read_sequence(sram_bench.LOW_POWER, 0)[0],
                 sram_bench.full_sequence()[0], sram_bench.sweep_sequence("fast")[0],
                 sram_bench.sweep_sequence("low_power")[0],
                 model_bench.read_sequence(["fast", "low_power"], {"fast": 1, "low_power": 1}, True)[0]]
    for sequence in sequences:
        assert {cycle["address"] for cycle in sequence.cycles if cycle["cs"]} <= set(make_netlists.READ_ROWS)


@pytest.mark.parametrize("netlist, row", [("reads", 12), ("row_run", 23)])
def test_a_sequence_outside_its_netlists_rows_stops_before_a_deck(netlist, row, tmp_path, monkeypatch):
    print(f"{netlist} netlist: a read of row {row}, whose driver it leaves out, is refused")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=row)
    with pytest.raises(sram_bench.BenchError, match=f"no wordline driver for row {row}"):
        sram_bench.simulate(sequence, 1, ["clk"], "case", netlist)
    assert not list(tmp_path.iterdir())


def test_the_read_deck_types_out_the_decoder_beside_it_and_includes_it(tmp_path, monkeypatch):
    print("a read deck includes row_decoder_reads.spice, typed out from cells/ into the run folder")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    deck = tmp_path / "case.sp"
    sram_bench.write_deck(deck, sequence, 1, ["clk"], 10e-9, 1.8, "reads", sram_bench.TIMING)
    decoder = tmp_path / "row_decoder_reads.spice"
    assert f".include {decoder}" in deck.read_text().splitlines()
    assert decoder.read_text() == make_netlists.read_decoder_text()
    assert "xmac clk rst_n cs we" in deck.read_text() and "sram_macro_reads" in deck.read_text()


def test_a_change_to_the_row_decoder_reaches_the_read_decoder(tmp_path):
    print("a driver typed narrower in cells/row_decoder.spice is narrower in row_decoder_reads too")
    (tmp_path / "cells").mkdir()
    narrow = re.sub(r"^(xd31p .*?) w=14 ", r"\1 w=1.4 ", ROWS, flags=re.M)
    assert narrow != ROWS
    (tmp_path / "cells/row_decoder.spice").write_text(narrow)
    (tmp_path / "cells/decoder_3to8.spice").write_text(DECODER)
    text = make_netlists.read_decoder_text(tmp_path)
    assert re.search(r"^xd31p wl31 w31b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 ", text, re.M)


def test_row_run_decoder_keeps_group_3_whole_and_reduces_the_others():
    print("row_decoder_row_run: rows 0 to 23 held low with groups 0 to 2 unselected, group 3 as drawn")
    lines = make_netlists.read_decoder(ROWS, make_netlists.ROW_RUN_GROUPS, "row_decoder_row_run")
    names = set(devices(lines))
    for row in range(32):
        driver = {f"xw{row}n0", f"xw{row}n1", f"xw{row}p0", f"xw{row}p1", f"xd{row}p", f"xd{row}n"}
        if row >= 24:
            assert driver <= names
            assert not [line for line in lines if line.startswith(f"rhold{row} ")]
        else:
            assert not driver & names
            assert f"rhold{row} wl{row} vss {make_netlists.HELD_OHMS}" in lines
    kinds = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("xdec")}
    assert kinds == {"xdec0": "decoder_3to8_unselected", "xdec1": "decoder_3to8_unselected",
                     "xdec2": "decoder_3to8_unselected", "xdec3": "decoder_3to8"}
    assert lines[0].startswith(".subckt row_decoder_row_run ") and lines[-2] == ".ends row_decoder_row_run"


def test_row_run_netlist_differs_from_the_critical_row_netlist_only_in_its_decoder():
    print("sram_macro_row_run and sram_macro_critical: the same lines apart from the title, the decoder and the name")
    row_run = (ROOT / "netlists/sram_macro_row_run.spice").read_text().splitlines()
    critical = (ROOT / "netlists/sram_macro_critical.spice").read_text().splitlines()
    start = critical.index("") + 1
    body = [line.replace("sram_macro_row_run", "sram_macro_critical").replace(" row_decoder_row_run", " row_decoder")
            for line in row_run[row_run.index(critical[start]):]]
    assert body == critical[start:]
    assert any(line.endswith(" row_decoder_row_run") for line in row_run)


def test_the_array_row_run_selects_only_rows_of_its_netlist():
    sequence, _ = sram_bench.row_sequence({"fast": 1, "low_power": 1})
    assert {cycle["address"] for cycle in sequence.cycles if cycle["cs"]} <= set(make_netlists.ROW_RUN_ROWS)


def test_the_row_run_deck_types_out_its_decoder_beside_it(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1, 1)
    deck = tmp_path / "case.sp"
    sram_bench.write_deck(deck, sequence, None, ["clk"], 10e-9, 1.8, "row_run", sram_bench.ARRAY)
    decoder = tmp_path / "row_decoder_row_run.spice"
    assert f".include {decoder}" in deck.read_text().splitlines()
    assert decoder.read_text() == make_netlists.read_decoder_text(groups=make_netlists.ROW_RUN_GROUPS,
                                                                  name="row_decoder_row_run")
    assert "sram_macro_row_run" in deck.read_text() and not (tmp_path / "row_decoder_reads.spice").exists()
