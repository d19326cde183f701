"""Figures of the model's linearity record (benches/model_linearity.sp).

    python3 -m hlw.model_linearity FOLDER

For each input current of the record (lin_<Iin in nA>n.dat: Iout, Ioutb and the pin current at
codes 0 .. 255): end-point INL and DNL worst and the signed INL at code 128 (hlw.linearity), the
gain Iout(255)/Iin and how far Iout + Ioutb is from the pin current. From ratio_c128.dat (code
128, the ideal source swept from 0.2 to 20 uA): Iout/Iin at the five currents and its
peak-to-peak over the sweep as % of its value at 10 uA (the ratio bench's figure). Iin is the
ideal source's value, as in every figure of the project.
"""
import sys
from pathlib import Path

import numpy as np

from hlw import linearity, model_card, twotone, wrdata

CURRENTS_NA = (200, 1000, 5000, 10000, 20000)


def _iin(name):
    return wrdata.nano_in_name(name, "lin", "Iin")


def sweep(path):
    """One code sweep: its figures, and INL and DNL by code."""
    r = wrdata.read(path)
    codes = np.rint(r["v-sweep"]).astype(int)
    if not np.array_equal(codes, np.arange(linearity.CODES)):
        raise ValueError(f"{path.name} does not hold codes 0 .. 255 in order")
    iin = _iin(path.name)
    iout, ioutb, ipin = r["iout"], r["ioutb"], r["ipin"]
    fig = linearity.summary(iout)
    fig["gain_fs"] = float(iout[-1] / iin)
    fig["sum_err_pct"] = float(100 * np.max(np.abs((iout + ioutb) / ipin - 1)))
    return iin, fig, linearity.inl(iout), linearity.dnl(iout)


def ratio(path):
    """Iout/Iin at code 128 over the swept source: the ratio at each of CURRENTS_NA and the
    peak-to-peak in % of the ratio at 10 uA."""
    r = wrdata.read(path)
    iin, iout = r["i-sweep"], r["iout"]
    if iin.size < 9 or iin.min() > 2.01e-7 or iin.max() < 1.99e-5:
        raise ValueError(f"{path.name} does not span 0.2 to 20 uA")
    g = iout / iin
    at = {}
    for na in CURRENTS_NA:
        k = np.nonzero(np.isclose(iin, na * 1e-9, rtol=1e-6))[0]
        if k.size != 1:
            raise ValueError(f"{path.name} has no single point at {na} nA")
        at[na] = float(g[k[0]])
    return at, float(100 * (g.max() - g.min()) / at[10000])


def report(folder):
    folder = Path(folder)
    twotone.check_log(folder)
    files = sorted(folder.glob("lin_*n.dat"), key=lambda p: _iin(p.name))
    got = [round(_iin(p.name) * 1e9) for p in files]
    if got != list(CURRENTS_NA):
        raise ValueError(f"{folder}: records at {got} nA, want {list(CURRENTS_NA)}")
    lines = ["256 codes by a dc sweep of the code at each Iin; end-point INL and DNL in LSB of that Iin",
             "Iin_uA  inl_lsb  dnl_lsb  inl_mid_lsb  gain_fs(Iout255/Iin)  sum_err_pct  ratio_c128"]
    at, var = ratio(folder / "ratio_c128.dat")
    worst = {"inl_lsb": 0.0, "dnl_lsb": 0.0}
    for p in files:
        iin, f, _, _ = sweep(p)
        na = round(iin * 1e9)
        lines.append(f"{iin * 1e6:6.1f}  {f['inl_lsb']:7.4f}  {f['dnl_lsb']:7.4f}  {f['inl_mid_lsb']:11.4f}  "
                     f"{f['gain_fs']:20.6f}  {f['sum_err_pct']:11.2e}  {at[na]:10.6f}")
        for k in worst:
            worst[k] = max(worst[k], f[k])
    lines.append(f"inl_lsb_worst = {worst['inl_lsb']:.4f}   (over the five currents)")
    lines.append(f"dnl_lsb_worst = {worst['dnl_lsb']:.4f}")
    lines.append(f"ratio_var_pct = {var:.4f}   (Iout/Iin at code 128, peak-to-peak over 0.2 to 20 uA in "
                 f"0.1 uA steps, % of its value at 10 uA)")
    return lines


def main(argv):
    return model_card.record_main(argv, "hlw.model_linearity", "model-linearity", lambda folder, card: report(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
