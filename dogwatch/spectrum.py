import math

import numpy as np
from scipy.signal import windows

BAND_HZ = 1950
CLOCK_HZ = 1e6
LOBE_BINS = 4               # half-width of the 4-term Blackman-Harris main lobe


def periods_in_record(cycles, signal_hz, fs=CLOCK_HZ):
    """Signal periods that a record of cycles samples holds (its signal bin)."""
    if cycles < 1 or signal_hz <= 0 or fs <= 0:
        raise ValueError("cycles, signal frequency and sample rate must be positive")
    return cycles * signal_hz / fs


def spectrum_bins(cycles, periods, band_hz=BAND_HZ, fs=CLOCK_HZ):
    """Bins of a record of cycles samples whose tone sits at bin periods.

    The signal takes the bin nearest the tone and LOBE_BINS either side. DC takes bins 0 to
    LOBE_BINS. Noise and distortion take every other bin from there up to the last bin at or
    below band_hz.
    """
    if cycles < 1 or fs <= 0 or band_hz <= 0 or band_hz > fs / 2:
        raise ValueError("cycles and sample rate must be positive and the band within Nyquist")
    band_bin = int(math.floor(band_hz * cycles / fs + 1e-9))
    centre = int(round(periods))
    if centre - LOBE_BINS <= LOBE_BINS or centre + LOBE_BINS > band_bin:
        raise ValueError(f"signal bin {periods:g} is too close to DC or outside the band "
                         f"(bins {2 * LOBE_BINS + 1} to {band_bin - LOBE_BINS})")
    signal = np.arange(centre - LOBE_BINS, centre + LOBE_BINS + 1)
    band = np.arange(LOBE_BINS + 1, band_bin + 1)
    noise = band[(band < signal[0]) | (band > signal[-1])]
    return {"signal": signal, "noise": noise, "dc": np.arange(0, LOBE_BINS + 1),
            "band_bin": band_bin}


def record_sndr(record, periods, band_hz=BAND_HZ, fs=CLOCK_HZ):
    """SNDR (dB) of a real record with a 4-term Blackman-Harris window, and the bins used.

    The window is the periodic form, so a tone with a whole number of periods in the record
    stays within its main lobe. Every bin carries the same window gain, so the ratio of the
    summed bins needs no correction; the noise is not extrapolated into the bins that the
    signal and DC take.
    """
    record = np.asarray(record)
    if record.ndim != 1 or record.size < 2:
        raise ValueError("record: need a 1-D array of at least two samples")
    if record.dtype.kind not in "biuf":
        raise ValueError("record: not real numbers")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise ValueError("record: holds nan or inf")
    bins = spectrum_bins(record.size, periods, band_hz, fs)
    window = windows.blackmanharris(record.size, sym=False)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    signal = float(np.sum(power[bins["signal"]]))
    noise = float(np.sum(power[bins["noise"]]))
    if signal <= 0:
        raise ValueError("record: no power in the signal bins")
    if noise <= 0:
        raise ValueError("record: no power in the noise bins, so SNDR is unbounded")
    return 10 * math.log10(signal / noise), bins


def sndr_db(bits, periods, band_hz=BAND_HZ, fs=CLOCK_HZ):
    """SNDR (dB) of a +1/-1 bitstream whose tone has periods periods in the record."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("bits: need a 1-D array of at least two values")
    if bits.dtype.kind not in "biuf" or not np.all(np.isfinite(bits)):
        raise ValueError("bits: not finite numbers")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits: every value must be +1 or -1")
    return record_sndr(bits, periods, band_hz, fs)[0]
