"""Static linearity of the weight: end-point INL and DNL in LSB.

The weight's transfer is Iout(code) for code = 0 .. 255. The end-point line runs through
Iout(0) and Iout(255); one LSB is the step of that line, (Iout(255) - Iout(0)) / 255.

    INL(k) = (Iout(k) - Iout(0)) / LSB - k
    DNL(k) = (Iout(k+1) - Iout(k)) / LSB - 1,   k = 0 .. 254
"""
import numpy as np

CODES = 256


def _currents(iout):
    i = np.asarray(iout, dtype=float)
    if i.ndim != 1 or i.size != CODES:
        raise ValueError(f"need {CODES} output currents, one per code; got shape {i.shape}")
    if not np.all(np.isfinite(i)):
        raise ValueError("output currents hold NaN or infinity")
    if not i[-1] > i[0]:
        raise ValueError("full scale is not positive: Iout(255) <= Iout(0) (swapped output or sign?)")
    return i


def lsb(iout):
    i = _currents(iout)
    return (i[-1] - i[0]) / (CODES - 1)


def inl(iout):
    i = _currents(iout)
    return (i - i[0]) / lsb(i) - np.arange(CODES)


def dnl(iout):
    i = _currents(iout)
    return np.diff(i) / lsb(i) - 1.0


def worst(values):
    """The value of largest magnitude, returned as its magnitude."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("no finite values to take the worst of")
    return float(np.max(np.abs(v)))


def summary(iout):
    """Figures of the dc bench: |INL| and |DNL| worst, and the signed INL at code 128."""
    e = inl(iout)
    return {
        "inl_lsb": worst(e),
        "dnl_lsb": worst(dnl(iout)),
        "inl_mid_lsb": float(e[128]),
    }
