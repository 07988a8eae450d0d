"""Harmonic distortion of a periodic record by a rectangular-window FFT (architecture,
"Measurement definitions", thd).

The record's last whole periods of the stated frequency are resampled by a cubic spline
onto a uniform grid of a power-of-two count of points. With the window coherent, the
fundamental lies in bin `periods` and harmonic k in bin k * periods; every other bin
holds only what is not periodic in the fundamental (an unsettled transient, a frequency
that does not fit the window, numerical error), and a record with too much there is
refused rather than measured.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

POINTS = 4096            # uniform samples over the analysed periods
HIGHEST = 5              # harmonics 2 to 5
MIN_PER_PERIOD = 200     # simulator samples a period before resampling
SPUR_LIMIT_DB = -100.0   # power between the harmonics' bins, relative to the fundamental
FLOOR_DB = -300.0        # a level below this reads this (a pure synthetic sine)


class SpectrumError(ValueError):
    """A record from which no distortion figure can be taken."""


def check_record(t, y):
    """t and y as float arrays; raise unless t strictly rises and both are finite and as long."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.ndim != 1 or len(t) < 4:
        raise SpectrumError("a record needs at least four samples")
    if y.shape != t.shape:
        raise SpectrumError(f"{len(y)} values against {len(t)} times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise SpectrumError("the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SpectrumError("time does not strictly rise")
    return t, y


def uniform(t, y, start, stop, points=POINTS):
    """y at start + k (stop - start) / points, k = 0 .. points - 1, by a cubic spline."""
    t, y = check_record(t, y)
    if points < 2 or points & (points - 1):
        raise SpectrumError(f"{points} points is not a power of two")
    if not t[0] <= start < stop <= t[-1]:
        raise SpectrumError(f"{start:.6g} to {stop:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return CubicSpline(t, y)(grid)


@dataclass
class Distortion:
    amplitude: float     # peak amplitude of the fundamental
    levels: dict         # {k: harmonic k in dB relative to the fundamental}
    spur_db: float       # power outside DC and the harmonics' bins, dB relative to the fundamental
    thd_db: float        # harmonics 2 .. highest together, dB relative to the fundamental


def distortion(t, y, frequency, periods=2, highest=HIGHEST, points=POINTS, spur_limit_db=SPUR_LIMIT_DB):
    """The distortion of the last `periods` periods of the record."""
    t, y = check_record(t, y)
    if periods < 2 or int(periods) != periods:
        raise SpectrumError(f"{periods} periods: at least two whole ones are needed to see a window that "
                            "does not fit the signal")
    periods = int(periods)
    if highest < 2 or highest * periods >= points // 2:
        raise SpectrumError(f"harmonic {highest} does not fit {points} points over {periods} periods")
    span = periods / frequency
    stop = t[-1]
    start = stop - span
    if start < t[0] - 1e-9 * span:
        raise SpectrumError(f"the record spans {stop - t[0]:.6g} s, shorter than {periods} periods "
                            f"of {frequency:.6g} Hz")
    start = max(start, t[0])
    taken = np.count_nonzero(t >= start)
    if taken < MIN_PER_PERIOD * periods:
        raise SpectrumError(f"{taken} samples over {periods} periods, fewer than {MIN_PER_PERIOD} a period")

    spectrum = np.fft.rfft(uniform(t, y, start, stop, points))
    power = np.abs(spectrum) ** 2
    fundamental = power[periods]
    if not fundamental > 0 or fundamental < power[1:].max():
        raise SpectrumError(f"the largest line is not at {frequency:.6g} Hz")
    floor = 10 ** (FLOOR_DB / 10)
    between = np.ones(len(power), dtype=bool)
    between[::periods] = False
    spur = 10 * np.log10(max(power[between].sum() / fundamental, floor))
    if spur > spur_limit_db:
        raise SpectrumError(f"power between the harmonics is {spur:.1f} dB of the fundamental (limit "
                            f"{spur_limit_db:g} dB): the record is not periodic in {periods} periods of "
                            f"{frequency:.6g} Hz (unsettled, or the window does not fit)")
    ratios = {k: power[k * periods] / fundamental for k in range(2, highest + 1)}
    levels = {k: 10 * np.log10(max(ratio, floor)) for k, ratio in ratios.items()}
    total = 10 * np.log10(max(sum(ratios.values()), floor))
    return Distortion(2 * abs(spectrum[periods]) / points, levels, spur, total)
