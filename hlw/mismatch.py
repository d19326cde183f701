"""Inversion-level mismatch model of the M-2M ladder, and the ladder's linearity and stored charge.

From "All-MOSFET M-2M Digital-to-Analog Converter for Operation with Very Low Supply Voltage"
(master's thesis, 2015):

  Section 3.1, Eq. 3.3  sigma^2(ID)/ID^2 = 1/(W*L) * [Noi/N*^2 * ln((1+if)/(1+ir))/(if - ir) + B^2]
  Section 3.2           a series-parallel group of identical units acts as one unit
  Section 3.4           levels along the ladder (hlw.uicm), and the small-signal propagation of
                        each unit's current error through the current divisions (Eq. 2.2)
  Sections 3.5 to 3.7   sigma of the INL against unit area, by a Monte Carlo of that linear model

Pelgrom's law for comparison: sigma(ID)/ID = (gm/ID)*sigma(VT) (+) sigma(beta), with
sigma(VT) = AVT/sqrt(WL) and sigma(beta) = Abeta/sqrt(WL).

Units: areas in um^2, so Noi/N*^2 is in um^2 and B in um (a fraction times um); both are
printed in percent (%^2*um^2 and %*um). Currents of the linear ladder are in units of Iin.

The ladder is the one of ip/hlw_ladder.sp: node n_k feeds leg k (V unit n_k -> a_k, then a
switch pair a_k -> xo and a_k -> xb), the series unit joins n_(k+1) to n_k, the termination at
n7 is a V unit and a switch pair whose xb side is always on. Leg 0, at n0, is the MSB (bit 7).
In the pseudo-potential u = (i - ir)/(if - ir) of Eq. 3.1 every unit is the same linear
conductance, so the ladder is a linear network; each unit's mismatch is a current source
eps*I0 in parallel with it (its error at fixed terminal potentials), drawn from Eq. 3.3 at the
unit's own levels (Eq. 3.5 to 3.7).
"""

import functools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import nnls

from hlw import uicm

BITS = 8
CODES = 2 ** BITS

# The kit's own mismatch figures for sg13_lv NMOS (its mismatch library: sigma of delvto and
# of the mobility factor per sqrt(area)), for the Pelgrom comparison.
KIT_AVT = 3.9e-3  # V*um
KIT_ABETA = 0.005  # um (0.5 %*um)


@dataclass(frozen=True)
class Law:
    """Eq. 3.3 parameters: noi_term = Noi/N*^2 (um^2), b = B_ISQ (um)."""

    noi_term: float
    b: float


@dataclass(frozen=True)
class PelgromLaw:
    """Pelgrom's law: AVT (V*um) and Abeta (um); gm/ID from Eq. 3.1 and 3.2 at the levels."""

    avt: float
    abeta: float


# Fitted by hlw.mismatch_bench (200 units a point, 7 points of (if, ir), kit mismatch
# sections, seed 1) at each corner; printed there as fit_noi_term and fit_b_pct.
LAWS = {
    "typ": Law(noi_term=154.0e-4, b=0.550e-2),
    "slow_cold": Law(noi_term=250.0e-4, b=0.568e-2),
    "fast_hot": Law(noi_term=114.7e-4, b=0.578e-2),
}

# Operating point of the ladder (the design notes, "Operating point"): input potential vin,
# drop dv = vx - vin, the conveyors' line offset sigma(delta), and how many of the top
# sections build each unit as a 2x2 group of units.
OPERATING_POINT = {"vin": 0.14, "dv": 0.20, "sigma_delta": 0.3e-3, "grouped": 0, "iin": 10e-6}


def _finite(*values):
    for value in values:
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError("inputs must be finite numbers, not empty or NaN")


# ---- Section 3.1, Eq. 3.3 -------------------------------------------------------------------

def level_term(i_f, i_r):
    """ln((1 + if)/(1 + ir))/(if - ir) of Eq. 3.3; 1/(1 + i) where if = ir."""
    _finite(i_f, i_r)
    i_f, i_r = np.broadcast_arrays(np.asarray(i_f, float), np.asarray(i_r, float))
    if np.any(i_f < 0) or np.any(i_r < 0):
        raise ValueError("inversion levels are not negative")
    span = i_f - i_r
    close = np.abs(span) < 1e-9 * (1.0 + i_f)
    safe = np.where(close, 1.0, span)
    return np.where(close, 1.0 / (1.0 + 0.5 * (i_f + i_r)), np.log1p(span / (1.0 + i_r)) / safe)


def sigma2_wl(law, i_f, i_r):
    """sigma^2(ID)/ID^2 * WL of Eq. 3.3 (um^2)."""
    return law.noi_term * level_term(i_f, i_r) + law.b ** 2


def sigma_rel(law, i_f, i_r, wl):
    """sigma(ID)/ID of one device of area wl (um^2), Eq. 3.3."""
    _finite(wl)
    if np.any(np.asarray(wl) <= 0):
        raise ValueError("an area is positive")
    return np.sqrt(sigma2_wl(law, i_f, i_r) / wl)


def pelgrom_sigma_rel(gm_id, wl, avt=KIT_AVT, abeta=KIT_ABETA):
    """Pelgrom: sigma(ID)/ID = (gm/ID)*AVT/sqrt(WL) (+) Abeta/sqrt(WL)."""
    _finite(gm_id, wl)
    return np.sqrt(((np.asarray(gm_id) * avt) ** 2 + abeta ** 2) / np.asarray(wl))


def fit_law(i_f, i_r, wl, measured):
    """Least squares of Eq. 3.3 to measured sigma(ID)/ID, linear in Noi/N*^2 and B^2 (both
    held non-negative), each point weighed by its own size (relative error)."""
    _finite(i_f, i_r, wl, measured)
    measured = np.asarray(measured, float)
    if measured.size < 2 or np.any(measured <= 0):
        raise ValueError("the fit needs two or more positive sigmas")
    target = measured ** 2 * wl
    basis = np.column_stack([level_term(i_f, i_r), np.ones_like(target)]) / target[:, None]
    (noi_term, b2), _ = nnls(basis, np.ones_like(target))
    return Law(float(noi_term), float(math.sqrt(b2)))


def fit_pelgrom(gm_id, wl, measured):
    """Least squares of Pelgrom's law (AVT, Abeta) to the same points, as fit_law."""
    _finite(gm_id, wl, measured)
    measured = np.asarray(measured, float)
    if measured.size < 2 or np.any(measured <= 0):
        raise ValueError("the fit needs two or more positive sigmas")
    target = measured ** 2 * wl
    basis = np.column_stack([np.asarray(gm_id, float) ** 2, np.ones_like(target)]) / target[:, None]
    (avt2, abeta2), _ = nnls(basis, np.ones_like(target))
    return math.sqrt(avt2), math.sqrt(abeta2)


def rms_error_pct(predicted, measured):
    """rms of predicted/measured - 1 over the points, in percent."""
    _finite(predicted, measured)
    return 100.0 * float(np.sqrt(np.mean((np.asarray(predicted) / np.asarray(measured) - 1.0) ** 2)))


# ---- The ladder as a linear network (Section 3.4) --------------------------------------------

@dataclass
class Device:
    """One unit device: source node s (the n0 side), drain node d, and what it is in the ladder."""

    name: str
    s: str
    d: str
    leg: int = -1        # section number, -1 for the termination
    switch: str = ""     # "o" (to xo), "b" (to xb), "" for V and series units


@dataclass
class Ladder:
    """The 8-bit ladder of ip/hlw_ladder.sp; the top `grouped` sections build each of their
    four units as a 2x2 group (two in series, two such in parallel: same W/L, four times the
    area, Section 3.2)."""

    grouped: int = 0
    devices: list = field(default_factory=list)

    def __post_init__(self):
        if not 0 <= self.grouped <= BITS:
            raise ValueError("grouped counts sections, 0 to 8")
        units = []
        for k in range(BITS):
            units += [(f"V{k}", f"n{k}", f"a{k}", k, ""), (f"SO{k}", f"a{k}", "xo", k, "o"),
                      (f"SB{k}", f"a{k}", "xb", k, "b")]
            if k < BITS - 1:
                units.append((f"M{k}", f"n{k}", f"n{k + 1}", k, ""))
        units += [("VT", "n7", "at", -1, ""), ("SOT", "at", "xo", -1, "off"), ("SBT", "at", "xb", -1, "on")]
        for name, s, d, leg, switch in units:
            if 0 <= leg < self.grouped:
                for branch in "pq":
                    mid = f"{name}.{branch}"
                    self.devices.append(Device(f"{name}.{branch}1", s, mid, leg, switch))
                    self.devices.append(Device(f"{name}.{branch}2", mid, d, leg, switch))
            else:
                self.devices.append(Device(name, s, d, leg, switch))
        nodes = dict.fromkeys(n for dev in self.devices for n in (dev.s, dev.d))
        self.free = [n for n in nodes if n not in ("xo", "xb")]
        self.index = {n: k for k, n in enumerate(self.free)}
        self.area = np.array([1.0] * len(self.devices))  # in units of one unit's WL

    def on(self, code):
        """Which devices conduct at this code (b7 is the MSB and drives leg 0)."""
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise ValueError("a code is an integer 0 to 255")
        mask = []
        for dev in self.devices:
            if dev.switch in ("o", "b"):
                bit = (code >> (BITS - 1 - dev.leg)) & 1
                mask.append(bool(bit) == (dev.switch == "o"))
            else:
                mask.append(dev.switch != "off")
        return np.array(mask)

    def _incidence(self):
        a_free = np.zeros((len(self.devices), len(self.free)))
        a_line = np.zeros((len(self.devices), 2))
        for j, dev in enumerate(self.devices):
            for node, sign in ((dev.s, 1.0), (dev.d, -1.0)):
                if node in self.index:
                    a_free[j, self.index[node]] = sign
                else:
                    a_line[j, ("xo", "xb").index(node)] = sign
        return a_free, a_line

    def response(self, code):
        """Linear response at one code, in units of Iin with the lines at u = 0.

        Returns (u, i0, iout0, d_iout_d_j, d_iout_d_uxo): node potentials, device currents, the
        output current, its derivative against a current source J_j across each device (s to
        d), and against the potential u of line xo.
        """
        a_free, a_line = self._incidence()
        g = self.on(code).astype(float)
        lap = a_free.T @ (g[:, None] * a_free)
        idle = np.diag(lap) == 0  # inner nodes of a grouped switch that is off
        lap[idle, idle] = 1.0
        b = np.zeros(len(self.free))
        b[self.index["n0"]] = 1.0
        u = np.linalg.solve(lap, b)
        i0 = g * (a_free @ u)
        out = -a_line[:, 0]  # devices whose drain is xo
        # dIout/dJ: J adds -A_f^T J to the node equations and J to the device current.
        sens = np.linalg.solve(lap, a_free.T)  # du/dJ = -sens
        d_iout_d_j = out @ (np.eye(len(self.devices)) - (g[:, None] * a_free) @ sens) * g
        du_dx = -np.linalg.solve(lap, a_free.T @ (g * a_line[:, 0]))
        d_iout_d_uxo = out @ (g * (a_free @ du_dx + a_line[:, 0]))
        return u, i0, float(out @ i0), d_iout_d_j, float(d_iout_d_uxo)

    def levels(self, i_f, i_r):
        """(i_s, i_d) of every device from the nominal network at a code at which it conducts:
        code 255 (which puts every node at its Eq. 3.5 to 3.7 level; those potentials do not
        depend on the code), and code 0 for the switches to xb. The inner nodes of a grouped
        switch sit at their levels only while the group conducts (at code 255 a group to xb
        is off and its inner nodes float)."""
        on_full = self.on(CODES - 1)
        u_full, u_zero = self.response(CODES - 1)[0], self.response(0)[0]

        def pot(n, u):
            return 0.0 if n in ("xo", "xb") else u[self.index[n]]

        i_s, i_d = [], []
        for j, dev in enumerate(self.devices):
            u = u_full if on_full[j] or dev.switch == "off" else u_zero
            i_s.append(i_r + (i_f - i_r) * pot(dev.s, u))
            i_d.append(i_r + (i_f - i_r) * pot(dev.d, u))
        return np.array(i_s), np.array(i_d)


@dataclass
class Sensitivity:
    """For every code: the nominal output, the output's change per relative error of each
    device (S[c, j] = dIout/dJ_j * I0_j), and per unit of line-xo potential (D[c])."""

    iout0: np.ndarray
    s: np.ndarray
    d: np.ndarray


@functools.lru_cache(maxsize=None)
def _sensitivity(grouped):
    return sensitivity(Ladder(grouped))


def sensitivity(ladder):
    iout0, s, d = np.zeros(CODES), np.zeros((CODES, len(ladder.devices))), np.zeros(CODES)
    for code in range(CODES):
        _, i0, iout0[code], d_j, d[code] = ladder.response(code)
        s[code] = d_j * i0
    return Sensitivity(iout0, s, d)


def iout_codes(sens, eps, e_line=0.0):
    """Iout (units of Iin) at every code for relative device errors eps (..., devices) and a
    line offset e_line = (potential of xo in u) (...)."""
    _finite(eps, e_line)
    eps = np.asarray(eps, float)
    if eps.shape[-1] != sens.s.shape[1]:
        raise ValueError(f"eps needs {sens.s.shape[1]} devices on its last axis")
    return sens.iout0 + eps @ sens.s.T + np.asarray(e_line, float)[..., None] * sens.d


# ---- INL, DNL, worst of a run ---------------------------------------------------------------

def _codes(iout):
    iout = np.asarray(iout, float)
    if iout.ndim == 0 or iout.shape[-1] != CODES:
        raise ValueError(f"an output needs {CODES} codes on its last axis")
    _finite(iout)
    return iout


def end_point_inl(iout):
    """End-point INL (LSB) at every code: the line through codes 0 and 255 is the reference."""
    iout = _codes(iout)
    lsb = (iout[..., -1] - iout[..., 0]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ValueError("the output does not rise from code 0 to 255")
    return (iout - iout[..., :1]) / lsb[..., None] - np.arange(CODES)


def dnl(iout):
    """DNL (LSB) of the 255 steps; element k is the step from code k to k + 1, so the step
    into code 128 (the major carry) is element 127."""
    iout = _codes(iout)
    lsb = (iout[..., -1] - iout[..., 0]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ValueError("the output does not rise from code 0 to 255")
    return np.diff(iout, axis=-1) / lsb[..., None] - 1.0


def worst(values, axis=-1):
    """|max| over an axis (codes or steps, or the samples of a run)."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError("nothing to take the worst of")
    _finite(values)
    return np.max(np.abs(values), axis=axis)


def worst_of_runs(per_sample, run=30):
    """The worst of each run of `run` samples (per_sample: each sample's own worst)."""
    per_sample = np.asarray(per_sample, float)
    if per_sample.ndim != 1 or per_sample.size < run or run < 1:
        raise ValueError(f"need one value a sample and at least {run} samples")
    _finite(per_sample)
    whole = per_sample.size // run * run
    return worst(per_sample[:whole].reshape(-1, run), axis=1)


# ---- The ladder's prediction at an operating point -------------------------------------------

@dataclass
class Point:
    """Where the ladder works: a corner's unit, unit W and L (um), Iin (A), dv (V)."""

    unit: uicm.Unit
    law: Law
    w: float
    l: float
    iin: float
    dv: float
    sigma_delta: float = 0.0
    grouped: int = 0

    def levels(self):
        return uicm.ladder_levels(self.unit, self.w, self.l, self.iin, self.dv)


def device_sigmas(point, ladder):
    """sigma of each device's relative current error at its own levels (Eq. 3.3)."""
    i_f, i_r = point.levels()
    i_s, i_d = ladder.levels(i_f, i_r)
    wl = point.w * point.l
    if isinstance(point.law, PelgromLaw):
        return pelgrom_sigma_rel(uicm.gm_over_id(point.unit, i_s, i_d), wl, point.law.avt, point.law.abeta)
    return sigma_rel(point.law, i_s, i_d, wl)


def line_offset_gain(point):
    """Potential of line xo in u per volt of offset delta = V(xo) - V(xb):
    -(di/dV at ir)/(if - ir). In strong inversion this is -share/dv, share = 2*sqrt(ir)/(sqrt(if)+sqrt(ir))."""
    i_f, i_r = point.levels()
    return -uicm.di_dv(point.unit, i_r) / (i_f - i_r)


def inl_dnl_sigma(point, code=128):
    """Linear (first-order) sigma of the signed end-point INL at `code` and of the DNL of the
    step into `code`, in LSB: (units alone, line offset alone, both)."""
    ladder = Ladder(point.grouped)
    sens = _sensitivity(point.grouped)
    sig = device_sigmas(point, ladder)
    n = CODES - 1
    # INL(c) = 256*(dI(c) - dI(0)) - c*256/255*(dI(255) - dI(0)), to first order.
    inl_row = 256.0 * (sens.s[code] - sens.s[0]) - code * 256.0 / n * (sens.s[-1] - sens.s[0])
    inl_d = 256.0 * (sens.d[code] - sens.d[0]) - code * 256.0 / n * (sens.d[-1] - sens.d[0])
    dnl_row = 256.0 * (sens.s[code] - sens.s[code - 1]) - 256.0 / n * (sens.s[-1] - sens.s[0])
    dnl_d = 256.0 * (sens.d[code] - sens.d[code - 1]) - 256.0 / n * (sens.d[-1] - sens.d[0])
    e = abs(line_offset_gain(point)) * point.sigma_delta
    inl_u, dnl_u = float(np.sqrt(np.sum((inl_row * sig) ** 2))), float(np.sqrt(np.sum((dnl_row * sig) ** 2)))
    inl_o, dnl_o = abs(inl_d) * e, abs(dnl_d) * e
    return {"inl_units": inl_u, "inl_offset": inl_o, "inl": math.hypot(inl_u, inl_o),
            "dnl_units": dnl_u, "dnl_offset": dnl_o, "dnl": math.hypot(dnl_u, dnl_o)}


def monte_carlo(point, samples=30000, run=30, seed=1):
    """Monte Carlo of the linear ladder: every device's error from Eq. 3.3 at its levels, and
    the line offset delta. Returns sigma of INL(128) and DNL(128 step), and the 90th
    percentile of the worst of `run` samples of |INL| (256 codes) and |DNL| (255 steps)."""
    ladder = Ladder(point.grouped)
    sens = _sensitivity(point.grouped)
    sig = device_sigmas(point, ladder)
    rng = np.random.default_rng(seed)
    eps = rng.standard_normal((samples, len(ladder.devices))) * sig
    e_line = rng.standard_normal(samples) * point.sigma_delta * line_offset_gain(point)
    iout = iout_codes(sens, eps, e_line)
    inl, steps = end_point_inl(iout), dnl(iout)
    return {"inl128_sigma": float(np.std(inl[:, 128], ddof=1)), "dnl128_sigma": float(np.std(steps[:, 127], ddof=1)),
            "inl_p90": float(np.percentile(worst_of_runs(worst(inl), run), 90)),
            "dnl_p90": float(np.percentile(worst_of_runs(worst(steps), run), 90)),
            "sigma_unit_max": float(np.max(sig))}


# ---- Stored channel charge: the time constant T ----------------------------------------------

def _network(point, code, segments, cinv):
    """The ladder at one code as an RC network in the level variable i: conductances g (A per
    unit of i) between nodes, and the channel's |dQ/di| at each node (C per unit of i)."""
    unit, w, l = point.unit, point.w, point.l
    i_f, i_r = point.levels()
    ladder = Ladder(point.grouped)
    i_s, i_d = ladder.levels(i_f, i_r)
    on = ladder.on(code)
    names = {"n0": 0, "xo": 1, "xb": 2}
    edges, caps, area = [], {}, 0.0
    g_seg = unit.isq * w / l * segments
    for j, dev in enumerate(ladder.devices):
        if not on[j]:
            continue
        area += w * l
        chain = [dev.s] + [f"{dev.name}#{k}" for k in range(1, segments)] + [dev.d]
        for k in range(segments):
            level_mid = i_s[j] + (i_d[j] - i_s[j]) * (k + 0.5) / segments
            # UICM: |dQ/di| = n*Cinv*phit*W*L/segments / (2*sqrt(1 + i))
            c_seg = unit.n * cinv * unit.phit * w * l / segments / (2.0 * math.sqrt(1.0 + level_mid))
            a, b = (names.setdefault(n, len(names)) for n in chain[k:k + 2])
            edges.append((a, b, g_seg))
            caps[a] = caps.get(a, 0.0) + 0.5 * c_seg
            caps[b] = caps.get(b, 0.0) + 0.5 * c_seg
    size = len(names)
    gmat, cvec = np.zeros((size, size)), np.zeros(size)
    for a, b, g in edges:
        gmat[a, a] += g
        gmat[b, b] += g
        gmat[a, b] -= g
        gmat[b, a] -= g
    for k, c in caps.items():
        cvec[k] = c
    return gmat, cvec, area


def transfer(point, codes=(32, 128, 255), vg_drive="held", cin=0.5e-12, rsrc=10e6, c_vg=0.0, segments=6,
             freqs=None, cinv=None):
    """Iin to Iout of the ladder with its stored channel charge; the lines are held at fixed
    potential (ideal conveyors), the source is cin || rsrc at n0.

    In the level i every unit is a uniform conductance ISQ*W/L along its channel, and the
    channel holds |dQ/di| = n*Cinv*phit*W*dx/(2*sqrt(1 + i)) (UICM charge q = sqrt(1+i) - 1),
    a function of the local level alone: the ladder is an RC line network in i. A node's
    potential is V = VG/n - (VT/n + phit*F(i)), so with vg held (grounded at AC) the lines
    sit at fixed i and n0 moves by dV = -phit/(2*q)*di. With a high-impedance vg drive the
    gate carries no AC current: its charge Cinv*(n - 1)/n*A*dVG - dQI/n (Gauss's law with the
    depletion charge) plus c_vg*dVG stays constant, and every level, the lines' too, moves by
    2*q/(n*phit)*dVG.

    Returns {code: {t, f_eq, f_3db, h_1mhz, amp_err_lsb}}: T the first moment of Iout/Iin,
    f_eq = 1/(2*pi*T), the -3 dB frequency, |H(1 MHz)/H(0)|, and the 1 MHz amplitude's error
    |256*|Iout/Iin| - code| in LSB (the source's 10 MOhm included).
    """
    unit = point.unit
    cinv = uicm.CINV if cinv is None else cinv
    i_f, i_r = point.levels()
    q_f, q_r = uicm.charge_q(i_f), uicm.charge_q(i_r)
    dv_di = unit.phit / (2.0 * q_f)  # |dV/di| at n0
    freqs = np.logspace(4, 9, 201) if freqs is None else np.asarray(freqs, float)
    out = {}
    for code in codes:
        gmat, cvec, area = _network(point, code, segments, cinv)
        size = gmat.shape[0]
        free = [k for k in range(size) if k not in (1, 2)]
        hiz = vg_drive == "hiz"
        if vg_drive not in ("held", "hiz"):
            raise ValueError("vg_drive is 'held' or 'hiz'")

        def solve(s):
            # unknowns: di at the free nodes, then dVG (hiz); the lines follow dVG.
            dim = len(free) + hiz
            a = np.zeros((dim, dim), complex)
            rhs = np.zeros(dim, complex)
            y = gmat + s * np.diag(cvec)
            line_per_vg = 2.0 * q_r / (unit.n * unit.phit)
            for row, k in enumerate(free):
                a[row, :len(free)] = y[k, free]
                if hiz:
                    a[row, -1] = (y[k, 1] + y[k, 2]) * line_per_vg
            # the source at n0: (s*cin + 1/rsrc)*dV0, dV0 = dVG/n - dv_di*di0
            a[0, 0] += (s * cin + 1.0 / rsrc) * dv_di
            rhs[0] = 1.0
            if hiz:
                a[0, -1] -= (s * cin + 1.0 / rsrc) / unit.n
                # gate charge: Cinv*(n-1)/n*A*dVG + c_vg*dVG + (1/n)*sum(c*di) = 0
                a[-1, :len(free)] = cvec[free] / unit.n
                a[-1, -1] = cinv * (unit.n - 1.0) / unit.n * area + c_vg + (cvec[1] + cvec[2]) / unit.n * line_per_vg
            x = np.linalg.solve(a, rhs)
            di = np.zeros(size, complex)
            di[free] = x[:len(free)]
            if hiz:
                di[1] = di[2] = x[-1] * line_per_vg
            # current delivered by the xo line: what its segments carry, less its own charging
            return -(y[1] @ di)

        h0 = solve(0.0)
        w_low = 2.0 * math.pi * 1e3
        t1 = float(-np.imag(solve(1j * w_low)) / (w_low * np.real(h0)))
        mags = np.array([abs(solve(2j * math.pi * f)) for f in freqs]) / abs(h0)
        below = np.nonzero(mags < math.sqrt(0.5))[0]
        f3 = math.inf
        if below.size and below[0] > 0:
            k = below[0]
            f3 = float(np.exp(np.interp(0.5 * math.log(2.0), -np.log(mags[k - 1:k + 1]), np.log(freqs[k - 1:k + 1]))))
        h_1m = abs(solve(2j * math.pi * 1e6))
        out[code] = {"t": t1, "f_eq": 1.0 / (2.0 * math.pi * t1), "f_3db": f3, "h_1mhz": float(h_1m / abs(h0)),
                     "amp_err_lsb": float(abs(CODES * h_1m - code))}
    return out


def gate_levels(point, vin):
    """vg = VT + n*vin + n*phit*F(if) (Eq. 3.2 at n0), V."""
    i_f, _ = point.levels()
    return float(uicm.gate_voltage(point.unit, i_f, vin))


# ---- The operating-point study (python3 -m hlw.mismatch) -------------------------------------

CANDIDATES = {
    "first cut": {"w": 8.0, "l": 8.0, "dv": 0.20, "vin": 0.14, "grouped": 0},
    "second cut (chosen)": {"w": 6.4, "l": 12.8, "dv": 0.20, "vin": 0.14, "grouped": 0},
    "on the bound (tried, not kept)": {"w": 5.76, "l": 12.8, "dv": 0.20, "vin": 0.14, "grouped": 0},
    "tapered (tried, not kept)": {"w": 3.6, "l": 6.4, "dv": 0.20, "vin": 0.14, "grouped": 3},
}
LIMITS = {"inl_p90": 0.7, "dnl_p90": 0.72, "pole_mhz": 15.0, "vg_max": 1.08 - 0.2, "vg_min": 0.25}


def study(name, cand, samples=30000, sigma_delta=OPERATING_POINT["sigma_delta"]):
    """Print every figure of the operating point's rows for one candidate."""
    w, l, dv, vin, grouped = (cand[k] for k in ("w", "l", "dv", "vin", "grouped"))
    print(f"{name}: unit W/L = {w:g}u/{l:g}u (WL {w * l:g} um^2), dV = {dv:g} V, vin = {vin:g} V, "
          f"2x2 groups in the top {grouped} section(s), sigma(delta) = {sigma_delta * 1e3:g} mV")
    print(f"  {'corner':9} {'Iin/uA':>6} {'if':>7} {'ir':>7} {'sINL128':>8} {'(delta)':>8} {'sDNL128':>8} "
          f"{'INL p90':>8} {'DNL p90':>8} {'vg/V':>6}   (p90: worst of 30, 90th percentile, LSB)")
    for corner in ("typ", "slow_cold", "fast_hot"):
        for iin in (0.2e-6, 10e-6, 20e-6):
            point = Point(uicm.CORNERS[corner], LAWS[corner], w, l, iin, dv, sigma_delta, grouped)
            i_f, i_r = point.levels()
            sig, mc = inl_dnl_sigma(point), monte_carlo(point, samples=samples)
            print(f"  {corner:9} {iin * 1e6:6.1f} {i_f:7.2f} {i_r:7.3f} {sig['inl']:8.3f} {sig['inl_offset']:8.3f} "
                  f"{sig['dnl']:8.3f} {mc['inl_p90']:8.2f} {mc['dnl_p90']:8.2f} {gate_levels(point, vin):6.3f}")
    for corner in ("typ", "slow_cold", "fast_hot"):
        point = Point(uicm.CORNERS[corner], LAWS[corner], w, l, 10e-6, dv, sigma_delta, grouped)
        for drive in ("held", "hiz"):
            t = transfer(point, vg_drive=drive, freqs=np.logspace(5, 8.5, 141))
            print(f"  T {corner:9} vg {drive:4}: " + "  ".join(
                f"code {c}: f_eq {v['f_eq'] / 1e6:5.2f} MHz, f_3dB {v['f_3db'] / 1e6:5.2f} MHz, 1 MHz amplitude error "
                f"{v['amp_err_lsb']:5.2f} LSB" for c, v in t.items()))


if __name__ == "__main__":
    for label, candidate in CANDIDATES.items():
        study(label, candidate)
