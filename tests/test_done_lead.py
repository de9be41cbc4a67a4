# Lead of the read-done latch over the clock's fall
import numpy as np
import pytest

import sram_bench
import waveform

VDD = 1.8
STEP = 5e-12
CLOCK_TREE = 0.2e-9


def pulse(time, on, off, edge=50e-12):
    rising = np.clip((time - on) / edge, 0, 1)
    falling = np.clip((off - time) / edge, 0, 1)
    return VDD * np.minimum(rising, falling)


def two_reads():
    sequence = sram_bench.Sequence()
    sequence.idle(sram_bench.FAST, 1)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=31)
    sequence.add(sram_bench.FAST, cs=1, we=0, address=31)
    return sequence, {"read1_ns": (1, 1), "read0_ns": (2, 0), "row31_kept": (2, 0)}


def race_table(sequence, dlat_ends, drop=()):
    """clk_ctrl lags the pin by the tree's 0.2 ns; dlat rises 2.5 ns after the pin and ends as given."""
    rises, end = sequence.starts()
    time = np.arange(0, end, STEP)
    clock = np.zeros_like(time)
    dlat = np.zeros_like(time)
    for index, (cycle, rise) in enumerate(zip(sequence.cycles, rises)):
        clock = np.maximum(clock, pulse(time, rise + CLOCK_TREE, rise + cycle["high"] + CLOCK_TREE))
        if index in dlat_ends:
            dlat = np.maximum(dlat, pulse(time, rise + 2.5e-9, rise + dlat_ends[index]))
    table = {"time": time.tolist(), "xmac.clk_ctrl": clock.tolist(), "xmac.dlat": dlat.tolist()}
    for name in drop:
        del table[name]
    return table


def test_known_leads_and_their_sign():
    print("dlat ends 3.5 ns after the pin: 2.7 ns before clk_ctrl falls; ending at 6.5 ns, 0.3 ns after it")
    sequence, marks = two_reads()
    leads = sram_bench.done_leads(race_table(sequence, {1: 3.5e-9, 2: 6.5e-9}), VDD, sequence, marks)
    print(leads)
    assert sorted(leads) == ["read0_ns", "read1_ns"]
    assert leads["read1_ns"] == pytest.approx(2.7e-9, abs=10e-12)
    assert leads["read0_ns"] == pytest.approx(-0.3e-9, abs=10e-12)


@pytest.mark.parametrize("trace", ["xmac.dlat", "xmac.clk_ctrl"])
def test_missing_trace_is_an_error(trace):
    sequence, marks = two_reads()
    with pytest.raises(waveform.WaveformError, match=trace):
        sram_bench.done_leads(race_table(sequence, {1: 3.5e-9, 2: 3.5e-9}, drop=[trace]), VDD, sequence, marks)


def test_read_whose_dlat_never_rises_is_an_error():
    sequence, marks = two_reads()
    with pytest.raises(waveform.WaveformError, match="dlat"):
        sram_bench.done_leads(race_table(sequence, {1: 3.5e-9}), VDD, sequence, marks)
