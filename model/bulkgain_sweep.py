"""Table of the bulkgain bench's runs over input power, from a signoff sim --out folder."""

import argparse
import math
import re
import sys
from pathlib import Path

# (column heading, figure, file of the run folder that prints it)
COLUMNS = (
    ("PCE macro (%)", "pce_pct", "post.log"),
    ("PCE tied (%)", "pce_tied_pct", "post.log"),
    ("gain_pts", "gain_pts", "post.log"),
    ("vfwd macro (V)", "vfwd_max_v", "run.log"),
    ("vfwd tied (V)", "vfwd_tied_max_v", "run.log"),
)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
# the last top-level .param that sets pin_dbm wins, as in ngspice: the deck's default, or signoff's --at
PIN = re.compile(r"(?im)^\.param\b.*?\bpin_dbm\s*=\s*([^\s{}]+)")


class SweepError(ValueError):
    """A run folder that cannot be read as a bulkgain run."""


def figures(path, wanted):
    """{name: value} of the wanted 'name = number' lines of a log; a garbled number is an error."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SweepError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: {match[1]} is {match[2]}")
        found[match[1].lower()] = value
    return found


def refusal(folder):
    """Why a run gave no figures: power.py's refusal, or the log that is missing."""
    post = folder / "post.log"
    if not (folder / "run.log").is_file():
        return "no run.log"
    if not post.is_file():
        return "no post.log (the simulation failed, see run.log)"
    for line in post.read_text(errors="replace").splitlines():
        if line.startswith("power.py:"):
            return line
    return "post.log holds no figures"


def read_run(folder):
    """pin_dbm and the figures of one run folder; a missing figure leaves None and a reason."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SweepError(f"{folder}: no run.sp")
    levels = PIN.findall(deck.read_text(errors="replace"))
    if not levels:
        raise SweepError(f"{deck}: no .param pin_dbm")
    try:
        pin = float(levels[-1])
    except ValueError:
        raise SweepError(f"{deck}: pin_dbm is not a number: {levels[-1]!r}") from None

    found = {}
    for log in sorted({log for _, _, log in COLUMNS}):
        if (folder / log).is_file():
            found.update(figures(folder / log, {name for _, name, source in COLUMNS if source == log}))
    row = {"pin_dbm": pin, "reason": ""}
    for _, name, _ in COLUMNS:
        row[name] = found.get(name)
    if any(row[name] is None for _, name, _ in COLUMNS):
        row["reason"] = refusal(folder)
    return row


def read_sweep(out):
    """Every run of the bulkgain bench under a signoff sim --out folder, lowest power first."""
    runs = Path(out) / "spec" / "bulkgain"
    folders = sorted(path for path in runs.glob("*") if path.is_dir()) if runs.is_dir() else []
    if not folders:
        raise SweepError(f"{runs}: no runs of bulkgain")
    rows = sorted((read_run(folder) for folder in folders), key=lambda row: row["pin_dbm"])
    levels = [row["pin_dbm"] for row in rows]
    if len(set(levels)) != len(levels):
        raise SweepError(f"{runs}: two runs at the same pin_dbm")
    return rows


def table(rows):
    """An RST simple table, one line a power; a run with no figures shows -- and its reason below."""
    head = ["pin_dbm"] + [title for title, _, _ in COLUMNS]
    body = [[f"{row['pin_dbm']:g}"] + ["--" if row[name] is None else f"{row[name]:.2f}" if name.endswith("pct") or name == "gain_pts" else f"{row[name]:.3f}"
                                      for _, name, _ in COLUMNS] for row in rows]
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(word.ljust(width) for word, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(word.rjust(width) for word, width in zip(line, widths)) for line in body]
    lines.append(rule)
    lines += [f"pin_dbm {row['pin_dbm']:g}: {row['reason']}" for row in rows if row["reason"]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of signoff sim ... bulkgain")
    args = parser.parse_args(argv)
    try:
        rows = read_sweep(args.out)
    except (SweepError, OSError) as error:
        print(f"bulkgain_sweep.py: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    # a power without figures is printed, and fails the sweep
    return 1 if any(row["reason"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
