"""Loop gain from a double injection at one break of the loop, and its phase margin.

At the break, node A is the driving side (an amplifier's output) and node B the driven side.
A probe voltage source v_t (+ at B, - at A) and a probe current source i_t into A are run one at
a time (Middlebrook's double injection, which holds for a loop that is not unilateral):

    voltage run (v_t = 1, i_t = 0):  T_v = -v_A / v_B = -V1 / (V1 + 1)
    current run (v_t = 0, i_t = 1):  T_i = -i_returned / i_forward = (1 - I2) / I2
    T = (T_v·T_i - 1) / (T_v + T_i + 2)

where V1 is v(A) in the voltage run and I2 the current through the probe from A to B in the
current run. T is positive and large at low frequency for negative feedback; the phase margin is
180° + ∠T at the frequency where |T| falls through 1.
"""
import numpy as np


def loop_gain(v1, i2):
    v1 = np.asarray(v1, dtype=complex)
    i2 = np.asarray(i2, dtype=complex)
    if v1.shape != i2.shape or v1.size == 0:
        raise ValueError("the two runs must give records of one length")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(i2))):
        raise ValueError("loop-gain records hold NaN or infinity")
    tv = -v1 / (v1 + 1.0)
    ti = (1.0 - i2) / i2
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(f, t):
    """Phase margin (deg) and unity-gain frequency (Hz) of loop gain t over frequencies f.

    The first crossing of |T| through 1 from above counts. A loop whose gain never exceeds 1
    or never falls below 1 over the sweep has no margin to report: that raises.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.shape != t.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("need increasing frequencies, one per loop-gain value")
    mag = np.abs(t)
    if not t[0].real > 0:
        raise ValueError("loop gain is not positive at the lowest frequency: the loop is not negative feedback there")
    if not mag[0] > 1.0:
        raise ValueError(f"loop gain is {mag[0]:.3g} at the lowest frequency: no crossover to judge")
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below 1 over the sweep")
    k = below[0]
    # interpolate in log f and log |T| between points k-1 and k
    lf = np.log10(f[k - 1:k + 1])
    lm = np.log10(mag[k - 1:k + 1])
    x = (0.0 - lm[0]) / (lm[1] - lm[0])
    ugf = 10 ** (lf[0] + x * (lf[1] - lf[0]))
    ph = np.unwrap(np.angle(t[:k + 1]))
    ph_c = ph[k - 1] + x * (ph[k] - ph[k - 1])
    # refer the phase to the low-frequency value (0 for negative feedback with T > 0)
    ph_c -= 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    return float(180.0 + np.degrees(ph_c)), float(ugf)
