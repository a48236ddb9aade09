"""Tests of model/bulkgain_sweep.py on a hand-written signoff --out folder of three runs."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "bulkgain_sweep"
sys.path.insert(0, str(ROOT / "model"))

import bulkgain_sweep  # noqa: E402

RUNS = ("spec", "bulkgain")


def copy_case(tmp_path):
    out = tmp_path / "out"
    shutil.copytree(CASE, out)
    return out


def test_known_table(capsys):
    rows = bulkgain_sweep.read_sweep(CASE)
    # the folder without --at keeps the deck's -7 dBm, the others take the last .param
    assert [row["pin_dbm"] for row in rows] == [-15, -7, 5]
    assert rows[1]["pce_pct"] == 36.2831 and rows[1]["vfwd_max_v"] == 0.213605
    assert rows[2]["gain_pts"] == 1.25 and rows[2]["vfwd_tied_max_v"] == 0.35
    assert bulkgain_sweep.main([str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["pin_dbm", "PCE", "macro", "(%)", "PCE", "tied", "(%)", "gain_pts",
                                "vfwd", "macro", "(V)", "vfwd", "tied", "(V)"]
    assert lines[3].split() == ["-15", "20.50", "21.00", "-0.50", "0.100", "0.120"]
    assert lines[4].split() == ["-7", "36.28", "37.28", "-1.00", "0.214", "0.250"]
    assert lines[5].split() == ["5", "30.00", "28.75", "1.25", "0.080", "0.350"]
    assert len(lines) == 7


def test_garbled_figure_fails(tmp_path, capsys):
    out = copy_case(tmp_path)
    log = out.joinpath(*RUNS, "tt", "run.log")
    log.write_text(log.read_text().replace("vfwd_tied_max_v = 0.25", "vfwd_tied_max_v = 0.2.5"))
    assert bulkgain_sweep.main([str(out)]) == 1
    assert "vfwd_tied_max_v is not a number" in capsys.readouterr().err


def test_missing_post_log_fails_with_the_row_shown(tmp_path, capsys):
    out = copy_case(tmp_path)
    out.joinpath(*RUNS, "tt_pin_dbm_5.0", "post.log").unlink()
    assert bulkgain_sweep.main([str(out)]) == 1
    text = capsys.readouterr().out
    assert "pin_dbm 5: no post.log" in text
    assert [line.split()[:4] for line in text.splitlines() if line.lstrip().startswith("5 ")] == [["5", "--", "--", "--"]]


def test_refused_record_gives_power_py_reason(tmp_path, capsys):
    out = copy_case(tmp_path)
    out.joinpath(*RUNS, "tt_pin_dbm_-15.0", "post.log").write_text(
        "power.py: record_tied.txt: VOUT is not settled: 0.1 V then 0.11 V over the window\n")
    assert bulkgain_sweep.main([str(out)]) == 1
    assert "pin_dbm -15: power.py: record_tied.txt: VOUT is not settled" in capsys.readouterr().out


def test_no_runs_fails(tmp_path, capsys):
    assert bulkgain_sweep.main([str(tmp_path)]) == 1
    assert "no runs of bulkgain" in capsys.readouterr().err
