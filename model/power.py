#!/usr/bin/env python3
"""Source, delivered and load power of a whole-macro transient record."""

import argparse
import io
import math
import os
import re
import sys

import numpy as np

COLUMNS = ("time", "vs", "vport", "iport", "vout")

# slack on delivered above available, and on VOUT drift, as fractions
DELIVERED_SLACK = 0.005
SETTLE_LIMIT = 0.005
# share of the source power that must sit at f0
SINE_PURITY = 0.99
# A perfect match would give -inf dB, so the reflected fraction is floored at
# 1e-6 and the return loss reads -60 dB at best.
REFLECTED_FLOOR = 1e-6


class RecordError(ValueError):
    """A record that cannot give a trustworthy figure."""


# reading

def column_key(name, columns=COLUMNS):
    """Map a wrdata vector name to one of the wanted columns, or None."""
    name = name.lower()
    for wrapper in ("v(", "i("):
        if name.startswith(wrapper) and name.endswith(")"):
            name = name[len(wrapper):-1]
            break
    return name if name in columns else None


def read_record(path, columns=COLUMNS):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into arrays."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read record ({error})") from error

    if not text.strip():
        raise RecordError(f"{path}: empty record")

    # ngspice ends every row with a newline, so a missing one means the
    # writer stopped part way through the last row
    if not text.endswith("\n"):
        raise RecordError(f"{path}: last line is cut short")

    header, _, body = text.partition("\n")
    names = header.split()
    body = body.rstrip()

    positions = {}
    for index, name in enumerate(names):
        key = column_key(name, columns)
        if key is None:
            continue
        if key in positions:
            raise RecordError(f"{path}: column {key} appears twice")
        positions[key] = index
    missing = [key for key in columns if key not in positions]
    if missing:
        raise RecordError(f"{path}: missing column(s) {', '.join(missing)}")

    if not body:
        raise RecordError(f"{path}: no samples after the header")

    # loadtxt skips blank lines, but inside a record one means a second block
    if re.search(r"(^|\n)[ \t]*\n", body):
        raise RecordError(f"{path}: blank line inside the record")
    try:
        table = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        raise RecordError(f"{path}: garbled record ({error})") from None
    if table.shape[0] < 2:
        raise RecordError(f"{path}: fewer than two samples")
    if table.shape[1] != len(names):
        raise RecordError(
            f"{path}: rows have {table.shape[1]} fields, the header has {len(names)}")
    if not np.all(np.isfinite(table)):
        number = 2 + int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise RecordError(f"{path}: line {number} holds a non-finite value")

    record = {key: table[:, positions[key]] for key in columns}
    check_time(path, record["time"])
    return record


def check_time(path, time):
    """Refuse a time axis that is not increasing on a uniform step."""
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time is not increasing")

    # Compare against the ideal grid rather than step by step, because
    # wrdata prints nine digits and the rounding would swamp a short step.
    step = (time[-1] - time[0]) / (len(time) - 1)
    grid = time[0] + step * np.arange(len(time))
    tolerance = 1e-3 * step + 1e-8 * np.max(np.abs(time))
    if np.max(np.abs(time - grid)) > tolerance:
        raise RecordError(f"{path}: time step is not uniform (run linearize first)")


# averaging

def mean_between(time, values, start, end):
    """Time average of sampled values over [start, end], trapezoidal."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(end, time, values)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (end - start))


def whole_periods(record, f0, window):
    """Last whole number of periods of f0 within the window, ending at the last sample."""
    periods = math.floor(window * f0 * (1 + 1e-9))
    if periods < 2:
        raise RecordError(f"window of {window:g} s holds fewer than two periods")
    end = record["time"][-1]
    start = end - periods / f0
    length = record["time"][-1] - record["time"][0]
    if start < record["time"][0] - 1e-9 * length:
        raise RecordError(
            f"record is truncated: {length:.4g} s long, the window needs {periods / f0:.4g} s")
    return max(start, record["time"][0]), end, periods


# power

def available_power(record, span, rs):
    """Pav = mean(vs^2) / (4 Rs), the open-circuit source into a conjugate match."""
    start, end, _ = span
    return mean_between(record["time"], record["vs"] ** 2, start, end) / (4 * rs)


def delivered_power(record, span):
    """Pdel = mean(vport * iport)."""
    start, end, _ = span
    return mean_between(record["time"], record["vport"] * record["iport"], start, end)


def load_power(record, span, rload):
    """Pload = mean(vout)^2 / Rload, with the mean VOUT."""
    start, end, _ = span
    vout = mean_between(record["time"], record["vout"], start, end)
    return vout ** 2 / rload, vout


def settle_check(record, span, f0):
    """Refuse a VOUT that is still moving at the end of the run."""
    start, end, periods = span
    half = periods // 2
    time, vout = record["time"], record["vout"]
    early = mean_between(time, vout, start, start + half / f0)
    late = mean_between(time, vout, end - half / f0, end)
    overall = mean_between(time, vout, start, end)
    # settled: the means of the window's first and last halves agree within 0.5%
    if abs(late - early) > SETTLE_LIMIT * abs(overall):
        raise RecordError(
            f"VOUT is not settled: {early:.5g} V then {late:.5g} V over the window")


def source_check(record, span, f0):
    """Refuse a source that is not a sine at f0 over the window."""
    start, end, _ = span
    time, vs = record["time"], record["vs"]
    phase = 2 * math.pi * f0 * time
    cosine = 2 * mean_between(time, vs * np.cos(phase), start, end)
    sine = 2 * mean_between(time, vs * np.sin(phase), start, end)
    total = mean_between(time, vs ** 2, start, end)
    if total <= 0:
        raise RecordError("source is off over the window")
    if (cosine ** 2 + sine ** 2) / 2 < SINE_PURITY * total:
        raise RecordError(f"source is not periodic at f0 = {f0:g} Hz over the window")


def measure(path, rload, rs=50.0, f0=915e6, window=200e-9):
    """All figures of one record, in W, V, percent and dB."""
    if rload <= 0 or rs <= 0 or f0 <= 0 or window <= 0:
        raise RecordError("rload, rs, f0 and window must be positive")
    record = read_record(path)
    try:
        span = whole_periods(record, f0, window)
        source_check(record, span, f0)
        settle_check(record, span, f0)

        pav = available_power(record, span, rs)
        pdel = delivered_power(record, span)
        pload, vout = load_power(record, span, rload)

        if pdel < 0:
            raise RecordError(
                f"delivered power is negative ({pdel:.4g} W), is the current sign flipped?")
        if pdel > pav * (1 + DELIVERED_SLACK):
            raise RecordError(
                f"delivered power {pdel:.4g} W exceeds the available {pav:.4g} W")
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None

    reflected = max(1 - pdel / pav, REFLECTED_FLOOR)
    return {
        "pce_pct": 100 * pload / pav,
        "rl_db": 10 * math.log10(reflected),
        "pav_uw": pav * 1e6,
        "pdel_uw": pdel * 1e6,
        "pload_uw": pload * 1e6,
        "vout_v": vout,
    }


# command line

def resolve(path):
    """Relative records are found in the signoff run folder when there is one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="PCE and return loss of a whole-macro transient record.")
    parser.add_argument("records", nargs="+", metavar="RECORD",
                        help="wrdata record, then optionally the tied-well reference")
    parser.add_argument("--rload", type=float, required=True, help="load resistance, ohm")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    parser.add_argument("--f0", type=float, default=915e6, help="carrier frequency, Hz")
    parser.add_argument("--window", type=float, default=200e-9,
                        help="averaging window at the end of the record, s")
    args = parser.parse_args(argv)
    if len(args.records) > 2:
        parser.error("give one record, or a record and its reference")

    # measure everything before printing, so a refused record prints no figure
    try:
        results = [measure(resolve(path), args.rload, args.rs, args.f0, args.window)
                   for path in args.records]
    except RecordError as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1

    lines = list(results[0].items())
    if len(results) == 2:
        tied = results[1]["pce_pct"]
        lines += [("pce_tied_pct", tied), ("gain_pts", results[0]["pce_pct"] - tied)]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
