"""Reference spur measurements."""

import numpy as np

SAMPLES_PER_PERIOD = 64


def tone(time, signal, frequency: float, start: float | None = None) -> complex:
    """Complex amplitude (peak, cosine phase) of one tone over whole periods of it.

    The record from start (default its first sample) is cut to the largest whole number of
    periods, resampled evenly, and the tone's own bin of the FFT is read. A linear drift is taken
    out first, because a ramp over the record leaks into every bin.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly and the signal must be finite")
    if frequency <= 0:
        raise ValueError("frequency must be positive")

    # Cut to whole periods
    begin = time[0] if start is None else float(start)
    if begin < time[0]:
        raise ValueError(f"start {begin:g} s lies before the record")
    period = 1 / frequency
    periods = int(np.floor((time[-1] - begin) / period * (1 + 1e-9)))
    if periods < 1:
        raise ValueError(f"the record holds no whole period of {frequency:g} Hz")

    # Resample evenly and remove the drift between the ends of the whole periods
    span = periods * period
    count = periods * SAMPLES_PER_PERIOD
    grid = begin + np.arange(count) * (span / count)
    even = np.interp(grid, time, signal)
    slope = (np.interp(begin + span, time, signal) - even[0]) / span
    even = even - slope * (grid - begin)

    # Read the tone's bin
    spectrum = np.fft.rfft(even - even.mean())
    return complex(2 * spectrum[periods] / count)


def tone_amplitude(time, signal, frequency: float, start: float | None = None) -> float:
    """Peak amplitude of one tone over whole periods of it."""
    return abs(tone(time, signal, frequency, start))


# Narrowband FM: beta = Kv A / f_ref, and each sideband is J1(beta), about beta / 2
def sideband_dbc(gain_hz_per_v: float, amplitude_v: float, f_ref: float) -> float:
    """Sideband of a VCO whose control carries a tone of amplitude_v at f_ref."""
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    deviation = abs(gain_hz_per_v * amplitude_v)
    if deviation == 0:
        raise ValueError("no modulation: the spur would be minus infinity")
    return float(20 * np.log10(deviation / (2 * f_ref)))


def ref_spur_dbc(paths, f_ref: float) -> float:
    """Reference spur of a VCO with several control paths, each (gain in Hz/V, amplitude in V).

    The peak deviations add as magnitudes, which bounds the spur whatever the phases of the paths.
    """
    paths = list(paths)
    if not paths:
        raise ValueError("no control paths")
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    deviation = sum(abs(gain * amplitude) for gain, amplitude in paths)
    if deviation == 0:
        raise ValueError("no modulation: the spur would be minus infinity")
    return float(20 * np.log10(deviation / (2 * f_ref)))
