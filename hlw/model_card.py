"""The model's parameter card (model/params_typ.sp): its values and whether they were extracted.

The card is one `.model NAME hlw_cell name=value ...` statement, with `+` continuation lines and
`*` comments. Parameters that the card leaves out take the model's defaults (model/hlw_cell.va).
The card's model must be named hlw_model (NAME), the name that the model decks instance and that
the model bench's generated cards carry. A card whose first line says PLACEHOLDER holds the model's defaults, not extracted values; every
model record says which kind of card it ran on.
"""
import sys
from pathlib import Path

CARD = Path("model/params_typ.sp")
NAME = "hlw_model"      # the model name that the model decks instance (the model bench's cards use it)

# The model's defaults, as model/hlw_cell.va declares them.
DEFAULTS = {
    "w7": 0.5, "w6": 0.25, "w5": 0.125, "w4": 0.0625, "w3": 0.03125, "w2": 0.015625,
    "w1": 0.0078125, "w0": 0.00390625, "gsum": 1.0, "i0o": 0.0, "i0b": 0.0, "vin0": 0.14,
    "rin": 100.0, "fp": 10e6, "inom": 10e-6, "a2": 0.0, "a3": 0.0, "vbw": 0.02, "rref": 60e3,
    "idd0": 55e-6, "kf": 1e5,
}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number: 2.5u, 10meg, 1e-5, 0.6 (a trailing unit such as 'A' or 'Hz' is ignored)."""
    s = text.strip().lower()
    try:
        return float(s)
    except ValueError:
        pass
    k = 0
    while k < len(s) and (s[k].isdigit() or s[k] in ".+-e"):
        # an 'e' that starts 'meg' or a unit is not an exponent
        if s[k] == "e" and not (k + 1 < len(s) and (s[k + 1].isdigit() or s[k + 1] in "+-")):
            break
        k += 1
    head, tail = s[:k], s[k:]
    if not head:
        raise ValueError(f"not a number: {text!r}")
    for suf in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if tail.startswith(suf):
            return float(head) * _SUFFIX[suf]
    if tail.isalpha() or not tail:
        return float(head)
    raise ValueError(f"not a number: {text!r}")


def _statements(text):
    """SPICE statements: comment lines dropped, '+' lines joined to the line before."""
    out = []
    for line in text.splitlines():
        s = line.split(";")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not out:
                raise ValueError("continuation line with nothing before it")
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return out


def assignments(statement):
    """name=value pairs of a statement, lower-case names, values as numbers."""
    text = statement.replace(" =", "=").replace("= ", "=")
    pairs = {}
    for tok in text.split():
        if "=" in tok:
            name, value = tok.split("=", 1)
            pairs[name.lower()] = spice_number(value.strip("{}()"))
    return pairs


def read(path=CARD):
    """The card as {'name', 'placeholder', 'first_line', 'params'}: params hold every model
    parameter (the card's values over the defaults). A missing card, one without a single
    hlw_cell .model, or an unknown parameter raises."""
    path = Path(path)
    text = path.read_text()
    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    models = [s for s in _statements(text) if s.lower().startswith(".model")]
    if len(models) != 1:
        raise ValueError(f"{path}: needs exactly one .model card, has {len(models)}")
    words = models[0].split()
    if len(words) < 3 or words[2].lower().split("(")[0] != "hlw_cell":
        raise ValueError(f"{path}: the .model card is not of type hlw_cell")
    if words[1].lower() != NAME:
        raise ValueError(f"{path}: the card's model is named {words[1]}, the model decks instance {NAME}")
    given = assignments(" ".join(words[3:]))
    unknown = sorted(set(given) - set(DEFAULTS))
    if unknown:
        raise ValueError(f"{path}: unknown parameters {unknown}")
    params = dict(DEFAULTS)
    params.update(given)
    return {"name": words[1], "placeholder": "placeholder" in lines[0].lower(),
            "first_line": lines[0].strip(), "params": params}


def describe(card, path=CARD):
    """One line for a record's header: which card the figures come from."""
    kind = ("the PLACEHOLDER card (the model's default, ideal parameters, not extracted ones)"
            if card["placeholder"] else "an extracted card (block runs at typical)")
    return f"Figures from the Verilog-A model (model/hlw_cell.va) with the parameters of {path}: {kind}."


def weights(params):
    """The weight that the model gives each code 0 .. 255 at full bit levels:
    G(c) = sum_k w_k b_k(c), the share of the signal that goes to iout; gsum - G(c) goes to ioutb."""
    import numpy as np
    c = np.arange(256)
    g = np.zeros(256)
    for k in range(8):
        g += params[f"w{k}"] * ((c >> k) & 1)
    return g


def record_main(argv, module, label, report):
    """The command line of a model record: `python3 -m MODULE FOLDER` prints the card's line and
    report(FOLDER, card); 2 on a wrong command line, 1 (with `error: LABEL: ...`) when the card
    or a record is missing or garbled."""
    if len(argv) != 2:
        print(f"usage: python3 -m {module} FOLDER", file=sys.stderr)
        return 2
    try:
        card = read()
        lines = [describe(card)] + report(argv[1], card)
    except (OSError, ValueError, KeyError) as exc:
        print(f"error: {label}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
