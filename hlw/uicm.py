"""All-region (UICM) MOSFET model of the ladder unit, and the inversion levels along the ladder.

Equations from "All-MOSFET M-2M Digital-to-Analog Converter for Operation with Very Low Supply
Voltage" (master's thesis, 2015):

  Section 3.1, Eq. 3.1   ID = ISQ * W/L * (if - ir)
  Section 3.1, Eq. 3.2   VG - VT - n*VS(D) = n*phit * [ln(sqrt(1 + i) - 1) + sqrt(1 + i) - 2]
  Section 3.4, Eq. 3.5 to 3.7  the inversion levels of the ladder's nodes

Voltages are referred to the bulk (vss). ISQ = n*mu*Cox*phit^2/2 is the current per square
(the UICM convention: a quarter of the EKV specific current). The channel charge density is
Q'I = -n*Cox*phit*q with q = sqrt(1 + i) - 1 (UICM), which gives the ladder's stored charge.

The ladder of this cell is driven from the sources' side: its input node n0 (the sources of
the most significant leg) sits at the forward level if, and the lines xo/xb (drains) at the
reverse level ir. Eq. 3.7 is written for a ladder fed at the drains' side; here the roles of
if and ir are exchanged, so node n_k sits at ir + (if - ir)/2^k (Eq. 3.5 and 3.6 applied from
n0 towards the termination).
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import wrightomega

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
COX = 15.4e-15  # F/um^2, sg13_lv gate oxide (tox 2.24 nm)
# Effective inversion capacitance for the channel charge: the kit's gate-to-channel capacitance
# of one 8u/8u unit (source and drain at 0.14 V, typical, 27 C) is 0.75 to 0.81 of
# Cox*WL*q/(1 + q) over i = 2 to 120 (inversion-layer and gate depletion in series with Cox).
CINV = 0.78 * COX


def phit(temp_c):
    """Thermal voltage kT/q (V) at temp_c (Celsius)."""
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


@dataclass(frozen=True)
class Unit:
    """UICM parameters of one sg13_lv NMOS at one corner: VT (V, at VSB = 0), n, ISQ (A)."""

    vt: float
    n: float
    isq: float
    temp_c: float

    @property
    def phit(self):
        return phit(self.temp_c)


# Fitted to ngspice DC sweeps of one W = 8u, L = 8u unit (fit_unit below, run by
# hlw.mismatch_bench at each corner: source at 0.14 V, drain 0.01 to 0.3 V above, gate 0.2 to
# 1.05 V; rms error 4.0 %, 4.2 %, 2.8 %). Printed there as uicm_vt_v, uicm_n, uicm_isq_na.
CORNERS = {
    "typ": Unit(vt=0.1955, n=1.1753, isq=184.8e-9, temp_c=27.0),
    "slow_cold": Unit(vt=0.2639, n=1.1847, isq=169.9e-9, temp_c=-40.0),
    "fast_hot": Unit(vt=0.1294, n=1.1317, isq=179.5e-9, temp_c=85.0),
}


def _check(*values):
    for value in values:
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError("inputs must be finite numbers, not empty or NaN")


def f_level(i):
    """Right side of Eq. 3.2 over n*phit: ln(sqrt(1 + i) - 1) + sqrt(1 + i) - 2."""
    _check(i)
    i = np.asarray(i, dtype=float)
    if np.any(i <= 0):
        raise ValueError("an inversion level is positive")
    q = np.sqrt(1.0 + i) - 1.0
    return np.log(q) + q - 1.0


def level(x):
    """Eq. 3.2 inverted: the inversion level i at x = (VG - VT - n*V)/(n*phit).

    With q = sqrt(1 + i) - 1, Eq. 3.2 reads x = ln(q) + q - 1, so q = omega(x + 1) (the
    Wright omega function, q + ln q = x + 1) and i = q^2 + 2q.
    """
    _check(x)
    q = np.real(wrightomega(np.asarray(x, dtype=float) + 1.0))
    return q * q + 2.0 * q


def level_at(unit, vg, v):
    """Inversion level at a channel end of potential v (source: if, drain: ir), Eq. 3.2."""
    return level((np.asarray(vg) - unit.vt - unit.n * np.asarray(v)) / (unit.n * unit.phit))


def drain_current(unit, w, l, vg, vs, vd):
    """Eq. 3.1: ID = ISQ*W/L*(if - ir), if and ir from Eq. 3.2 (A, drain to source)."""
    return unit.isq * w / l * (level_at(unit, vg, vs) - level_at(unit, vg, vd))


def gate_voltage(unit, i, v):
    """Eq. 3.2 solved for VG: the gate potential that puts level i at a channel end at v."""
    return unit.vt + unit.n * v + unit.n * unit.phit * f_level(i)


def end_voltage(unit, i, vg):
    """Eq. 3.2 solved for VS(D): the channel-end potential of level i under gate vg."""
    return (vg - unit.vt - unit.n * unit.phit * f_level(i)) / unit.n


def gm_over_id(unit, i_f, i_r):
    """Gate transconductance over current from Eq. 3.1 and 3.2 (1/V):
    gm/ID = 2 / (n*phit*(sqrt(1 + if) + sqrt(1 + ir)))."""
    _check(i_f, i_r)
    return 2.0 / (unit.n * unit.phit * (np.sqrt(1.0 + np.asarray(i_f)) + np.sqrt(1.0 + np.asarray(i_r))))


def di_dv(unit, i):
    """|di/dV| at a channel end at level i, from Eq. 3.2: 2*(sqrt(1 + i) - 1)/phit (1/V)."""
    _check(i)
    return 2.0 * (np.sqrt(1.0 + np.asarray(i, dtype=float)) - 1.0) / unit.phit


def ladder_levels(unit, w, l, iin, dv):
    """(if, ir) of the ladder for input current iin and drop dv = vx - vin.

    The whole ladder from n0 to the lines behaves as one unit device, so Eq. 3.1 gives
    if - ir = iin/(ISQ*W/L), and Eq. 3.2 at both ends gives dv = phit*(F(if) - F(ir)).
    """
    _check(iin, dv)
    if iin <= 0 or dv <= 0:
        raise ValueError("iin and dv must be positive")
    span = iin / (unit.isq * w / l)

    def gap(i_r):
        return unit.phit * (f_level(i_r + span) - f_level(i_r)) - dv

    low, high = 1e-12, 1e6
    if gap(low) < 0:
        raise ValueError(f"dv = {dv} V is more than the drop of a saturated ladder at {iin} A")
    i_r = brentq(gap, low, high, xtol=1e-14, rtol=1e-12)
    return i_r + span, i_r


def node_level(k, i_f, i_r):
    """Level of ladder node n_k, Eq. 3.5 to 3.7 with if and ir exchanged (this ladder is fed
    at n0, the sources' side): n_k = ir + (if - ir)/2^k, so n0 = if, n1 = (if + ir)/2 (Eq. 3.5)."""
    return i_r + (i_f - i_r) / 2.0 ** k


def leg_level(k, i_f, i_r):
    """Level of node a_k between the V unit of leg k and its switch: the midpoint of n_k and
    the line (Eq. 3.5 for the leg's two series units)."""
    return 0.5 * (node_level(k, i_f, i_r) + i_r)


def charge_q(i):
    """Normalised channel charge density q = sqrt(1 + i) - 1 (UICM; Q'I = -n*Cox*phit*q)."""
    _check(i)
    return np.sqrt(1.0 + np.asarray(i, dtype=float)) - 1.0


def mean_charge_q(i_s, i_d):
    """Channel average of q for a unit between levels i_s and i_d. The level is linear along
    the channel (Eq. 3.1 at every point), so <q> = [2/3*((1+i)^1.5) - i] over the ends / (i_s - i_d)."""
    _check(i_s, i_d)
    i_s, i_d = np.asarray(i_s, dtype=float), np.asarray(i_d, dtype=float)
    prim = lambda i: 2.0 / 3.0 * (1.0 + i) ** 1.5 - i
    close = np.abs(i_s - i_d) < 1e-9 * (1.0 + np.abs(i_s))
    span = np.where(close, 1.0, i_s - i_d)
    return np.where(close, charge_q(0.5 * (i_s + i_d)), (prim(i_s) - prim(i_d)) / span)


def fit_unit(w, l, vg, vs, vd, current, temp_c, guess=(0.25, 1.25, 2e-7)):
    """Least-squares fit of VT, n and ISQ (Eq. 3.1 and 3.2) to simulated drain currents.

    Fits ln(ID), so every decade of current weighs alike. Returns (Unit, rms error in %).
    """
    _check(vg, vs, vd, current, temp_c)
    vg, vs, vd, current = (np.asarray(a, dtype=float) for a in (vg, vs, vd, current))
    if not (vg.shape == vs.shape == vd.shape == current.shape) or np.any(current <= 0):
        raise ValueError("fit_unit takes equal-length arrays of positive currents")

    def residual(p):
        unit = Unit(p[0], p[1], np.exp(p[2]), temp_c)
        return np.log(drain_current(unit, w, l, vg, vs, vd)) - np.log(current)

    start = [guess[0], guess[1], np.log(guess[2])]
    found = least_squares(residual, start, x_scale=[0.05, 0.05, 0.5])
    unit = Unit(found.x[0], found.x[1], float(np.exp(found.x[2])), temp_c)
    rms_pct = 100.0 * float(np.sqrt(np.mean(np.expm1(residual(found.x)) ** 2)))
    return unit, rms_pct
