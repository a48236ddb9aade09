#!/usr/bin/env python3
"""Datasheet curves from the model bench at three corners, pgood_th's samples and powerup (make datasheet-plots)."""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def curves(corner):
    path = RUNS / "model" / "spec" / "model" / corner / "model_curves.json"
    if not path.exists():
        sys.exit(f"datasheet_plots.py: {path} is missing; run make datasheet-plots")
    return json.loads(path.read_text())


def thresholds(corner):
    """Rising and falling thresholds of every pgood_th sample at a corner."""
    logs = sorted((RUNS / "pgood_th" / "spec" / "pgood_th").glob(f"{corner}_sample_*/run.log"))
    rising, falling = [], []
    for log in logs:
        found = dict(re.findall(r"(?m)^(vth_rise_v|vth_fall_v)\s*=\s*(\S+)", log.read_text()))
        if len(found) != 2:
            sys.exit(f"datasheet_plots.py: {log} printed no thresholds")
        rising.append(float(found["vth_rise_v"]))
        falling.append(float(found["vth_fall_v"]))
    if len(rising) < 2:
        sys.exit(f"datasheet_plots.py: no pgood_th samples at {corner}")
    return rising, falling


def light_load(corner):
    """VOUT settled into 20 kohm at -7 dBm from the powerup run."""
    log = RUNS / "powerup" / "spec" / "powerup" / corner / "run.log"
    found = re.findall(r"(?m)^vout_end_v\s*=\s*(\S+)", log.read_text()) if log.exists() else []
    if len(found) != 1:
        sys.exit(f"datasheet_plots.py: {log} printed no vout_end_v")
    return float(found[0])


def pce_plot(records):
    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    for corner, record in records.items():
        model = record["power"]
        axis.plot([p["pin_dbm"] for p in model], [p["pce_pct"] for p in model],
                  color=COLORS[corner], label=f"{corner} model")
        measured = record["comparison"]
        axis.plot([p["pin_dbm"] for p in measured], [p["transistors"]["pce_pct"] for p in measured],
                  "o", color=COLORS[corner], markersize=4, label=f"{corner} transistors")
    axis.axhline(30, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("PCE into 2 kohm (%)")
    axis.set_title("PCE against input power, extracted core")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "datasheet_pce.png", dpi=110)


def load_plot(records):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 5.0), sharex=True)
    for corner, record in records.items():
        model = record["load"]
        loads = [p["rload_ohm"] / 1e3 for p in model]
        top.semilogx(loads, [p["vout_v"] for p in model], color=COLORS[corner], label=corner)
        bottom.semilogx(loads, [p["pce_pct"] for p in model], color=COLORS[corner], label=corner)
        at_m7 = [p for p in record["comparison"] if p["pin_dbm"] == -7][0]["transistors"]
        light = light_load(corner)
        top.plot([2.0, 20.0], [at_m7["vout_v"], light], "o", color=COLORS[corner], markersize=4)
        bottom.plot([2.0, 20.0], [at_m7["pce_pct"], 100 * light ** 2 / 20e3 / 10 ** -0.7 / 1e-3], "o",
                    color=COLORS[corner], markersize=4)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("PCE (%)")
    bottom.set_xlabel("load (kohm)")
    top.set_title("At -7 dBm: model (lines), transistors (dots)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "datasheet_load.png", dpi=110)


def pgood_plot():
    figure, axis = plt.subplots(figsize=(5.2, 3.2))
    for row, corner in enumerate(CORNERS):
        rising, falling = thresholds(corner)
        axis.plot(rising, [row + 0.12] * len(rising), "|", color=COLORS[corner], markersize=12)
        axis.plot(falling, [row - 0.12] * len(falling), "|", color="gray", markersize=12)
    axis.axvspan(0.68, 0.92, color="tab:green", alpha=0.08)
    axis.set_yticks(range(len(CORNERS)), CORNERS)
    axis.set_xlabel("VOUT (V)")
    axis.set_title("PGOOD thresholds, 30 samples, rising and falling (gray)")
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "datasheet_pgood.png", dpi=110)


def main():
    records = {corner: curves(corner) for corner in CORNERS}
    pce_plot(records)
    load_plot(records)
    pgood_plot()


if __name__ == "__main__":
    main()
