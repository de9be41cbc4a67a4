# Model bench measurement tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import sram_bench  # noqa: E402


def test_printed_figures_reads_plain_and_ac_lines():
    print("model bench: figures from ngspice's print lines")
    text = "\n".join(["Circuit: * model bench", "dse_ns = 1.499600e+00", "bitline_ff = 3.664898e+01,0.000000e+00",
                      "other = 5"])
    assert model_bench.printed_figures(text, ["dse_ns", "bitline_ff"]) == {"dse_ns": 1.4996, "bitline_ff": 36.64898}


def test_printed_figures_fails_on_a_missing_or_complex_figure():
    print("model bench: a missing figure or a complex one fails")
    with pytest.raises(sram_bench.BenchError):
        model_bench.printed_figures("dse_ns = 1.5\n", ["dse_ns", "dlat_ns"])
    with pytest.raises(sram_bench.BenchError):
        model_bench.printed_figures("bitline_ff = 3.6e+01,2.0e+00\n", ["bitline_ff"])
    with pytest.raises(sram_bench.BenchError):
        model_bench.printed_figures("dse_ns = not-a-number\n", ["dse_ns"])


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=1", True), (".param MC_MM_SWITCH=0", False),
                                          (".param mc_mm_switch = 1", True)])
def test_mismatch_sample_reads_the_header(tmp_path, line, sample):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{line}\n.param MC_PR_SWITCH=0\n")
    assert model_bench.mismatch_sample(header) is sample


def test_mismatch_sample_fails_without_the_switch(tmp_path):
    print("model bench: a header without the mismatch switch fails")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(sram_bench.BenchError):
        model_bench.mismatch_sample(header)


def bisection_figures(offsets_mv, below=0.2, above=1.6):
    """Printed figures of a bisection run: each output at both ends of the range, and the offsets."""
    figures = {}
    for index, offset in enumerate(offsets_mv):
        figures.update({f"below{index}_v": below, f"above{index}_v": above, f"offset{index}_mv": offset})
    return figures


def test_offsets_from_a_known_bisection():
    print("model bench: offsets of +5 mV and -8 mV from a bisection run")
    offsets = model_bench.offsets_from_bisection(bisection_figures([5.0, -8.0]), 1.8, 2, 0.08)
    assert offsets == pytest.approx([0.005, -0.008], abs=1e-9)


@pytest.mark.parametrize("below, above", [(1.6, 0.2), (0.2, 0.5), (1.0, 1.6), (0.2, 0.2)])
def test_offsets_fail_for_an_amplifier_that_does_not_cross(below, above):
    print(f"model bench: an output at {below} V and {above} V at the range's ends fails")
    figures = bisection_figures([5.0, -8.0])
    figures.update({"below1_v": below, "above1_v": above})
    with pytest.raises(sram_bench.BenchError):
        model_bench.offsets_from_bisection(figures, 1.8, 2, 0.08)


@pytest.mark.parametrize("offset", [80.0, -80.0, 95.0])
def test_offsets_fail_for_a_bisection_that_ends_at_the_range(offset):
    print(f"model bench: a bisection that ends at {offset} mV fails")
    with pytest.raises(sram_bench.BenchError):
        model_bench.offsets_from_bisection(bisection_figures([5.0, offset]), 1.8, 2, 0.08)


def test_offsets_fail_for_a_missing_figure():
    print("model bench: a run that printed no offset for an amplifier fails")
    figures = bisection_figures([5.0, -8.0])
    del figures["offset1_mv"]
    with pytest.raises(sram_bench.BenchError):
        model_bench.offsets_from_bisection(figures, 1.8, 2, 0.08)


def test_offset_deck_bisects_every_amplifier(tmp_path, monkeypatch):
    print("model bench: the offset deck bisects each amplifier's own split and reads every figure")
    decks = {}

    def fake_run(name, body, folder, header, netlist, table=None):
        decks[name] = body
        return "\n".join(f"{key} = {value}" for key, value in bisection_figures([1.5, -2.5, 3.5]).items())

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    offsets = model_bench.amplifier_offsets(tmp_path, "header.spice", "netlist.spice", 1.8, 3)
    assert offsets == pytest.approx([0.0015, -0.0025, 0.0035])
    body = decks["offsets"]
    assert body.count("sram_column") == 3
    for index in range(3):
        assert f"vsplit{index} bl_src blb_src{index} dc 0" in body
        assert f"alter vsplit{index} dc = $&middle{index}" in body
        assert f"let above{index} = v(out{index}) gt 0.9" in body
    assert f"while step < {model_bench.BISECTIONS}" in body
    assert "tran" not in body


def test_read_sequence_changes_mode_after_a_deselected_cycle():
    print("model bench: both modes, each read after a read of the other value, mode change after cs low")
    codes = {"fast": 1, "low_power": 2}
    sequence, marks = model_bench.read_sequence(["fast", "low_power"], codes, both_values=True)
    assert set(marks) == {("fast", 0), ("fast", 1), ("low_power", 0), ("low_power", 1)}
    cycles = sequence.cycles
    first_low_power = next(index for index, cycle in enumerate(cycles) if cycle["mode"] == 0)
    assert cycles[first_low_power]["cs"] == 0 and cycles[first_low_power - 1]["cs"] == 0
    assert all(cycle["trim"] == codes["fast" if cycle["mode"] else "low_power"] for cycle in cycles)

    # Replay the writes, and check each timed read against the read before it
    memory, previous = {}, None
    timed = {index: key for key, index in marks.items()}
    for index, cycle in enumerate(cycles):
        if cycle["cs"] and cycle["we"]:
            memory[cycle["address"]] = cycle["data"] >> sram_bench.CRITICAL_BIT & 1
        elif cycle["cs"]:
            value = memory[cycle["address"]]
            if index in timed:
                assert value == timed[index][1]
                assert previous is not None and previous != value
                assert cycles[index - 1]["cs"] == 1 and cycles[index - 1]["we"] == 0
            previous = value
    assert cycles[marks[("fast", 0)]]["address"] == sram_bench.CRITICAL_ROW


def test_read_sequence_writes_at_the_fast_cycle_in_both_modes():
    print("model bench: writes take the fast cycle, each timed read its own mode's")
    sequence, marks = model_bench.read_sequence(["fast", "low_power"], {"fast": 1, "low_power": 2}, both_values=False)
    writes = [cycle for cycle in sequence.cycles if cycle["cs"] and cycle["we"]]
    assert writes and all(cycle["period"] == sram_bench.FAST["period"] for cycle in writes)
    assert sequence.cycles[marks[("low_power", 0)]]["period"] == sram_bench.LOW_POWER["period"]
    assert sequence.cycles[marks[("fast", 0)]]["period"] == sram_bench.FAST["period"]


def test_read_sequence_of_a_sample_reads_0_right_after_the_opposite_write():
    sequence, marks = model_bench.read_sequence(["fast"], {"fast": 0, "low_power": 0}, both_values=False)
    assert list(marks) == [("fast", 0)]
    index = marks[("fast", 0)]
    write = sequence.cycles[index - 1]
    assert write["we"] == 1 and write["address"] == sram_bench.CRITICAL_ROW - 1 and write["data"] == 0xFFFFFFFF


def test_read_sequence_reads_the_second_mode_without_writing_again():
    print("model bench: the low-power reads follow two fast-cycle deselects and no write")
    sequence, marks = model_bench.read_sequence(["fast", "low_power"], {"fast": 1, "low_power": 2}, both_values=True)
    cycles = sequence.cycles
    assert cycles[0]["cs"] == 0 and cycles[1]["we"] == 1 and cycles[1]["address"] == sram_bench.CRITICAL_ROW
    change = next(index for index, cycle in enumerate(cycles) if cycle["mode"] == 0)
    assert [cycle["cs"] for cycle in cycles[change - 1:change + 1]] == [0, 0]
    assert all(cycle["period"] == sram_bench.FAST["period"] for cycle in cycles[change - 1:change + 1])
    assert not any(cycle["we"] for cycle in cycles[change:])
    assert [index for index, cycle in enumerate(cycles) if cycle["period"] == sram_bench.LOW_POWER["period"]] == \
        [change + 1, marks[("low_power", 0)], marks[("low_power", 1)]]


def test_read_stop_ends_a_split_after_its_curve():
    print("model bench: a split alone stops 3.5 ns after the fast read's clock edge")
    sequence, marks = model_bench.read_sequence(["fast"], {"fast": 1, "low_power": 1}, both_values=False)
    rises, end = sequence.starts()
    stop = model_bench.read_stop(sequence, marks, True)
    assert stop == pytest.approx(rises[marks[("fast", 0)]] + 3.5e-9)
    assert stop < end


def test_read_stop_runs_the_timed_reads_past_the_last_clock_fall():
    print("model bench: timed reads stop 0.5 ns after the last read's clock falls")
    sequence, marks = model_bench.read_sequence(["fast", "low_power"], {"fast": 1, "low_power": 1}, both_values=True)
    rises, end = sequence.starts()
    last = marks[("low_power", 1)]
    assert last == len(sequence.cycles) - 1
    stop = model_bench.read_stop(sequence, marks, False)
    assert stop == pytest.approx(rises[last] + sram_bench.LOW_POWER["high"] + 0.5e-9)
    assert stop < end


@pytest.mark.parametrize("mode, stop", [("fast", "27.5n"), ("low_power", "69.5n")])
def test_stage_deck_stops_after_the_third_clock_fall(tmp_path, monkeypatch, mode, stop):
    print(f"model bench: the {mode} stage deck stops at {stop}, 0.5 ns after the third cycle's clock falls")
    decks = {}

    def fake_run(name, body, folder, header, netlist, table=None):
        decks[name] = body
        return "dse_ns = 1.0\ndlat_ns = 1.5\nopen_ns = 0.2\ndout_ns = 0.3\n"

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    stages = model_bench.stage_delays(mode, 1, tmp_path, "header.spice", "netlist.spice", 1.8)
    assert f"tran 5p {stop} 0 100p" in decks[f"stages_{mode}"]
    assert "rise=3 targ v(dout0) val=0.9 rise=LAST" in decks[f"stages_{mode}"]
    assert stages["sense enable to dlat"] == pytest.approx(1.5e-9)
