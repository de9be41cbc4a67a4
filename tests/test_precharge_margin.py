# Precharge margin over the writes of row 31
import numpy as np
import pytest

import sram_bench
import waveform

VDD = 1.8
STEP = 5e-12
WORDLINE_FALL = 0.4e-9
PRECHARGE_FALL = 0.1e-9


def ramp(time, start, duration, rising):
    fraction = np.clip((time - start) / duration, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def writes_sequence(first_word=0xFFFFFFFF, second_word=0):
    """Two writes of row 31 with a write of row 30 between, fast cycles."""
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=1, address=31, data=first_word)
    sequence.add(sram_bench.FAST, cs=1, we=1, address=30, data=0)
    sequence.add(sram_bench.FAST, cs=1, we=1, address=31, data=second_word)
    return sequence


def write_table(sequence, delays, drop=()):
    """Clock, wl31 and pre_n of a sequence.

    In each write of row 31 the wordline rises 1 ns after the clock and starts
    to fall wordline_delay after the clock's fall, over 0.4 ns; pre_n starts
    to fall precharge_delay after the clock's fall, over 0.1 ns, and rises again
    at the next rising edge. delays maps a cycle to (wordline_delay, precharge_delay).
    """
    rises, end = sequence.starts()
    time = np.arange(0, end, STEP)
    clock = np.zeros_like(time)
    wordline = np.zeros_like(time)
    precharge = np.full_like(time, VDD)
    for index, (cycle, rise) in enumerate(zip(sequence.cycles, rises)):
        fall = rise + cycle["high"]
        inside = (time >= rise - 50e-12) & (time < fall + 50e-12)
        clock = np.where(inside, np.minimum(ramp(time, rise - 50e-12, 100e-12, True),
                                            ramp(time, fall - 50e-12, 100e-12, False)), clock)
        wordline_delay, precharge_delay = delays.get(index, (0.1e-9, 0.5e-9))
        cycle_span = (time >= rise) & (time < rise + cycle["period"])
        precharge = np.where(cycle_span, np.maximum(ramp(time, fall + precharge_delay, PRECHARGE_FALL, False),
                                                    ramp(time, rise + cycle["period"] - 50e-12, 100e-12, True)),
                             precharge)
        if index in delays:
            wordline = np.where(cycle_span, np.minimum(ramp(time, rise + 1e-9, 100e-12, True),
                                                       ramp(time, fall + wordline_delay, WORDLINE_FALL, False)),
                                wordline)
    table = {"time": time.tolist(), "clk": clock.tolist(), "xmac.wl31": wordline.tolist(),
             "xmac.pre_n": precharge.tolist()}
    for name in drop:
        del table[name]
    return table


def expected(wordline_delay, precharge_delay):
    # wl31 at 10% is 90% of its fall in, pre_n at 90% a tenth of its fall in
    return (precharge_delay + 0.1 * PRECHARGE_FALL) - (wordline_delay + 0.9 * WORDLINE_FALL)


def test_known_margin_of_each_write():
    print("wl31 falls 0.1 ns after the clock over 0.4 ns, pre_n 0.8 ns after over 0.1 ns: 0.35 ns")
    sequence = writes_sequence()
    table = write_table(sequence, {1: (0.1e-9, 0.8e-9), 3: (0.1e-9, 0.8e-9)})
    margins = sram_bench.write_precharge_margins(table, VDD, sequence)
    print(margins)
    assert sorted(margins) == ["write0_cycle3", "write1_cycle1"]
    for seconds in margins.values():
        assert seconds == pytest.approx(0.35e-9, abs=5e-12)


def test_precharge_before_the_wordline_is_off_is_negative():
    print("pre_n falls 0.2 ns after the clock while wl31 is still on: the margin is below zero")
    sequence = writes_sequence()
    table = write_table(sequence, {1: (0.1e-9, 0.2e-9), 3: (0.1e-9, 0.8e-9)})
    margins = sram_bench.write_precharge_margins(table, VDD, sequence)
    print(margins)
    assert margins["write1_cycle1"] == pytest.approx(expected(0.1e-9, 0.2e-9), abs=5e-12)
    assert margins["write1_cycle1"] < 0


@pytest.mark.parametrize("late", [1, 3])
def test_worst_of_reads_and_writes_in_both_orders(late):
    print(f"the write in cycle {late} has the later wordline and so the least margin")
    sequence = writes_sequence()
    delays = {1: (0.1e-9, 0.8e-9), 3: (0.1e-9, 0.8e-9)}
    delays[late] = (0.3e-9, 0.8e-9)
    margins = sram_bench.write_precharge_margins(write_table(sequence, delays), VDD, sequence)
    margins["read1_after_write"] = 4.5e-9
    name, least = sram_bench.worst_precharge(margins)
    print(margins, name)
    assert name.endswith(f"cycle{late}")
    assert least == pytest.approx(expected(0.3e-9, 0.8e-9), abs=5e-12)


def test_worst_precharge_of_nothing_is_an_error():
    with pytest.raises(waveform.WaveformError, match="no read or write"):
        sram_bench.worst_precharge({})


def test_sequence_without_a_write_of_row_31_is_an_error():
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=1, address=30, data=0)
    with pytest.raises(waveform.WaveformError, match="writes no word to row 31"):
        sram_bench.write_precharge_margins(write_table(sequence, {}), VDD, sequence)


@pytest.mark.parametrize("driven, message", [(1, "wl31 does not cross"), (3, "rises only after the clock")])
def test_write_whose_wordline_stays_low_is_an_error(driven, message):
    print(f"only the write in cycle {driven} raises wl31; the other must not take a wordline from another cycle")
    sequence = writes_sequence()
    table = write_table(sequence, {driven: (0.1e-9, 0.8e-9)})
    with pytest.raises(waveform.WaveformError, match=message):
        sram_bench.write_precharge_margins(table, VDD, sequence)


@pytest.mark.parametrize("trace", ["xmac.pre_n", "xmac.wl31", "clk"])
def test_missing_trace_is_an_error(trace):
    sequence = writes_sequence()
    table = write_table(sequence, {1: (0.1e-9, 0.8e-9), 3: (0.1e-9, 0.8e-9)}, drop=[trace])
    with pytest.raises(waveform.WaveformError, match=trace):
        sram_bench.write_precharge_margins(table, VDD, sequence)
