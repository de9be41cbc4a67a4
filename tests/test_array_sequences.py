# Array bench sequences and the array settings script
import pytest

import array_settings
import sram_bench
import waveform


def test_column_reads_both_checkerboards_on_every_row_but_the_critical_one():
    print("array column run: both checkerboards read once on rows 0 to 30, row 31 left to the row run")
    sequence, reads = sram_bench.column_sequence()
    assert len(reads) == 2 * (sram_bench.WORDS - 1)
    seen = sorted((address, word) for _, address, word in reads)
    expected = sorted((address, sram_bench.checkerboard(address, inverse))
                      for address in range(sram_bench.WORDS - 1) for inverse in (False, True))
    assert seen == expected


def written_and_read(sequence, reads, bits):
    """(row, bit, value, mode) of every write and of every checked read, with a model of the memory.

    A read must expect what the row holds, so the model checks each read's word as it goes.
    """
    memory, writes, checked = {}, set(), set()
    expected = {index: word for index, _, word in reads}
    for index, cycle in enumerate(sequence.cycles):
        if cycle["cs"] and cycle["we"]:
            memory[cycle["address"]] = cycle["data"]
            writes |= {(cycle["address"], bit, cycle["data"] >> bit & 1, cycle["mode"]) for bit in bits}
        elif cycle["cs"] and index in expected:
            assert memory.get(cycle["address"]) == expected[index], f"cycle {index} expects what row {cycle['address']} lacks"
            checked |= {(cycle["address"], bit, expected[index] >> bit & 1, cycle["mode"]) for bit in bits}
    return writes, checked


def test_both_runs_write_and_read_every_critical_cell_in_both_patterns():
    print("array bench: every cell of row 31 and column 31 written and read as 0 and 1, row 31 in both modes")
    column, column_reads = sram_bench.column_sequence()
    row, row_reads = sram_bench.row_sequence({"fast": 2, "low_power": 1})
    column_writes, column_checked = written_and_read(column, column_reads, [sram_bench.CRITICAL_BIT])
    row_writes, row_checked = written_and_read(row, row_reads["fast"] + row_reads["low_power"],
                                               range(sram_bench.BITS))
    writes, checked = column_writes | row_writes, column_checked | row_checked
    cells = {(address, sram_bench.CRITICAL_BIT) for address in range(sram_bench.WORDS)}
    cells |= {(sram_bench.CRITICAL_ROW, bit) for bit in range(sram_bench.BITS)}
    fast = sram_bench.MODES["fast"]
    for address, bit in cells:
        for value in (0, 1):
            assert (address, bit, value, fast) in writes
            assert (address, bit, value, fast) in checked
    for bit in range(sram_bench.BITS):
        for value in (0, 1):
            assert (sram_bench.CRITICAL_ROW, bit, value, sram_bench.MODES["low_power"]) in row_writes
            assert (sram_bench.CRITICAL_ROW, bit, value, sram_bench.MODES["low_power"]) in row_checked


def test_column_run_writes_each_row_once_a_pattern():
    sequence, _ = sram_bench.column_sequence()
    writes = [(cycle["address"], cycle["data"]) for cycle in sequence.cycles if cycle["cs"] and cycle["we"]]
    assert len(writes) == len(set(writes)) == 2 * (sram_bench.WORDS - 1) + 1
    assert (sram_bench.CRITICAL_ROW, sram_bench.checkerboard(sram_bench.CRITICAL_ROW, inverse=True)) in writes


@pytest.mark.parametrize("run", ["column", "row"])
def test_each_run_ends_with_a_checked_read_and_holds_one_idle_at_a_time(run):
    if run == "column":
        sequence, reads = sram_bench.column_sequence()
    else:
        sequence, by_mode = sram_bench.row_sequence({"fast": 2, "low_power": 1})
        reads = by_mode["fast"] + by_mode["low_power"]
    assert max(index for index, _, _ in reads) == len(sequence.cycles) - 1
    idles = [index for index, cycle in enumerate(sequence.cycles) if not cycle["cs"]]
    assert idles[0] == 0
    assert all(later - earlier > 1 for earlier, later in zip(idles, idles[1:]))


def test_last_check_is_just_past_the_last_reads_falling_edge():
    print("last_check: 0.5 ns after the source clock falls in the last read")
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=3)
    sequence.add(sram_bench.LOW_POWER, cs=1, we=0, address=4, mode=0)
    sequence.idle(sram_bench.FAST, 1)
    reads = [(2, 4, 0), (1, 3, 0)]
    assert sram_bench.last_check(sequence, reads) == pytest.approx(5e-9 + 20e-9 + 20e-9 + 0.5e-9)


def test_column_read_follows_a_write_of_opposite_data_to_another_row():
    sequence, reads = sram_bench.column_sequence()
    for index, address, word in reads:
        before = sequence.cycles[index - 1]
        assert before["we"] == 1 and before["cs"] == 1
        assert before["address"] != address
        assert before["data"] == word ^ 0xFFFFFFFF


def test_row_run_reads_both_checkerboards_in_both_modes():
    codes = {"fast": 2, "low_power": 1}
    sequence, reads = sram_bench.row_sequence(codes)
    for mode in ("fast", "low_power"):
        words = sorted(word for _, _, word in reads[mode])
        assert words == sorted([sram_bench.checkerboard(31), sram_bench.checkerboard(31, inverse=True)])
        for index, _, _ in reads[mode]:
            cycle = sequence.cycles[index]
            assert cycle["mode"] == sram_bench.MODES[mode]
            assert cycle["trim"] == codes[mode]


def test_row_run_writes_at_the_fast_cycle_and_reads_at_each_modes_own():
    print("array row run: writes take the fast cycle in both modes, reads their mode's cycle")
    sequence, reads = sram_bench.row_sequence({"fast": 2, "low_power": 1})
    for cycle in sequence.cycles:
        if cycle["cs"] and cycle["we"]:
            assert cycle["period"] == sram_bench.FAST["period"] and cycle["high"] == sram_bench.FAST["high"]
    for mode, timing in (("fast", sram_bench.FAST), ("low_power", sram_bench.LOW_POWER)):
        for index, _, _ in reads[mode]:
            assert sequence.cycles[index]["period"] == timing["period"]
            assert sequence.cycles[index]["high"] == timing["high"]


def test_mode_and_trim_change_only_after_a_whole_deselected_cycle():
    print("array row run: mode and trim change at the end of a deselected cycle in the old mode")
    sequence, _ = sram_bench.row_sequence({"fast": 3, "low_power": 0})
    cycles = sequence.cycles
    changes = [i for i in range(1, len(cycles))
               if (cycles[i]["mode"], cycles[i]["trim"]) != (cycles[i - 1]["mode"], cycles[i - 1]["trim"])]
    assert len(changes) == 1, "the row run must change mode once"
    for index in changes:
        assert cycles[index - 1]["cs"] == 0
        assert (cycles[index - 1]["mode"], cycles[index - 1]["trim"]) == (cycles[index - 2]["mode"],
                                                                           cycles[index - 2]["trim"])


def test_trim_pins_follow_the_cycles():
    sequence, _ = sram_bench.row_sequence({"fast": 2, "low_power": 1})
    waves, _ = sequence.pins([31])
    assert waves["trim1"][0] == (0.0, 1) and waves["trim0"][0] == (0.0, 0)
    assert waves["trim1"][-1][1] == 0 and waves["trim0"][-1][1] == 1


def test_a_sequence_with_some_trim_codes_missing_stops():
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1, 2)
    sequence.idle(sram_bench.FAST, 1)
    with pytest.raises(sram_bench.BenchError):
        sequence.pins([31])


DECK = """* macro bench
.options reltol=0.001 trtol=15 bypass=1 chgtol=1e-14 klu method=gear
.control
save clk dout31
tran 10p 1315.000n 0 100p
wrdata /somewhere/array_column.waves.txt clk dout31
.endc
"""


def test_deck_variant_replaces_options_stop_and_output():
    text = array_settings.deck_variant(DECK, "reltol=1e-4", None, 85.0, "/out/waves.txt")
    assert ".options reltol=1e-4 chgtol=1e-14 klu method=gear" in text
    assert "tran 10p 85.0n 0 100p" in text
    assert text.count("wrdata /out/waves.txt ") == 1
    assert "rusage all" in text
    assert "trtol" not in text and "1315" not in text


def test_deck_variant_replaces_the_maximum_step_when_given():
    text = array_settings.deck_variant(DECK, "reltol=1e-3", "200p", 85.0, "/out/waves.txt")
    assert "tran 10p 85.0n 0 200p" in text
    assert "tran 10p 85.0n 0 100p" not in text


@pytest.mark.parametrize("missing", [".options", "tran ", "wrdata "])
def test_deck_variant_stops_on_a_garbled_deck(missing):
    garbled = "\n".join(line for line in DECK.splitlines() if not line.startswith(missing))
    with pytest.raises(SystemExit):
        array_settings.deck_variant(garbled, "reltol=1e-4", None, 85.0, "/out/waves.txt")


def test_crossings_of_a_known_ramp():
    print("array_settings compares the crossings that waveform.crossings finds, both ways")
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    assert waveform.crossings(time, values, 0.9) == pytest.approx([0.5, 2.5])


@pytest.mark.parametrize("static", [None, 1])
def test_trim_given_both_ways_or_neither_stops(static, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1, None if static is None else 2)
    with pytest.raises(sram_bench.BenchError, match="not both or neither"):
        sram_bench.simulate(sequence, static, ["clk"], "case")


def test_read_sequence_reads_after_a_write_a_read_and_a_deselected_cycle():
    print("read sequence: 1 then 0, each right after an opposite write and after a read of another row, "
          "and 0 after a deselected cycle")
    sequence, marks = sram_bench.read_sequence(sram_bench.FAST, 1)
    cycles = sequence.cycles
    timed = [name for name in marks if name.endswith("_ns")]
    assert sorted(timed) == ["read0_after_deselect_ns", "read0_after_read_ns", "read0_after_write_ns",
                             "read1_after_read_ns", "read1_after_write_ns"]
    index, expected = marks["read0_after_deselect_ns"]
    read, idle = cycles[index], cycles[index - 1]
    assert expected == 0 and read["cs"] == 1 and read["we"] == 0 and read["address"] == sram_bench.CRITICAL_ROW
    assert idle["cs"] == 0
    for value in (1, 0):
        word = 0xFFFFFFFF if value else 0
        index, expected = marks[f"read{value}_after_write_ns"]
        read, other, written = cycles[index], cycles[index - 1], cycles[index - 2]
        assert expected == value
        assert read["we"] == 0 and read["address"] == sram_bench.CRITICAL_ROW
        assert written["we"] == 1 and written["address"] == sram_bench.CRITICAL_ROW and written["data"] == word
        assert other["we"] == 1 and other["address"] != sram_bench.CRITICAL_ROW
        assert other["data"] == word ^ 0xFFFFFFFF
        index, _ = marks[f"read{value}_after_read_ns"]
        read, other = cycles[index], cycles[index - 1]
        assert read["we"] == 0 and read["address"] == sram_bench.CRITICAL_ROW
        assert other["we"] == 0 and other["address"] != sram_bench.CRITICAL_ROW

    # Each timed read moves dout31 from the value that the read before it left
    memory, dout, moves = {}, 0, {}
    timed = {index: name for name, (index, _) in marks.items() if name.endswith("_ns")}
    for index, cycle in enumerate(cycles):
        if cycle["cs"] and cycle["we"]:
            memory[cycle["address"]] = cycle["data"] >> sram_bench.CRITICAL_BIT & 1
        elif cycle["cs"]:
            value = memory[cycle["address"]]
            if index in timed:
                moves[timed[index]] = value != dout
            dout = value
    assert moves and all(moves.values())


def test_read_sequence_checks_row_31_against_the_opposite_word_in_row_0():
    sequence, marks = sram_bench.read_sequence(sram_bench.FAST, 1)
    index = marks["write_after_row31"][0]
    write, before = sequence.cycles[index], sequence.cycles[index - 1]
    kept_index, kept_value = marks["row31_kept"]
    assert write["address"] == 0 and before["address"] == sram_bench.CRITICAL_ROW
    assert sequence.cycles[kept_index]["address"] == sram_bench.CRITICAL_ROW and kept_index == index + 1
    assert (write["data"] & 1) != kept_value


def test_full_sequence_moves_every_bit_in_each_timed_read():
    print("full-netlist sequence: 1 and 0 after opposite writes, 0 after a deselected cycle")
    sequence, marks = sram_bench.full_sequence()
    cycles = sequence.cycles
    assert sorted(marks) == ["read0_after_deselect_ns", "read0_after_write_ns", "read1_after_write_ns"]
    assert cycles[marks["read0_after_deselect_ns"][0] - 1]["cs"] == 0
    memory, dout = {}, None
    for index, cycle in enumerate(cycles):
        if cycle["cs"] and cycle["we"]:
            memory[cycle["address"]] = cycle["data"]
        elif cycle["cs"]:
            word = memory[cycle["address"]]
            timed = [(name, value) for name, (at, value) in marks.items() if at == index]
            if timed:
                name, value = timed[0]
                assert cycle["address"] == sram_bench.CRITICAL_ROW
                assert word == (0xFFFFFFFF if value else 0), name
                assert dout is None or dout == word ^ 0xFFFFFFFF, name
            dout = word


def test_a_stop_past_the_sequence_stops_the_bench(tmp_path, monkeypatch):
    print("simulate: a stop after the sequence's end is an error, before any deck is written")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1, 1)
    _, end = sequence.starts()
    with pytest.raises(sram_bench.BenchError, match="outside the sequence"):
        sram_bench.simulate(sequence, None, ["clk"], "late", stop=end + 1e-9)
    assert not list(tmp_path.iterdir())


def test_low_hot_sequence_keeps_its_reads_after_the_same_cycles_as_read_fast():
    print("low-hot sequence: the reads it keeps follow the same two cycles as in read_fast's sequence")
    full, full_marks = sram_bench.read_sequence(sram_bench.FAST, 1)
    short, marks = sram_bench.low_hot_sequence()
    assert sorted(marks) == ["read0_after_read_ns", "read0_after_write_ns", "read1_after_write_ns"]
    keys = ("cs", "we", "address", "data", "mode", "period", "high")
    for name, (index, value) in marks.items():
        full_index, full_value = full_marks[name]
        assert value == full_value
        for back in range(3):
            kept, original = short.cycles[index - back], full.cycles[full_index - back]
            assert {key: kept[key] for key in keys} == {key: original[key] for key in keys}, (name, back)
    assert len(short.cycles) < len(full.cycles)

    # Each timed read moves dout31, and reads the word last written
    memory, dout = {}, 0
    timed = {index: value for index, value in marks.values()}
    for index, cycle in enumerate(short.cycles):
        if cycle["cs"] and cycle["we"]:
            memory[cycle["address"]] = cycle["data"] >> sram_bench.CRITICAL_BIT & 1
        elif cycle["cs"]:
            value = memory[cycle["address"]]
            if index in timed:
                assert value == timed[index] and value != dout, index
            dout = value


def test_low_hot_sequence_writes_row_31_for_the_precharge_margin():
    sequence, _ = sram_bench.low_hot_sequence()
    writes = [cycle for cycle in sequence.cycles
              if cycle["cs"] and cycle["we"] and cycle["address"] == sram_bench.CRITICAL_ROW]
    assert sorted(cycle["data"] for cycle in writes) == [0, 0xFFFFFFFF]


@pytest.mark.parametrize("max_step, text", [(None, " 0 100p"), (200e-12, " 0 200p")])
def test_deck_takes_the_maximum_step_given(max_step, text, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    sequence, _ = sram_bench.read_sequence(sram_bench.LOW_POWER, 0)
    deck = tmp_path / "deck.sp"
    extra = {} if max_step is None else {"max_step": max_step}
    sram_bench.write_deck(deck, sequence, 1, ["clk"], 100e-9, 1.8, "column", sram_bench.TIMING, **extra)
    tran = [line for line in deck.read_text().splitlines() if line.startswith("tran ")]
    print(tran)
    assert tran == [f"tran 10p 100.000n{text}"]


@pytest.mark.parametrize("bench, mode, step", [("read_fast", "fast", 100e-12),
                                               ("read_fast_low_hot", "fast", 100e-12),
                                               ("read_lp", "low_power", 200e-12)])
def test_read_benches_run_at_their_own_maximum_step(bench, mode, step, monkeypatch):
    print(f"{bench} simulates at a {step * 1e12:.0f} ps maximum step")
    seen = {}

    def stop(sequence, trim, saves, name, **settings):
        seen.update(settings, name=name, cycles=len(sequence.cycles))
        raise sram_bench.BenchError("stopped before ngspice")

    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setattr(sram_bench, "simulate", stop)
    with pytest.raises(sram_bench.BenchError, match="stopped"):
        sram_bench.read_bench(mode, low_hot=bench.endswith("low_hot"))
    assert seen["max_step"] == pytest.approx(step)
    assert seen["name"] == bench.replace("_lp", "_low_power")
