"""Coherent DFT of a periodic transient record: harmonic amplitudes, THD, gain.

The record y(t) is resampled uniformly over the last `periods` whole periods of f0 (no window,
since the span is an integer number of periods) and the DFT bins at m·periods give the peak
amplitude of harmonic m:

    A_m = (2/N) · |Σ_n y_n · exp(-j·2π·m·periods·n/N)|

    THD = 20·log10( sqrt(Σ_{m=2..5} A_m²) / A_1 )   in dBc
"""
import numpy as np
from scipy.interpolate import CubicSpline


def record(t, y, least=4):
    """A time record as float arrays: equal 1-D, at least `least` points, finite, time rising."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.size != y.size or t.size < least:
        raise ValueError(f"time and signal must be equal 1-D records of at least {least} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, y


def harmonics(t, y, f0, periods, n_harm=5, points_per_period=256):
    t, y = record(t, y)
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("need f0 > 0 and a whole number of periods")
    span = periods / f0
    t1 = t[-1]
    t0 = t1 - span
    if t0 < t[0] - 1e-15:
        raise ValueError(f"record is shorter than {periods} periods of {f0} Hz")
    n = int(periods * points_per_period)
    ts = t0 + np.arange(n) * (span / n)
    ys = np.interp(ts, t, y)
    spec = np.fft.rfft(ys) / n
    amps = np.array([2.0 * abs(spec[m * int(periods)]) for m in range(1, n_harm + 1)])
    return {"dc": float(spec[0].real), "amps": amps}


def thd_dbc(amps):
    a = np.asarray(amps, dtype=float)
    if a.size < 2 or not np.all(np.isfinite(a)) or not a[0] > 0:
        raise ValueError("need a positive fundamental and at least one harmonic")
    return float(20.0 * np.log10(np.sqrt(np.sum(a[1:] ** 2)) / a[0]))


def lines(t, y, fres, freqs, points=4096, resample="linear", with_dc=False):
    """Peak amplitudes of the lines at `freqs` (Hz, each a whole multiple of fres) in a record
    whose last 1/fres seconds hold whole periods of every one of them: the record is resampled
    uniformly over that span (no window) and each line read at its DFT bin f/fres. The
    resampling is linear, or a cubic spline through the record's points in the span (for
    records sampled at uneven times, where linear interpolation leaves its own products); with
    with_dc, the span's mean is returned beside the amplitudes."""
    t, y = record(t, y, least=8 if resample == "spline" else 4)
    if fres <= 0:
        raise ValueError("need fres > 0")
    if resample not in ("linear", "spline"):
        raise ValueError(f"unknown resampling {resample!r}")
    bins = []
    for f in freqs:
        k = f / fres
        if f <= 0 or abs(k - round(k)) > 1e-6:
            raise ValueError(f"{f} Hz is not a whole multiple of {fres} Hz")
        bins.append(int(round(k)))
    if 2 * max(bins) >= points:
        raise ValueError("too few points for the highest line")
    span = 1.0 / fres
    t0 = t[-1] - span
    if t0 < t[0] - 1e-15:
        raise ValueError(f"record is shorter than 1/{fres} Hz")
    ts = t0 + np.arange(points) * (span / points)
    if resample == "spline":
        keep = t >= t0 - 4 * (span / points)
        ys = CubicSpline(t[keep], y[keep])(ts)
    else:
        ys = np.interp(ts, t, y)
    spec = np.fft.rfft(ys) / points
    amps = np.array([2.0 * abs(spec[k]) for k in bins])
    return (amps, float(spec[0].real)) if with_dc else amps
