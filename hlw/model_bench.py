"""Command bench `model`: the Verilog-A model of the cell (model/hlw_cell.va) against the
transistors at one corner.

Run as `python3 -m hlw.model_bench` from the project's root with SIGNOFF_HEADER (models at the
corner), SIGNOFF_NETLIST (the cell's blocks; the ladder drawn and extracted), SIGNOFF_DIR (the
only folder written) and SIGNOFF_CORNER set, after `make model` (build/model/hlw_cell.osdi).

1. The transistor cell (ip/hlw_cell.sp over the given blocks) in the bench fixture
   (benches/fixture.sp), three runs:
   - extract: a staircase in time at Iin = 10 uA, one bit moving a step (each step a 2 us ramp,
     then 200 us held; read at the end of each plateau, which must have settled), through the
     single-bit codes 0, 1, 2, 4, ..., 128 and on to 255;
   - sweep: at code 255, a DC sweep of Iin from 15 down to 5 uA in 1 uA steps, each point
     starting from the last (as benches/ratio.sp);
   - ac: benches/ac.sp as it is (Iin to Iout, code 255, 10 uA);
   - gray: benches/dc.sp as it is (the dc bench's Gray-ordered staircase through all 256 codes).
2. hlw.model_fit extracts the parameters from extract, sweep and ac; the model card goes to
   $SIGNOFF_DIR/hlw_cell_model.sp.
3. The compiled model in the same fixture: a DC sweep through codes 0 .. 255 (benches/bits.sp)
   and an AC run at code 255.

Figures: dc_err_lsb = max over the 256 codes of |Iout(model) - Iout(transistors)|, in LSB of
Iin / 256 with Iin = 10 uA (the fixture's ideal source), and its code; dc_err_b_lsb the same
for Ioutb; sup_err_lsb, how far the transistors' own Iout departs from the sum of their
single-bit steps (the model's weights are such a sum); repeat_lsb, how far the single-bit codes of
the two staircases differ; bw_mhz and model_bw_mhz (-3 dB); and every parameter of the card.
Exits non-zero when a simulation fails, a record is missing or garbled, or a number is missing.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hlw import linearity, model_fit, wrdata
from hlw.post import bandwidth as post_bandwidth, gray_plateaus

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "hlw_cell.osdi"
SOURCE = ROOT / "model" / "hlw_cell.va"
MODEL = "hlw_model"                     # the card's model name
INOM = model_fit.INOM
LSB = INOM / 256                        # A, the row's LSB: Iin / 256 at the row's 10 uA
TPLAT, TRAMP = 200e-6, 2e-6             # s, the extraction staircase: plateau and edge
SETTLE_S, SETTLE_LSB = 20e-6, 0.01      # a plateau's end against this much earlier, in LSB
SWEEP_UA = tuple(range(15, 4, -1))     # uA, the input sweep at code 255: 15 down to 5
SWEEP_OPTIONS = ".option method=gear reltol=1e-5"    # as benches/ratio.sp
VIN_NOM = 0.14
BITS_OPTIONS = ".option method=gear maxord=2 trtol=1000 reltol=1e-3 chgtol=1e-16"   # as benches/dc.sp
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to open|undefined parameter|unknown model|unknown subckt|no such|transient op", re.I | re.M)


class BenchError(RuntimeError):
    pass


# ---- decks -----------------------------------------------------------------------------------

def plan():
    """The extraction staircase: (code, Iin) of each plateau in time order. Each step moves one
    bit (a seven-bit edge from 128 to 255 stopped ngspice at slow_cold): up a bit, down the one
    below, 0, 1, 3, 2, 6, 4, ..., 192, 128, then the bits below the MSB on one at a time to 255."""
    path = [0]
    for k in range(1, model_fit.BITS):
        path += [(1 << k) | (1 << (k - 1)), 1 << k]
    path.insert(1, 1)
    for k in reversed(range(model_fit.BITS - 1)):
        path.append(path[-1] | (1 << k))
    return [(c, INOM) for c in path]


def read_points(steps):
    """The plateaus that hold the bits record: the first of each of the single-bit codes."""
    codes = [c for c, _ in steps]
    return [codes.index(c) for c in model_fit.BIT_CODES]


def _pwl(levels):
    """PWL points of a level held for TPLAT at each position, moving to the next in TRAMP."""
    period = TPLAT + TRAMP
    points = [(0.0, levels[0])]
    for p in range(len(levels) - 1):
        if levels[p + 1] != levels[p]:
            points += [(p * period + TPLAT, levels[p]), ((p + 1) * period, levels[p + 1])]
    return " ".join(f"{t:.9g} {v}" for t, v in points)


def plateau_ends(count):
    period = TPLAT + TRAMP
    return np.array([p * period + TPLAT for p in range(count)])


def _includes(header, netlist):
    lines = [f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{netlist}"')
    return lines


def _rooted(text):
    """A bench deck's own includes (ip/..., benches/...) made absolute."""
    return re.sub(r'(?im)^(\.include\s+)"?((?:ip|benches)/[^\s"]+)"?', lambda m: f'{m[1]}"{ROOT / m[2]}"', text)


def bench_deck(bench, header, netlist):
    """benches/BENCH.sp with the header and blocks before it and its includes made absolute."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    return "\n".join([lines[0], *_includes(header, netlist), _rooted("\n".join(lines[1:]))])


def extraction_deck(header, netlist, steps):
    """The transistor cell through the extraction staircase `steps` ((code, Iin) a plateau)."""
    codes = [c for c, _ in steps]
    bits = []
    for k in reversed(range(model_fit.BITS)):
        levels = ["{vdd}" if (c >> k) & 1 else "0" for c in codes]
        bits.append(f"vb{k} nb{k} 0 pwl({_pwl(levels)})")
    tstop = plateau_ends(len(steps))[-1]
    code_expr = " + ".join(f"{1 << k}*(v(nb{k}) gt v(vdd)/2)" for k in reversed(range(model_fit.BITS)))
    return "\n".join([
        "* hacladderweight model bench: staircase through the single-bit codes at 10 uA",
        *_includes(header, netlist),
        f".param iin={INOM:g} code=0 vin_nom={VIN_NOM} iamp=0 fsig=1meg",
        BITS_OPTIONS,
        f'.include "{ROOT / "ip" / "hlw_cell.sp"}"',
        "xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell",
        f'.include "{ROOT / "benches" / "fixture.sp"}"',
        *bits,
        "vdd vdd 0 {vdd}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1u {tstop:.9g} 0 25u",
        "let iout = -i(vlo)",
        "let ioutb = -i(vlb)",
        "let ipin = @isrc[dc] + (v(iin) - v(vnom))/10e6",
        "let vpin = v(iin)",
        f"let code = {code_expr}",
        "wrdata extract.dat code iout ioutb ipin vpin",
        ".endc",
        ".end", ""])


def sweep_deck(header, netlist):
    """The transistor cell at code 255, a DC sweep of Iin from 15 down to 5 uA in which each point
    starts from the last (as benches/ratio.sp): the fixture's own source at 0 A and a current
    source of the same sense beside it, its value a table of the sweep's index."""
    table = ", ".join(f"{k},{ua * 1e-6:.6g}" for k, ua in enumerate(SWEEP_UA))
    return "\n".join([
        "* hacladderweight model bench: Iin sweep at code 255",
        *_includes(header, netlist),
        f".param iin=0 code={model_fit.FULL} vin_nom={VIN_NOM} iamp=0 fsig=1meg",
        SWEEP_OPTIONS,
        f'.include "{ROOT / "ip" / "hlw_cell.sp"}"',
        "xdut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 hlw_cell",
        f'.include "{ROOT / "benches" / "fixture.sp"}"',
        f'.include "{ROOT / "benches" / "bits.sp"}"',
        "vdd vdd 0 {vdd}",
        "vcode ncode 0 dc {code}",
        "vidx nidx 0 dc 0",
        f"bsw iin nsw i = pwl(v(nidx), {table})",
        "vpt nsw vnom 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vidx 0 {len(SWEEP_UA) - 1} 1",
        "let vpin = v(iin)",
        "let ipin = i(vpt) + (vpin - v(vnom))/10e6",
        "let iout = -i(vlo)",
        "let ioutb = -i(vlb)",
        f"let code = {model_fit.FULL} + 0*vpin",
        "wrdata sweep.dat code iout ioutb ipin vpin",
        ".endc",
        ".end", ""])


def model_deck(header, card):
    """The compiled model in the fixture: DC through codes 0 .. 255, then AC at code 255."""
    return "\n".join([
        "* hacladderweight model bench: the Verilog-A model in the fixture",
        f'.include "{header}"',
        f".param iin={INOM:g} code=0 vin_nom={VIN_NOM} iamp=0 fsig=1meg",
        f'.include "{card}"',
        f"ndut iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 {MODEL}",
        f'.include "{ROOT / "benches" / "fixture.sp"}"',
        f'.include "{ROOT / "benches" / "bits.sp"}"',
        "vdd vdd 0 {vdd}",
        "vcode ncode 0 dc 0",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vcode 0 255 1",
        "let iout = -i(vlo)",
        "let ioutb = -i(vlb)",
        "let ipin = @isrc[dc] + (v(iin) - v(vnom))/10e6",
        "let vpin = v(iin)",
        "wrdata model_dc.dat iout ioutb ipin vpin",
        "alter vcode dc = 255",
        "alter isrc ac = 1",
        "ac dec 40 1e3 1e9",
        "let h = -i(vlo)",
        "let hr = real(h)",
        "let hi = imag(h)",
        "wrdata model_ac.dat hr hi",
        ".endc",
        ".end", ""])


def run(folder, name, deck, minutes=20):
    """Write folder/name.sp, run ngspice there, fail on an error in its log."""
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {name}.sp") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERRORS.search(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}.sp: {bad[0].strip() if bad else f'exit {done.returncode}'}; "
                         f"see {folder / name}.log")


# ---- records ---------------------------------------------------------------------------------

def read_staircase(record, steps):
    """The bits record at the end of each plateau of the staircase `steps`. Each plateau's end
    must show its planned code and input current and lie within SETTLE_LSB of the point
    SETTLE_S earlier."""
    t = record["time"]
    ends = plateau_ends(len(steps))
    if t[0] > 0 or t[-1] < ends[-1] * (1 - 1e-9):
        raise BenchError("staircase record does not span the staircase")
    at = {k: np.interp(ends - 1e-9, t, record[k]) for k in model_fit.BITS_COLUMNS}
    early = {k: np.interp(ends - SETTLE_S, t, record[k]) for k in ("iout", "ioutb")}
    codes = np.array([c for c, _ in steps])
    if not np.array_equal(np.rint(at["code"]).astype(int), codes):
        raise BenchError(f"staircase record holds codes {np.rint(at['code']).astype(int).tolist()} at its plateaus, "
                         f"not {codes.tolist()}")
    iin = np.array([i for _, i in steps])
    if np.any(np.abs(at["ipin"] / iin - 1) > 1e-3):
        raise BenchError("staircase record: the pin's current is not the planned input current")
    drift = max(float(np.max(np.abs(at[k] - early[k]))) for k in early) / LSB
    if drift > SETTLE_LSB:
        raise BenchError(f"staircase record: a current still moves by {drift:.3g} LSB over the last "
                         f"{SETTLE_S * 1e6:g} us of a plateau")
    pick = read_points(steps)
    return {k: v[pick] for k, v in at.items()}, drift


def read_input_sweep(record):
    """The sweep record: each of SWEEP_UA once, in order."""
    want = np.array(SWEEP_UA) * 1e-6
    if record["ipin"].size != want.size or np.any(np.abs(record["ipin"] / want - 1) > 1e-3):
        raise BenchError(f"sweep record does not hold the input currents {SWEEP_UA} uA")
    return record


def read_gray(record):
    """Iout, Ioutb and the pin current at codes 0 .. 255 from benches/dc.sp's record: each code's
    plateau (every bit at a full level) read at its end, in Gray order (as hlw.post dc)."""
    try:
        _, last, order = gray_plateaus(record)
    except ValueError as error:
        raise BenchError(f"gray record: {error}") from None
    return {k: record[k][last][order] for k in ("iout", "ioutb", "ipin")}


def read_sweep(record, count=linearity.CODES):
    if record["iout"].size != count:
        raise BenchError(f"model record holds {record['iout'].size} points, not {count}")
    return record


def superposition_error(iout):
    """max over codes of |Iout(c) - (Iout(0) + sum of bit k's step Iout(2^k) - Iout(0))|, in LSB."""
    iout = np.asarray(iout, dtype=float)
    steps = np.array([iout[1 << k] - iout[0] for k in range(model_fit.BITS)])
    codes = np.arange(linearity.CODES)
    summed = iout[0] + sum(steps[k] * ((codes >> k) & 1) for k in range(model_fit.BITS))
    return float(np.max(np.abs(iout - summed)) / LSB)


def bandwidth(record):
    """-3 dB frequency of |Iout / Iin| from its value at the first point (as the ac post)."""
    try:
        return post_bandwidth(record)[0]
    except ValueError as error:
        raise BenchError(f"ac record: {error}") from None


# ---- the bench -------------------------------------------------------------------------------

def card_text(params, corner):
    return (f"* hlw_cell model card at corner {corner}, extracted by hlw.model_bench (hlw.model_fit) from the\n"
            f"* transistor cell; use with the compiled model/hlw_cell.va (OpenVAF; ngspice: pre_osdi hlw_cell.osdi):\n"
            f"*   N<name> iin iout ioutb iref b7 b6 b5 b4 b3 b2 b1 b0 vdd vss {MODEL}\n" + params.card(MODEL))


def main():
    try:
        header, folder = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model bench: SIGNOFF_HEADER and SIGNOFF_DIR must be set ({error})", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    netlist = os.environ.get("SIGNOFF_NETLIST") or None
    if netlist and not Path(netlist).is_file():
        netlist = None
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise BenchError(f"{OSDI} is missing or older than {SOURCE}: run `make model`")
        steps = plan()
        run(folder, "extract", extraction_deck(header, netlist, steps))
        bits, drift = read_staircase(wrdata.read(folder / "extract.dat"), steps)
        run(folder, "sweep", sweep_deck(header, netlist))
        sweep = read_input_sweep(wrdata.read(folder / "sweep.dat"))
        run(folder, "ac", bench_deck("ac", header, netlist))
        ac = wrdata.read(folder / "ac.dat")
        params = model_fit.extract(bits, sweep, ac)
        card = folder / "hlw_cell_model.sp"
        card.write_text(card_text(params, corner))
        run(folder, "gray", bench_deck("dc", header, netlist), minutes=25)
        tr = read_gray(wrdata.read(folder / "dc.dat"))
        run(folder, "model", model_deck(header, card))
        md = read_sweep(wrdata.read(folder / "model_dc.dat"))
        mac = wrdata.read(folder / "model_ac.dat")
        err = np.abs(md["iout"] - tr["iout"]) / LSB
        err_b = np.abs(md["ioutb"] - tr["ioutb"]) / LSB
        single = list(model_fit.BIT_CODES)
        figures.update(dc_err_lsb=float(err.max()), dc_err_code=int(np.argmax(err)),
                       dc_err_b_lsb=float(err_b.max()),
                       sup_err_lsb=superposition_error(tr["iout"]),
                       repeat_lsb=float(np.max(np.abs(tr["iout"][single] - bits["iout"])) / LSB),
                       settle_lsb=drift,
                       bw_mhz=bandwidth(ac) / 1e6, model_bw_mhz=bandwidth(mac) / 1e6,
                       gain_lf=float(np.hypot(ac["hr"][0], ac["hi"][0])),
                       model_gain_lf=float(np.hypot(mac["hr"][0], mac["hi"][0])))
        for name, value in params.items():
            figures[name] = value
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in figures.items() if not (isinstance(value, (int, float)) and math.isfinite(value))]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if bad:
        print(f"model bench failed: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
