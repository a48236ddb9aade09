#!/usr/bin/env python3
"""Plots for the README from the tt runs of `make plots`."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build/signoff"


def load(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    return dict(zip(names, table.T))


def plot(out, title, time, traces, legend, level):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, values in traces:
        ax.plot(time * 1e9, values, label=label)
    ax.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(title)
    ax.legend(loc=legend)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def powerup(out):
    waves = load(SIM / "gisbulkrect.sim.powerup/spec/powerup/tt/waves.txt")
    plot(out, "-7 dBm burst into 20 pF and 20 kohm, tt, extracted core", waves["time"],
         [("VOUT", waves["vout"]), ("PGOOD", waves["pgood"])], "lower right", 0.8)


def bridge(out):
    nodes = load(SIM / "gisbulkrect.sim.pce/spec/pce/tt/bridge.txt")
    last = nodes["time"] >= nodes["time"][-1] - 5 / 915e6
    time = nodes["time"][last] - nodes["time"][last][0]
    traces = [(label, nodes[name][last]) for name, label in
              (("rfpb", "RFPB"), ("rfnb", "RFNB"), ("vout", "VOUT"))]
    plot(out, "Bridge nodes at -7 dBm into 2 kohm, tt, extracted core", time, traces, "upper right", 0)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc"
    powerup(folder / "powerup_tt.png")
    bridge(folder / "bridge_tt.png")
