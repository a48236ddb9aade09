"""Tests of model/power.py on synthetic records of known answer."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "model" / "power.py"
sys.path.insert(0, str(SCRIPT.parent))

import power  # noqa: E402

F0 = 915e6
RS = 50.0
RLOAD = 2000.0
# -7 dBm available: A^2 / 2 / (4 Rs) = 199.5 uW
AMPLITUDE = math.sqrt(8 * RS * 10 ** (-7 / 10) * 1e-3)

# tests/cases/power_sine_100ohm.txt was written by
# write_record(path, load=100, vout=0.5, stop=210e-9, step=250e-12)
CASE_LOAD = 100.0
CASE_VOUT = 0.5


def write_record(path, load=100.0, vout=0.5, stop=300e-9, step=5e-12,
                 amplitude=AMPLITUDE, frequency=F0, names=None,
                 current_sign=1.0, current_scale=1.0, ripple=2e-3, rs=RS):
    """Source of amplitude A behind rs into a resistor, with a held VOUT."""
    time = np.arange(round(stop / step) + 1) * step
    vs = amplitude * np.sin(2 * np.pi * frequency * time)
    iport = current_sign * current_scale * vs / (load + rs)
    vport = vs * load / (load + rs)
    if callable(vout):
        level = vout(time)
    else:
        level = np.full_like(time, vout)
    level = level + ripple * np.cos(4 * np.pi * F0 * time)

    names = names or ["time", "v(vs)", "v(vport)", "iport", "v(vout)"]
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in zip(time, vs, vport, iport, level):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def expected(load, vout, amplitude=AMPLITUDE, rs=RS):
    """Closed forms for a sine source behind rs into a resistor."""
    pav = amplitude ** 2 / 2 / (4 * rs)
    pdel = amplitude ** 2 / 2 * load / (load + rs) ** 2
    gamma = (load - rs) / (load + rs)
    pload = vout ** 2 / RLOAD
    return {
        "pav_uw": pav * 1e6,
        "pdel_uw": pdel * 1e6,
        "pload_uw": pload * 1e6,
        "pce_pct": 100 * pload / pav,
        "rl_db": 20 * math.log10(abs(gamma)),
        "vout_v": vout,
    }


def check_figures(figures, reference, tolerance=1e-3):
    for name, value in reference.items():
        assert figures[name] == pytest.approx(value, rel=tolerance), name


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# known answers

@pytest.mark.parametrize("load", [100.0, 25.0, 400.0])
def test_sine_into_resistor(tmp_path, load):
    path = write_record(tmp_path / "record.txt", load=load, vout=0.5)
    figures = power.measure(path, RLOAD)
    check_figures(figures, expected(load, 0.5))
    assert figures["rl_db"] < 0


def test_step_off_the_grid(tmp_path):
    # 7 ps does not divide the period, so the window edge falls between samples
    path = write_record(tmp_path / "record.txt", load=100.0, vout=0.5, step=7e-12)
    check_figures(power.measure(path, RLOAD), expected(100.0, 0.5))


def test_committed_case():
    figures = power.measure(CASES / "power_sine_100ohm.txt", RLOAD)
    check_figures(figures, expected(CASE_LOAD, CASE_VOUT))


def test_matched_load_floors_return_loss(tmp_path):
    path = write_record(tmp_path / "record.txt", load=RS)
    figures = power.measure(path, RLOAD)
    assert figures["pdel_uw"] == pytest.approx(figures["pav_uw"], rel=1e-3)
    assert -60.0 <= figures["rl_db"] < -40.0


def test_source_resistance_option(tmp_path):
    path = write_record(tmp_path / "record.txt", load=75.0, vout=0.5, rs=25.0)
    figures = power.measure(path, RLOAD, rs=25.0)
    check_figures(figures, expected(75.0, 0.5, rs=25.0))
    # read as a 50 ohm source, the same record delivers more than is available
    with pytest.raises(power.RecordError, match="exceeds"):
        power.measure(path, RLOAD)


@pytest.mark.parametrize("names", [
    ["time", "vs", "vport", "iport", "vout"],
    ["time", "v(vs)", "v(vport)", "i(iport)", "v(vout)"],
    ["time", "V(VS)", "V(VPORT)", "IPORT", "V(VOUT)"],
])
def test_column_name_forms(tmp_path, names):
    path = write_record(tmp_path / "record.txt", names=names)
    check_figures(power.measure(path, RLOAD), expected(100.0, 0.5))


def test_columns_found_by_name(tmp_path):
    path = write_record(tmp_path / "record.txt")
    lines = Path(path).read_text().splitlines()
    # swap vport and vout, header and data alike
    swapped = []
    for line in lines:
        fields = line.split()
        fields[2], fields[4] = fields[4], fields[2]
        swapped.append(" ".join(fields))
    Path(path).write_text("\n".join(swapped) + "\n")
    check_figures(power.measure(path, RLOAD), expected(100.0, 0.5))


# window at the end of the record, in both orders

@pytest.mark.parametrize("first, last", [(0.3, 0.5), (0.5, 0.3)])
def test_window_is_the_end_of_the_record(tmp_path, first, last):
    def level(time):
        return np.where(time < 150e-9, first, last)

    path = write_record(tmp_path / "record.txt", vout=level, stop=400e-9, step=10e-12)
    figures = power.measure(path, RLOAD)
    assert figures["vout_v"] == pytest.approx(last, rel=1e-3)
    check_figures(figures, expected(100.0, last))


def test_window_rounds_down_to_whole_periods(tmp_path):
    # 200 ns holds exactly 183 periods, 201 ns still 183
    path = write_record(tmp_path / "record.txt", stop=400e-9, step=10e-12)
    record = power.read_record(path)
    for window in (200e-9, 201e-9):
        start, end, periods = power.whole_periods(record, F0, window)
        assert periods == 183
        assert end == pytest.approx(400e-9)
        assert end - start == pytest.approx(183 / F0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_sign_follows_order(tmp_path, order):
    high = write_record(tmp_path / "high.txt", vout=0.5)
    low = write_record(tmp_path / "low.txt", vout=0.45)
    first, second = (high, low) if order == 1 else (low, high)
    result = run_cli(first, second, "--rload", RLOAD)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    gain = expected(100.0, 0.5)["pce_pct"] - expected(100.0, 0.45)["pce_pct"]
    assert figures["gain_pts"] == pytest.approx(order * gain, rel=1e-3)
    assert figures["gain_pts"] == pytest.approx(
        figures["pce_pct"] - figures["pce_tied_pct"], abs=1e-3)
    assert list(figures) == ["pce_pct", "rl_db", "pav_uw", "pdel_uw", "pload_uw",
                             "vout_v", "pce_tied_pct", "gain_pts"]


# refusals

def test_flipped_current_sign(tmp_path):
    path = write_record(tmp_path / "record.txt", current_sign=-1.0)
    with pytest.raises(power.RecordError, match="negative"):
        power.measure(path, RLOAD)


def test_delivered_above_available(tmp_path):
    # a matched load with 20% too much current
    path = write_record(tmp_path / "record.txt", load=RS, current_scale=1.2)
    with pytest.raises(power.RecordError, match="exceeds"):
        power.measure(path, RLOAD)


def test_delivered_within_slack(tmp_path):
    path = write_record(tmp_path / "record.txt", load=RS, current_scale=1.003)
    figures = power.measure(path, RLOAD)
    assert figures["rl_db"] < -40


def test_record_shorter_than_window(tmp_path):
    path = write_record(tmp_path / "record.txt", stop=150e-9)
    with pytest.raises(power.RecordError, match="truncated"):
        power.measure(path, RLOAD)


@pytest.mark.parametrize("cut", [1, 9, 40])
def test_last_line_cut_short(tmp_path, cut):
    path = write_record(tmp_path / "record.txt")
    text = Path(path).read_text()
    Path(path).write_text(text[:-cut])
    with pytest.raises(power.RecordError):
        power.measure(path, RLOAD)


@pytest.mark.parametrize("drift", [0.02, -0.02])
def test_vout_ramp_is_unsettled(tmp_path, drift):
    # VOUT moves by 2% over the 200 ns window
    def level(time):
        return 0.5 * (1 + drift * time / 200e-9)

    path = write_record(tmp_path / "record.txt", vout=level)
    with pytest.raises(power.RecordError, match="not settled"):
        power.measure(path, RLOAD)


def test_vout_slow_drift_is_settled(tmp_path):
    # 0.4% over the window, the halves 0.2% apart
    def level(time):
        return 0.5 * (1 + 0.004 * time / 200e-9)

    path = write_record(tmp_path / "record.txt", vout=level)
    assert power.measure(path, RLOAD)["vout_v"] == pytest.approx(0.5 * 1.005, rel=2e-3)


def test_source_off_frequency(tmp_path):
    path = write_record(tmp_path / "record.txt", frequency=800e6)
    with pytest.raises(power.RecordError, match="periodic"):
        power.measure(path, RLOAD)


def test_source_off(tmp_path):
    path = write_record(tmp_path / "record.txt", amplitude=0.0)
    with pytest.raises(power.RecordError, match="off"):
        power.measure(path, RLOAD)


def test_missing_file(tmp_path):
    with pytest.raises(power.RecordError, match="cannot read"):
        power.measure(tmp_path / "absent.txt", RLOAD)


def garble(path, how):
    lines = Path(path).read_text().splitlines()
    middle = len(lines) // 2
    if how == "word":
        fields = lines[middle].split()
        fields[3] = "abc"
        lines[middle] = " ".join(fields)
    elif how == "ragged":
        lines[middle] = " ".join(lines[middle].split()[:-1])
    elif how == "extra_field":
        lines = lines[:1] + [line + " 0.0" for line in lines[1:]]
    elif how == "nan":
        fields = lines[middle].split()
        fields[1] = "nan"
        lines[middle] = " ".join(fields)
    elif how == "no_vout":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif how == "no_header":
        lines = lines[1:]
    elif how == "duplicate":
        lines = [line + " " + line.split()[1] for line in lines]
    elif how == "reversed_time":
        fields_a, fields_b = lines[middle].split(), lines[middle + 1].split()
        fields_a[0], fields_b[0] = fields_b[0], fields_a[0]
        lines[middle], lines[middle + 1] = " ".join(fields_a), " ".join(fields_b)
    elif how == "backwards":
        lines = lines[:1] + lines[:0:-1]
    elif how == "uneven_time":
        fields = lines[middle].split()
        fields[0] = f"{float(fields[0]) + 2e-12:.8e}"
        lines[middle] = " ".join(fields)
    elif how == "dropped_sample":
        del lines[middle]
    elif how == "blank_line":
        lines.insert(middle, "")
    elif how == "header_only":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how, message", [
    ("word", "garbled"),
    ("ragged", "garbled"),
    ("extra_field", "header has"),
    ("nan", "non-finite"),
    ("no_vout", "missing column"),
    ("no_header", "missing column"),
    ("duplicate", "twice"),
    ("reversed_time", "not increasing"),
    ("backwards", "not increasing"),
    ("uneven_time", "not uniform"),
    ("dropped_sample", "not uniform"),
    ("blank_line", "blank line"),
    ("header_only", "no samples"),
    ("empty", "empty"),
])
def test_garbled_file(tmp_path, how, message):
    path = garble(write_record(tmp_path / "record.txt"), how)
    with pytest.raises(power.RecordError, match=message):
        power.measure(path, RLOAD)


# command line

def test_cli_good_case():
    result = run_cli("tests/cases/power_sine_100ohm.txt", "--rload", RLOAD)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures) == ["pce_pct", "rl_db", "pav_uw", "pdel_uw", "pload_uw", "vout_v"]
    check_figures(figures, expected(CASE_LOAD, CASE_VOUT))


def test_cli_reads_from_signoff_dir(tmp_path):
    write_record(tmp_path / "record.txt", load=400.0, vout=0.6)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_cli("record.txt", "--rload", RLOAD, env=env)
    assert result.returncode == 0, result.stderr
    check_figures(parse(result.stdout), expected(400.0, 0.6))


@pytest.mark.parametrize("bad", ["flipped", "missing"])
def test_cli_bad_case(tmp_path, bad):
    if bad == "flipped":
        path = write_record(tmp_path / "record.txt", current_sign=-1.0)
    else:
        path = tmp_path / "absent.txt"
    result = run_cli(path, "--rload", RLOAD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "power.py" in result.stderr


def test_cli_bad_reference_prints_nothing(tmp_path):
    good = write_record(tmp_path / "good.txt")
    bad = write_record(tmp_path / "bad.txt", stop=100e-9)
    result = run_cli(good, bad, "--rload", RLOAD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr
