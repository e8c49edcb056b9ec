import math

import numpy as np
import pytest

from dogwatch import seeds, spectrum

CYCLES = 500_000
PERIODS = 300               # 600 Hz at 1 MHz


def sine(cycles=CYCLES, hz=600.0, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(cycles) / 1e6)


def ideal_loop(u):
    """The plan's second-order loop from a zero state, one bit a cycle."""
    x1 = x2 = 0.0
    y = -1.0
    bits = np.empty(len(u))
    for n, level in enumerate(u.tolist()):
        x1 += 0.2 * (level - y)
        x2 += 0.4 * x1 - 0.08 * y
        y = 1.0 if x2 >= 0 else -1.0
        bits[n] = y
    return bits


@pytest.fixture(scope="module")
def coherent_bits():
    return ideal_loop(sine())


# BINS

def test_bins_of_the_coherent_record():
    bins = spectrum.spectrum_bins(CYCLES, PERIODS)
    assert bins["band_bin"] == 975
    assert list(bins["signal"]) == list(range(296, 305))
    assert list(bins["dc"]) == [0, 1, 2, 3, 4]
    assert bins["noise"][0] == 5 and bins["noise"][-1] == 975
    assert bins["noise"].size == 975 - 4 - 9
    assert not set(bins["noise"]) & set(bins["signal"])


def test_periods_in_record():
    assert spectrum.periods_in_record(CYCLES, 600) == pytest.approx(300)
    assert spectrum.periods_in_record(2 ** 17, 600) == pytest.approx(78.6432)


def test_signal_outside_the_band_fails():
    with pytest.raises(ValueError):
        spectrum.spectrum_bins(CYCLES, 2000)
    with pytest.raises(ValueError):
        spectrum.spectrum_bins(CYCLES, 6)


# KNOWN SIGNALS

def test_pure_coherent_sine_is_far_above_120_db():
    value, _ = spectrum.record_sndr(sine(), PERIODS)
    assert value > 200


def test_sine_with_white_noise_reads_the_known_sndr():
    # A band of 100 kHz holds some 50,000 bins, so the draw scatters by a few hundredths of a dB.
    rng = np.random.default_rng(7)
    for sigma in (1e-4, 1e-3):
        record = sine() + rng.normal(0, sigma, CYCLES)
        known = 10 * math.log10(0.5 ** 2 / 2 / (sigma ** 2 * 2 * 100e3 / 1e6))
        value, _ = spectrum.record_sndr(record, PERIODS, band_hz=100e3)
        assert value == pytest.approx(known, abs=0.2)


def test_sine_with_white_noise_in_the_default_band():
    rng = np.random.default_rng(3)
    record = sine() + rng.normal(0, 1e-4, CYCLES)
    known = 10 * math.log10(0.125 / (1e-8 * 2 * 1950 / 1e6))
    assert spectrum.record_sndr(record, PERIODS)[0] == pytest.approx(known, abs=0.5)


def test_ideal_loop_reads_about_98_db(coherent_bits):
    assert 95 < spectrum.sndr_db(coherent_bits, PERIODS) < 101


def test_incoherent_record_shows_the_leakage_cap(coherent_bits):
    cycles = 2 ** 17
    periods = spectrum.periods_in_record(cycles, 600)
    pure, _ = spectrum.record_sndr(sine(cycles), periods)
    assert pure == pytest.approx(87.5, abs=1.0)
    looped = spectrum.sndr_db(ideal_loop(sine(cycles)), periods)
    assert looped < spectrum.sndr_db(coherent_bits, PERIODS) - 6
    assert looped == pytest.approx(87.5, abs=1.5)


# GARBLED INPUT

@pytest.mark.parametrize("bits", [
    [],
    [1],
    np.ones((2, 1000)),
    np.where(np.arange(10_000) % 2, 1.0, 0.5),
    np.where(np.arange(10_000) % 2, 1, 0),
    np.append(np.ones(9_999), np.nan),
    np.array(["1", "-1"] * 5_000),
])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        spectrum.sndr_db(bits, 10, band_hz=5000, fs=1e6)


def test_short_bitstream_with_the_same_settings_runs():
    bits = ideal_loop(sine(10_000, hz=1000))
    assert spectrum.sndr_db(bits, 10, band_hz=5000, fs=1e6) > 30


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        spectrum.record_sndr(np.append(sine(), np.inf), PERIODS)
    with pytest.raises(ValueError):
        spectrum.record_sndr(np.zeros(CYCLES), PERIODS)


# NOISE SEEDS

def test_seed_figures_read_from_signoff_lines():
    lines = ["spectrum ff_hot lowrange=0.0: noise_total_uv=76.3, sndr_db=72.31, x1_swing_v=0.2",
             "spectrum ff_hot lowrange=0.0: sndr_db=71.9"]
    assert list(seeds.sndr_values(lines)) == [72.31, 71.9]


@pytest.mark.parametrize("lines", [[], ["sndr_db=70.1"], ["sndr_db=70.1", "no figure here"]])
def test_seed_figures_bad(lines):
    with pytest.raises(ValueError):
        seeds.sndr_values(lines)
