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


def powerup(out):
    waves = load(SIM / "gisbulkrect.sim.powerup/spec/powerup/tt/waves.txt")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(waves["time"] * 1e9, waves["vout"], label="VOUT")
    ax.plot(waves["time"] * 1e9, waves["pgood"], label="PGOOD")
    ax.axhline(0.8, color="grey", linewidth=0.6, linestyle="--")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("-7 dBm burst into 20 pF and 20 kohm, tt, schematic")
    ax.legend(loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def bridge(out):
    nodes = load(SIM / "gisbulkrect.sim.pce/spec/pce/tt/bridge.txt")
    t = nodes["time"]
    last = t >= t[-1] - 5 / 915e6
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("rfpb", "RFPB"), ("rfnb", "RFNB"), ("vout", "VOUT")):
        ax.plot((t[last] - t[last][0]) * 1e9, nodes[name][last], label=label)
    ax.axhline(0, color="grey", linewidth=0.6)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("Bridge nodes at -7 dBm into 2 kohm, tt, schematic")
    ax.legend(loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc"
    powerup(folder / "powerup_tt.png")
    bridge(folder / "bridge_tt.png")
