"""Lines of a run record: every figure that a bench's post printed, with its unit, corner, command
and commit, one line each (the form of doc/runs/datasheet_figures.txt).

    python3 -m hlw.runs_record COMMIT OUT [OUT ...]

OUT is a `signoff sim ... --out OUT` folder and OUT.cmd the command that made it (one line); each
of its post.log files (OUT/spec/BENCH/RUN/post.log, RUN being the corner and any parameter, as
typ_iin_2e-07) gives lines

    BENCH.FIGURE = VALUE UNIT | CORNER [NAME=VALUE] | COMMAND | COMMIT

A folder with no command or no post.log, a post.log with no figure, or a line that is not
`name = number` fails.
"""
import re
import sys
from pathlib import Path

# the unit of a figure, from the end of its name
UNITS = (("_lsb", "LSB"), ("_dbc", "dBc"), ("_mhz", "MHz"), ("_hz", "Hz"), ("_ua", "uA"),
         ("_us", "us"), ("_fc", "fC"), ("_mv", "mV"), ("_v", "V"), ("_pct", "%"), ("_deg", "deg"))
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")


def unit(name):
    """The unit of a figure from its name's ending; the func bench's err_cN are LSB."""
    for end, u in UNITS:
        if name.endswith(end) or f"{end}_" in name:
            return u
    if re.fullmatch(r"err_c\d+", name):
        return "LSB"
    return ""


def where(run):
    """'typ_iin_2e-07' -> 'typ iin=2e-07'; 'slow_cold' -> 'slow_cold'."""
    m = re.fullmatch(r"(.+?)_([a-z]+)_([-+0-9.e]+)", run)
    if m and m.group(2) in ("iin", "vdd", "temp"):
        return f"{m.group(1)} {m.group(2)}={m.group(3)}"
    return run


def figures(post_log):
    """[(name, value text)] of one post.log; any other line fails."""
    out = []
    for raw in Path(post_log).read_text().splitlines():
        line = raw.strip()
        if not line:
            continue
        m = LINE.match(line)
        if not m:
            raise ValueError(f"{post_log}: not a figure line: {line!r}")
        out.append((m.group(1), m.group(2)))
    if not out:
        raise ValueError(f"{post_log}: no figure")
    return out


def lines(out_folder, command, commit):
    logs = sorted(Path(out_folder).glob("spec/*/*/post.log"))
    if not logs:
        raise ValueError(f"{out_folder}: no post.log under spec/BENCH/RUN")
    text = []
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        for name, value in figures(log):
            u = unit(name)
            text.append(f"{bench}.{name} = {value}{' ' + u if u else ''} | {where(run)} | {command} | {commit}")
    return text


def command(out_folder):
    """The one-line command kept beside a run folder (OUT.cmd)."""
    text = Path(f"{out_folder}.cmd").read_text().strip()
    if not text or "\n" in text:
        raise ValueError(f"{out_folder}.cmd: not one command line")
    return text


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    commit, folders = argv[1], argv[2:]
    try:
        for folder in folders:
            print("\n".join(lines(folder, command(folder), commit)))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
