# Access time and read error measurement
from pathlib import Path

import pytest

import waveform

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ramp_trace(points, step=10e-12):
    """Sample a piecewise-linear trace given as (time, volts) corners."""
    time, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        count = max(1, round((t1 - t0) / step))
        for index in range(count):
            time.append(t0 + (t1 - t0) * index / count)
            values.append(v0 + (v1 - v0) * index / count)
    time.append(points[-1][0])
    values.append(points[-1][1])
    return time, values


def resample(points, time):
    return [waveform.value_at(*ramp_trace(points), when) for when in time]


CLOCK = [(0, 0), (1.0e-9, 0), (1.1e-9, VDD), (7.0e-9, VDD), (7.1e-9, 0), (11e-9, 0),
         (11.1e-9, VDD), (17.0e-9, VDD), (17.1e-9, 0), (20e-9, 0)]


def test_known_access_time():
    print("clock rise at 1.05 ns, dout crosses vdd/2 at 3.45 ns")
    time, clock = ramp_trace(CLOCK)
    dout = resample([(0, VDD), (3.2e-9, VDD), (3.7e-9, 0), (20e-9, 0)], time)
    access = waveform.access_time(time, clock, dout, VDD, 0.5e-9, 0)
    assert access == pytest.approx(2.4e-9, abs=5e-12)


def test_last_crossing_counts_not_the_first():
    print("dout glitches to the idle level before settling, so the later crossing is the access")
    time, clock = ramp_trace(CLOCK)
    dout = resample([(0, 0), (2.0e-9, 0), (2.2e-9, VDD), (2.6e-9, VDD), (2.8e-9, 0),
                     (4.0e-9, 0), (4.2e-9, VDD), (20e-9, VDD)], time)
    access = waveform.access_time(time, clock, dout, VDD, 0.5e-9, 1)
    assert access == pytest.approx(4.1e-9 - 1.05e-9, abs=5e-12)


def test_crossing_after_the_fall_is_not_access():
    print("a dout that only settles after the clock falls is an error")
    time, clock = ramp_trace(CLOCK)
    dout = resample([(0, VDD), (7.5e-9, VDD), (7.7e-9, 0), (20e-9, 0)], time)
    with pytest.raises(waveform.WaveformError):
        waveform.access_time(time, clock, dout, VDD, 0.5e-9, 0)


def test_wrong_final_level_is_an_error():
    print("a read that ends on the wrong level fails")
    time, clock = ramp_trace(CLOCK)
    dout = resample([(0, VDD), (3.2e-9, VDD), (3.7e-9, 0), (20e-9, 0)], time)
    with pytest.raises(waveform.WaveformError):
        waveform.access_time(time, clock, dout, VDD, 0.5e-9, 1)


def test_second_cycle_is_measured_from_its_own_edge():
    print("the second read is timed from the rise at 11.05 ns")
    time, clock = ramp_trace(CLOCK)
    dout = resample([(0, 0), (13.0e-9, 0), (13.2e-9, VDD), (20e-9, VDD)], time)
    access = waveform.access_time(time, clock, dout, VDD, 9e-9, 1)
    assert access == pytest.approx(13.1e-9 - 11.05e-9, abs=5e-12)


@pytest.mark.parametrize("times", [{"read0_ns": 2.0e-9, "read1_ns": 3.0e-9},
                                   {"read0_ns": 3.0e-9, "read1_ns": 2.0e-9}])
def test_worse_access_in_both_orders(times):
    print(f"worse of {times}")
    name, worst = waveform.worse_access(times)
    assert worst == 3.0e-9
    assert times[name] == 3.0e-9


def test_worse_access_of_nothing_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.worse_access({})


def test_read_errors_count_wrong_bits():
    print("dout0 reads 1 and dout1 reads 0 at the falling edge; expecting 1 and 1 gives one error")
    time, clock = ramp_trace(CLOCK)
    douts = {0: [VDD] * len(time), 1: [0.0] * len(time)}
    errors = waveform.read_errors(time, clock, douts, VDD, [(0.5e-9, {0: 1, 1: 1})])
    assert [(bit, value) for _, bit, value, _ in errors] == [(1, 1)]
    assert waveform.read_errors(time, clock, douts, VDD, [(0.5e-9, {0: 1, 1: 0})]) == []


def test_read_errors_need_the_trace():
    time, clock = ramp_trace(CLOCK)
    with pytest.raises(waveform.WaveformError):
        waveform.read_errors(time, clock, {}, VDD, [(0.5e-9, {5: 1})])


def test_table_reads_a_good_file():
    table = waveform.read_table(CASES / "waves_good.txt")
    assert table["dout31"][0] == 1.8 and len(table["time"]) == 7
    access = waveform.access_time(table["time"], table["clk"], table["dout31"], VDD, 0.5e-9, 0)
    assert access == pytest.approx(3.25e-9 - 1.05e-9, abs=1e-12)


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_no_header.txt", "absent.txt"])
def test_table_refuses_bad_files(name):
    print(f"reading {name} must fail")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(CASES / name)


def test_first_departure_is_interpolated_between_time_points():
    print("a trace falls from 1.6 V at 1 V/ns from 2 ns, sampled every 0.4 ns: it is 0.18 V down at 2.18 ns")
    time = [index * 0.4e-9 for index in range(15)]
    values = [1.6 - max(0.0, when - 2e-9) * 1e9 for when in time]
    when = waveform.first_departure(time, values, 1e-9, 5e-9, 1.6, 0.18)
    print(when)
    assert when == pytest.approx(2.18e-9, abs=1e-12)


def test_first_departure_either_way_and_none_when_the_trace_holds():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    rising = [0.0, 0.0, 0.4, 0.4]
    assert waveform.first_departure(time, rising, 0.5e-9, 3e-9, 0.0, 0.1) == pytest.approx(1.25e-9)
    assert waveform.first_departure(time, rising, 0.5e-9, 3e-9, 0.4, 0.1) == pytest.approx(0.5e-9)
    assert waveform.first_departure(time, rising, 0.5e-9, 1.2e-9, 0.0, 0.1) is None


def test_first_departure_of_an_empty_window_fails():
    with pytest.raises(waveform.WaveformError, match="empty"):
        waveform.first_departure([0.0, 1e-9], [0.0, 1.0], 1e-9, 1e-9, 0.0, 0.1)
