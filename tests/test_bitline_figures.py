# Lowest bitline, amplifier kick and phase energy
import numpy as np
import pytest

import sram_bench
import waveform

VDD = 1.8
STEP = 10e-12


def trace(corners, time):
    return list(np.interp(time, [t for t, _ in corners], [v for _, v in corners]))


def read_table(wordline_fall=18.0e-9, kick_bl=-0.03, kick_blb=0.02):
    """One read of 0 on bl: the clock rises at 15 ns and falls at 21 ns, and the amplifier kicks at 19 ns."""
    time = list(np.arange(0, 25e-9, STEP))
    fall = wordline_fall
    table = {"time": time,
             "clk": trace([(0, 0), (14.95e-9, 0), (15.05e-9, VDD), (20.95e-9, VDD), (21.05e-9, 0), (25e-9, 0)], time),
             "xmac.wl31": trace([(0, 0), (16e-9, 0), (16.1e-9, VDD), (fall, VDD), (fall + 0.2e-9, 0), (25e-9, 0)],
                                time)}
    off = fall + 0.2e-9 * 0.9
    table["xmac.bl31"] = trace([(0, VDD), (16e-9, VDD), (off, 1.2), (19e-9, 1.2 + kick_bl), (20e-9, 1.2 + kick_bl / 3),
                                (22e-9, 1.2), (23e-9, VDD), (25e-9, VDD)], time)
    table["xmac.blb31"] = trace([(0, VDD), (off, VDD), (19e-9, VDD + kick_blb), (20e-9, VDD + kick_blb / 3),
                                 (22e-9, VDD), (25e-9, VDD)], time)
    return table


def one_read():
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=31)
    return sequence, {"read0_ns": (1, 0)}


def test_known_lowest_bitline_and_kick():
    print("bl falls to 1.2 V, then the amplifier kicks bl down 30 mV and blb up 20 mV")
    sequence, marks = one_read()
    figures = sram_bench.bitline_figures(read_table(), VDD, sequence, marks)["read0_ns"]
    print(figures)
    assert figures["lowest"] == pytest.approx(1.17, abs=1e-4)
    assert figures["kick_split"] == pytest.approx(0.05, abs=1e-4)
    assert figures["kick"] == pytest.approx(0.05, abs=1e-4)


def test_kick_of_one_bitline_beats_a_small_split_move():
    print("both bitlines kicked down 40 mV: the split hardly moves, the bitline does")
    sequence, marks = one_read()
    figures = sram_bench.bitline_figures(read_table(kick_bl=-0.04, kick_blb=-0.04), VDD, sequence, marks)["read0_ns"]
    print(figures)
    assert figures["kick_split"] == pytest.approx(0.0, abs=1e-4)
    assert figures["kick"] == pytest.approx(0.04, abs=1e-4)


def test_wordline_on_until_the_clock_falls_is_an_error():
    print("a wordline that falls only after the clock leaves no floating bitline to measure")
    sequence, marks = one_read()
    with pytest.raises(waveform.WaveformError, match="stays above 10%"):
        sram_bench.bitline_figures(read_table(wordline_fall=21.5e-9), VDD, sequence, marks)


def test_missing_bitline_trace_is_an_error():
    sequence, marks = one_read()
    table = read_table()
    del table["xmac.blb31"]
    with pytest.raises(waveform.WaveformError, match="blb31"):
        sram_bench.bitline_figures(table, VDD, sequence, marks)


@pytest.mark.parametrize("order", [("a_ns", "b_ns"), ("b_ns", "a_ns")])
def test_worst_bitlines_in_both_orders(order):
    reads = {"a_ns": {"lowest": 0.9, "kick": 0.01, "kick_split": 0.005},
             "b_ns": {"lowest": 1.1, "kick": 0.03, "kick_split": 0.002}}
    worst = sram_bench.worst_bitlines({name: reads[name] for name in order})
    print(order, worst)
    assert worst == {"lowest": 0.9, "kick": 0.03, "kick_split": 0.005}


def test_worst_bitlines_of_nothing_is_an_error():
    with pytest.raises(waveform.WaveformError):
        sram_bench.worst_bitlines({})


def test_largest_move_keeps_its_sign_and_the_greater_way():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert waveform.largest_move(time, [1.0, 1.0, 1.3, 0.6, 1.0], 1.0, 4.0) == pytest.approx(-0.4)
    assert waveform.largest_move(time, [1.0, 1.0, 0.6, 1.3, 1.0], 1.0, 4.0) == pytest.approx(-0.4)
    assert waveform.largest_move(time, [1.0, 1.0, 1.5, 0.8, 1.0], 0.5, 4.0) == pytest.approx(0.5)


@pytest.mark.parametrize("traces", [([1.0, 0.2, 1.0], [1.0, 0.5, 1.0]), ([1.0, 0.5, 1.0], [1.0, 0.2, 1.0])])
def test_lowest_in_both_orders(traces):
    time = [0.0, 1.0, 2.0]
    assert waveform.lowest(time, list(traces), 0.0, 2.0) == pytest.approx(0.2)
    print("a window that ends half way down takes the interpolated end")
    assert waveform.lowest(time, list(traces), 0.0, 0.5) == pytest.approx(0.6)


def test_empty_window_is_an_error():
    with pytest.raises(waveform.WaveformError):
        waveform.lowest([0.0, 1.0], [[1.0, 1.0]], 0.6, 0.6)
    with pytest.raises(waveform.WaveformError):
        waveform.lowest([0.0, 1.0], [], 0.0, 1.0)


def test_known_charge_of_each_phase():
    print("1 mA for the first 2 ns, 2 mA ramping to 0 over the next 4 ns")
    time = list(np.arange(0, 6.0001e-9, 0.1e-9))
    current = list(np.interp(time, [0, 2e-9, 2.0001e-9, 6e-9], [1e-3, 1e-3, 2e-3, 0]))
    assert waveform.charge(time, current, 0, 2e-9) == pytest.approx(2e-12, rel=1e-3)
    assert waveform.charge(time, current, 2.0001e-9, 6e-9) == pytest.approx(4e-12, rel=1e-3)
    print("window edges between samples are interpolated")
    assert waveform.charge(time, current, 0.05e-9, 1.05e-9) == pytest.approx(1e-12, rel=1e-6)
    halves = waveform.charge(time, current, 0, 3.33e-9) + waveform.charge(time, current, 3.33e-9, 6e-9)
    assert halves == pytest.approx(waveform.charge(time, current, 0, 6e-9), rel=1e-9)


def test_charge_outside_the_trace_is_an_error():
    with pytest.raises(waveform.WaveformError):
        waveform.charge([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(waveform.WaveformError):
        waveform.charge([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)


@pytest.mark.parametrize("late", [0, 5])
def test_slowest_bit_in_both_orders(late):
    print(f"dout{late} crosses 0.5 ns after the other bits")
    time = list(np.arange(0, 25e-9, STEP))
    clock = trace([(0, 0), (14.95e-9, 0), (15.05e-9, VDD), (20.95e-9, VDD), (21.05e-9, 0), (25e-9, 0)], time)
    table = {"time": time, "clk": clock}
    for bit in (0, 5):
        edge = 18.5e-9 if bit == late else 18.0e-9
        table[f"dout{bit}"] = trace([(0, 0), (edge - 0.05e-9, 0), (edge + 0.05e-9, VDD), (25e-9, VDD)], time)
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=31)
    slowest = sram_bench.slowest_bits(table, VDD, sequence, {"read1_ns": (1, 1)}, [0, 5])
    bit, seconds = slowest["read1_ns"]
    assert bit == late
    assert seconds == pytest.approx(18.5e-9 - 15.0e-9, abs=2e-12)


def test_slowest_bit_of_a_wrong_read_is_an_error():
    time = list(np.arange(0, 25e-9, STEP))
    table = {"time": time,
             "clk": trace([(0, 0), (14.95e-9, 0), (15.05e-9, VDD), (20.95e-9, VDD), (21.05e-9, 0), (25e-9, 0)], time),
             "dout0": [0.0] * len(time)}
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=31)
    with pytest.raises(waveform.WaveformError):
        sram_bench.slowest_bits(table, VDD, sequence, {"read1_ns": (1, 1)}, [0])
