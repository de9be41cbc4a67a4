# Trim sweep sequence and its figures
import numpy as np
import pytest

import sram_bench
import waveform

VDD = 1.8
STEP = 5e-12
WORDLINE = 1.5e-9
SLEW = 1e9
READ0_EARLY = 10e-12
LATCH = 3.0e-9
RESOLVED = 2.6e-9
ACCESS = 3.4e-9


def ramp(time, start, low, high, rising, edge=50e-12):
    """A logic edge from low to high (or back) starting at start."""
    fraction = np.clip((time - start) / edge, 0, 1)
    return low + (high - low) * (fraction if rising else 1 - fraction)


def sweep_table(sequence, marks, tails, flipped=()):
    """Traces of a sweep whose read of 1 at each code has its tail at wordline plus tails[code].

    The falling bitline slews at SLEW, so the split at the tail is SLEW times
    tails[code] for the read of 1, and READ0_EARLY less for the read of 0.
    The read of 0 of a code in flipped discharges the wrong bitline.
    """
    rises, end = sequence.starts()
    time = np.arange(0, end + 1e-9, STEP)
    waves = {name: np.zeros_like(time) for name in
             ["xmac.tail_fast", "xmac.latch_en", "xmac.wl31", "xmac.sa_out31"]}
    waves.update({name: np.full_like(time, VDD) for name in ["xmac.bl31", "xmac.blb31", "xmac.pre_n"]})
    clock = np.zeros_like(time)
    dout = np.zeros_like(time)
    level = 0
    for index, (cycle, rise) in enumerate(zip(sequence.cycles, rises)):
        fall = rise + cycle["high"]
        high = (time >= rise) & (time < fall)
        clock = np.maximum(clock, ramp(time, rise - 50e-12, 0, VDD, True, 100e-12) * (time < fall - 50e-12))
        clock = np.maximum(clock, ramp(time, fall - 50e-12, 0, VDD, False, 100e-12) * (time >= fall - 50e-12)
                           * (time < fall + 100e-12))
        # precharge turns on 200 ps after the clock falls and off at the next rise
        on = (time >= fall + 200e-12) & (time < rise + cycle["period"])
        waves["xmac.pre_n"] = np.where(on, 0.0, waves["xmac.pre_n"])
        read = {mark_index: (name, value) for name, (mark_index, value) in marks.items()}
        if index not in read:
            continue
        name, value = read[index]
        code = int(name[4])
        wordline_on = rise + WORDLINE
        tail = wordline_on + tails[code] - (READ0_EARLY if value == 0 else 0)
        waves["xmac.wl31"] = np.maximum(waves["xmac.wl31"],
                                        ramp(time, wordline_on - 25e-12, 0, VDD, True) * (time < fall))
        waves["xmac.wl31"] = np.where((time >= fall) & (time < fall + 50e-12),
                                      ramp(time, fall, 0, VDD, False), waves["xmac.wl31"])
        waves["xmac.tail_fast"] = np.where(high, ramp(time, tail - 25e-12, 0, VDD, True),
                                           waves["xmac.tail_fast"])
        waves["xmac.latch_en"] = np.where(high, ramp(time, rise + LATCH - 25e-12, 0, VDD, True),
                                          waves["xmac.latch_en"])
        discharged = "xmac.bl31" if value == 0 and code not in flipped else "xmac.blb31"
        droop = np.clip((time - wordline_on) * SLEW, 0, VDD) * high
        waves[discharged] = np.where(high, VDD - droop, waves[discharged])
        # the amplifier resets once the clock has fallen
        sensing = (time >= rise) & (time < fall + 200e-12)
        waves["xmac.sa_out31"] = np.where(sensing, ramp(time, rise + RESOLVED - 25e-12, 0, VDD, True),
                                          waves["xmac.sa_out31"])
        dout = np.where(time >= rise + ACCESS - 25e-12,
                        ramp(time, rise + ACCESS - 25e-12, level * VDD, value * VDD, True), dout)
        level = value
    table = {"time": time.tolist(), "clk": clock.tolist(), "dout31": dout.tolist()}
    table.update({name: trace.tolist() for name, trace in waves.items()})
    return table


def test_sweep_reads_1_and_0_at_every_code_after_an_opposite_write():
    print("sweep: a read of 1 and of 0 on row 31 per code, each right after a write of the opposite word to row 30")
    sequence, marks = sram_bench.sweep_sequence("fast")
    cycles = sequence.cycles
    assert sorted(marks) == sorted(f"code{code}_read{value}_ns" for code in range(4) for value in (0, 1))
    for code in range(4):
        for value in (0, 1):
            index, expected = marks[f"code{code}_read{value}_ns"]
            read, other, written = cycles[index], cycles[index - 1], cycles[index - 2]
            word = 0xFFFFFFFF if value else 0
            assert expected == value
            assert read["trim"] == code and read["we"] == 0 and read["address"] == sram_bench.CRITICAL_ROW
            assert other["we"] == 1 and other["address"] == sram_bench.CRITICAL_ROW - 1
            assert other["data"] == word ^ 0xFFFFFFFF
            assert written["we"] == 1 and written["address"] == sram_bench.CRITICAL_ROW
            assert written["data"] == word
    order = sorted(marks.values())
    assert all(first[1] != second[1] for first, second in zip(order, order[1:])), "every read must move dout"


@pytest.mark.parametrize("mode", ["fast", "low_power"])
def test_sweep_changes_code_only_after_a_whole_deselected_cycle(mode):
    sequence, _ = sram_bench.sweep_sequence(mode)
    cycles = sequence.cycles
    assert all(cycle["mode"] == sram_bench.MODES[mode] for cycle in cycles)
    changes = [index for index in range(1, len(cycles)) if cycles[index]["trim"] != cycles[index - 1]["trim"]]
    assert len(changes) == 3
    for index in changes:
        assert cycles[index - 1]["cs"] == 0
    sequence.pins([sram_bench.CRITICAL_BIT])


def test_known_splits_latch_and_access_per_code():
    print("tails 100, 130, 160 and 220 ps after the wordline at 1 V/ns give splits of 100, 130, 160 and 220 mV")
    print("for the read of 1 and 10 mV less for the read of 0")
    sequence, marks = sram_bench.sweep_sequence("fast")
    tails = {0: 100e-12, 1: 130e-12, 2: 160e-12, 3: 220e-12}
    results = sram_bench.sweep_figures(sweep_table(sequence, marks, tails), VDD, sequence, marks, "fast")
    for code, tail in tails.items():
        figures = results[code]
        assert figures["split_max"] == pytest.approx(tail * SLEW, abs=3e-3)
        assert figures["split"] == pytest.approx((tail - READ0_EARLY) * SLEW, abs=3e-3)
        assert figures["access"] == pytest.approx(ACCESS, abs=10e-12)
        assert figures["latch"] == pytest.approx(LATCH - RESOLVED, abs=10e-12)


def test_splits_in_both_orders_stay_with_their_codes():
    sequence, marks = sram_bench.sweep_sequence("fast")
    rising = {0: 90e-12, 1: 120e-12, 2: 150e-12, 3: 240e-12}
    falling = {0: 240e-12, 1: 150e-12, 2: 120e-12, 3: 90e-12}
    for tails in (rising, falling):
        results = sram_bench.sweep_figures(sweep_table(sequence, marks, tails), VDD, sequence, marks, "fast")
        for code, tail in tails.items():
            assert results[code]["split_max"] == pytest.approx(tail * SLEW, abs=3e-3)
            assert results[code]["split"] == pytest.approx((tail - READ0_EARLY) * SLEW, abs=3e-3)


def test_a_code_that_discharges_the_wrong_bitline_reads_wrong():
    print("code 2's read of 0 pulls the wrong bitline down, so its split has the wrong sign and it reads wrong")
    sequence, marks = sram_bench.sweep_sequence("fast")
    tails = {code: 150e-12 for code in range(4)}
    results = sram_bench.sweep_figures(sweep_table(sequence, marks, tails, flipped=(2,)), VDD, sequence, marks,
                                       "fast")
    assert results[2] is None
    assert all(results[code] is not None for code in (0, 1, 3))


def test_a_missing_trace_stops_the_sweep():
    sequence, marks = sram_bench.sweep_sequence("fast")
    table = sweep_table(sequence, marks, {code: 150e-12 for code in range(4)})
    del table["xmac.blb31"]
    with pytest.raises(KeyError):
        sram_bench.sweep_figures(table, VDD, sequence, marks, "fast")


def test_a_garbled_table_stops_the_sweep(tmp_path):
    garbled = tmp_path / "sweep.waves.txt"
    garbled.write_text("time clk dout31\n0 0 0\n1e-9 nonsense 0\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(garbled)
