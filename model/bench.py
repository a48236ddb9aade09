#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model built from them, and whole-macro PCE against it."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as blocks  # noqa: E402
import power  # noqa: E402
from rectifier import Board, ModelError, Rectifier  # noqa: E402

ROOT = blocks.ROOT
POWERS = (-15, -12, -9, -7, -5, -3, 0)
# At -15 dBm the bridge barely conducts and its wells take about 2.5 us to settle
# (a 5 us run), so that run ends at 3 us; the others settle within the pce bench's 1.2 us.
STOP_NS = {-15: 3000}
RLOAD = 2000.0
LIGHT_LOAD = 20e3
CSTORE = 20e-12
SAMPLES = 12
# the application's burst edge (benches/board.inc's envelope)
RINGUP = 10e-9
JOBS = int(os.environ.get("MODEL_JOBS", "4"))


def largest_gap(pairs):
    """Largest |model - transistors| over (model, transistors) pairs, in points."""
    if not pairs:
        raise ModelError("no points to compare")
    return max(abs(model - transistors) for model, transistors in pairs)


def plan(header, netlist, folder):
    """Every run of the bench as (name, folder, deck), the longest first."""
    header_text = header.read_text()
    runs = [(f"pce{dbm:+d}", folder / f"pce{dbm:+d}", blocks.pce_deck(header, netlist, dbm, STOP_NS.get(dbm, 1200)))
            for dbm in POWERS]
    runs += [(f"core{index}", folder / f"core{index}", blocks.core_deck(header, netlist, amp))
             for index, amp in enumerate(blocks.CORE_AMPS)]
    runs.append(("shunt", folder / "shunt", blocks.shunt_deck(header, netlist)))
    runs.append(("delay", folder / "delay", blocks.delay_deck(header, netlist)))
    runs += [(f"sample{seed}", folder / f"sample{seed}", blocks.sample_deck(header_text, netlist, seed))
             for seed in range(1, SAMPLES + 1)]
    return runs


def build(folder, logs):
    """The model from the block runs."""
    core = blocks.build_core([folder / f"core{index}" / "core.txt" for index in range(len(blocks.CORE_AMPS))])
    shunt_v, shunt_i = blocks.reduce_shunt(folder / "shunt" / "shunt.txt")
    rising, falling = blocks.read_samples(logs[f"sample{seed}"] for seed in range(1, SAMPLES + 1))
    detector = {
        "ringup_s": RINGUP,
        "delay_s": blocks.reduce_delay(folder / "delay" / "delay.txt"),
        "vth_rise_mean_v": float(np.mean(rising)),
        "vth_rise_sigma_v": float(np.std(rising, ddof=1)),
        "vth_fall_mean_v": float(np.mean(falling)),
        "vth_fall_sigma_v": float(np.std(falling, ddof=1)),
        "vth_rise_samples_v": rising.tolist(),
        "vth_fall_samples_v": falling.tolist(),
    }
    board = Board.from_decks(ROOT / "benches" / "board.inc", ROOT / "benches" / "match.inc")
    return Rectifier(board, core, shunt_v, shunt_i, detector)


def curves(model):
    """Records for the datasheet at this corner; a point the tables do not reach is left out."""
    def tried(function, *args):
        try:
            return function(*args)
        except ModelError:
            return None

    power_sweep = [(dbm, tried(model.operating_point, dbm, RLOAD)) for dbm in range(-15, 6)]
    load_sweep = [(rload, tried(model.operating_point, -7, rload))
                  for rload in (500, 1000, 2000, 3000, 5000, 10000, 20000, 50000, 100000)]
    startup = [(dbm, cstore, tried(model.pgood_delay, dbm, LIGHT_LOAD, cstore))
               for dbm in (-12, -9, -7, -5, -3, 0) for cstore in (20e-12, 50e-12, 100e-12, 200e-12)]
    return {
        "power": [{"pin_dbm": dbm, **point} for dbm, point in power_sweep if point],
        "load": [{"rload_ohm": rload, **point} for rload, point in load_sweep if point],
        # a store that never reaches the threshold is written as null
        "startup": [{"pin_dbm": dbm, "cstore_f": cstore, "pgood_delay_s": delay if math.isfinite(delay) else None}
                    for dbm, cstore, delay in startup if delay is not None],
    }


def main():
    try:
        header, netlist, folder = blocks.environment_paths()
        runs = plan(header, netlist, folder)
        with ThreadPoolExecutor(JOBS) as pool:
            logs = dict(zip((name for name, _, _ in runs),
                            pool.map(lambda run: blocks.run_deck(run[1], run[2]), runs)))
        model = build(folder, logs)
        model.save(folder / "model.json")

        rows = []
        for dbm in POWERS:
            measured = power.measure(folder / f"pce{dbm:+d}" / "record.txt", RLOAD)
            predicted = model.operating_point(dbm, RLOAD)
            rows.append((dbm, predicted, measured))
        light = model.operating_point(-7, LIGHT_LOAD)
        spread = model.threshold_spread()
        delay = model.pgood_delay(-7, LIGHT_LOAD, CSTORE)
        record = {"comparison": [{"pin_dbm": dbm, "model": predicted, "transistors": measured}
                                 for dbm, predicted, measured in rows], **curves(model)}
        (folder / "model_curves.json").write_text(json.dumps(record, indent=1) + "\n")
    except (ModelError, power.RecordError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1

    print("pin_dbm  model_pct  transistor_pct  model_vout  transistor_vout")
    for dbm, predicted, measured in rows:
        print(f"{dbm:+4d}  {predicted['pce_pct']:8.2f}  {measured['pce_pct']:8.2f}"
              f"  {predicted['vout_v']:8.4f}  {measured['vout_v']:8.4f}")

    at_m7 = dict((dbm, (predicted, measured)) for dbm, predicted, measured in rows)[-7]
    figures = {
        "pce_err_pts": largest_gap([(predicted["pce_pct"], measured["pce_pct"]) for _, predicted, measured in rows]),
        "pce_model_pct": at_m7[0]["pce_pct"],
        "pce_transistor_pct": at_m7[1]["pce_pct"],
        "vout_light_model_v": light["vout_v"],
        "ripple_model_mv": 1e3 * model.ripple(-7, RLOAD, CSTORE),
        "pgood_delay_model_ns": 1e9 * delay if math.isfinite(delay) else -1,
        "vth_rise_mean_v": spread["mean_v"],
        "vth_rise_sigma_mv": 1e3 * spread["sigma_v"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
