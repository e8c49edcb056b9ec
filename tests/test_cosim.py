import numpy as np
import pytest

from dogwatch import cosim

VDD = 1.8


def waveform(window_counts, codes, ones_per_cycle):
    """Sampled waveform of the logic's outputs and BIT: one point every 50 ns."""
    cycles = 64 + cosim.COUNT_LENGTH * len(window_counts) + 4
    time = np.arange(cycles * 20) * 50e-9
    cycle = np.floor(time / cosim.PERIOD).astype(int)
    data = {"time": time, "v(bit)": VDD * ones_per_cycle[np.minimum(cycle, cycles - 1)]}
    toggle = np.zeros_like(time)
    count = np.zeros((9, time.size))
    trim = np.zeros((6, time.size))
    for index, (logic_count, code) in enumerate(zip(window_counts, codes)):
        start = (64 + index * cosim.COUNT_LENGTH) * cosim.PERIOD
        end = start + (cosim.COUNT_LENGTH - 1) * cosim.PERIOD + 0.505e-6   # just after CLK falls
        inside = (time >= start) & (time < end)
        for bit in range(6):
            trim[bit, inside] = VDD * ((code >> bit) & 1)
        after = time >= end
        toggle[after] = VDD * ((index + 1) % 2)
        for bit in range(9):
            count[bit, after] = VDD * ((logic_count >> bit) & 1)
    data["v(toggle)"] = toggle
    for bit in range(9):
        data[f"v(count{bit})"] = count[bit]
    for bit in range(6):
        data[f"v(trim{bit})"] = trim[bit]
    return data


def test_windows_match_and_the_last_two_counts_share_a_counter():
    ones = np.zeros(64 + 8 * cosim.COUNT_LENGTH + 4)
    ones[64:64 + 100] = 1                                   # 100 ones in the first window
    ones[64 + 7 * cosim.COUNT_LENGTH:64 + 7 * cosim.COUNT_LENGTH + 30] = 1  # 30 in the last
    counts = [100, 0, 0, 0, 0, 0, 0, 30]
    logic = counts[:7] + [counts[6] + counts[7]]
    results = cosim.windows(waveform(logic, [32, 48, 56, 52, 50, 51, 50, 51], ones), VDD)
    assert [row[1] for row in results] == counts
    assert [row[2] for row in results] == counts
    assert [row[3] for row in results] == [32, 48, 56, 52, 50, 51, 50, 51]


def test_a_miscount_shows():
    ones = np.zeros(64 + 2 * cosim.COUNT_LENGTH + 4)
    ones[64:64 + 10] = 1
    results = cosim.windows(waveform([11, 0], [32, 48], ones), VDD)
    assert (results[0][1], results[0][2]) == (11, 10)


def test_no_window_fails():
    data = waveform([], [], np.zeros(70))
    with pytest.raises(ValueError):
        cosim.windows(data, VDD)
