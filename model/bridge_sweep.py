#!/usr/bin/env python3
"""Bridge and n-well switch sizes, each with its own match, at the corners that bound them."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import match  # noqa: E402
COPIED = ["circuits", "benches", "model", "signoff", "layout"]
FINGER = 4.0
DIFFUSION = 0.29

# PMOS/NMOS/node-side switch/VOUT-side switch, widths in um, a switch as W or W:L
DEFAULT = ["128/24/8/1", "160/24/8/1", "192/24/8/1", "160/16/8/1"]


def geometry(w, nf):
    """Junction areas and perimeters of nf fingers with shared inner diffusions."""
    wf = w / nf
    drains, sources = (nf // 2, nf // 2 + 1) if nf > 1 else (1, 1)
    return (f"ad={drains * wf * DIFFUSION:.4g} as={sources * wf * DIFFUSION:.4g} "
            f"pd={drains * 2 * (wf + DIFFUSION):.4g} ps={sources * 2 * (wf + DIFFUSION):.4g}")


def resize(text, names, w, l=None, nf=None):
    """Give each named instance a new width (and length), fingers of FINGER um."""
    nf = nf or max(1, round(w / FINGER))
    if nf > 1 and nf % 2:
        nf += 1
    for name in names:
        pattern = rf"^({name} .*? )w=\S+ l=(\S+)(?: nf=\S+)? ad=\S+ as=\S+ pd=\S+ ps=\S+"

        def line(match):
            size = f"w={w:g} l={match.group(2) if l is None else format(l, 'g')}"
            size += f" nf={nf}" if nf > 1 else ""
            return f"{match.group(1)}{size} {geometry(w, nf)}"
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise ValueError(f"instance {name} not found once")
    return text


def switch(spec):
    w, _, l = spec.partition(":")
    return float(w), (float(l) if l else None)


def prepare(candidate, base):
    pmos, nmos, node_side, vout_side = candidate.split("/")
    folder = base / candidate.replace("/", "_").replace(":", "l")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)

    bridge = folder / "circuits/bridge.sp"
    text = resize(bridge.read_text(), ["xmpp", "xmpn"], float(pmos))
    bridge.write_text(resize(text, ["xmnp", "xmnn"], float(nmos)))

    wellsw = folder / "circuits/wellsw.sp"
    w, l = switch(node_side)
    text = resize(wellsw.read_text(), ["xwp1", "xwn1"], w, l, nf=1)
    w, l = switch(vout_side)
    wellsw.write_text(resize(text, ["xwp2", "xwn2"], w, l, nf=1))

    # drawn cells are simulated from their layout, so the scripts get the same sizes
    layout = {"bridge": {"pmos": float(pmos), "nmos": float(nmos)},
              "wellsw": {"node_switch": switch(node_side)[0], "vout_switch": switch(vout_side)[0]}}
    for cell, sizes in layout.items():
        script = folder / "layout" / f"{cell}.tcl"
        text = script.read_text()
        for name, w in sizes.items():
            text = re.sub(rf"^set {name}_w \S+", f"set {name}_w {w:g}", text, flags=re.M)
            text = re.sub(rf"^set {name}_nf \S+", f"set {name}_nf {max(1, round(w / FINGER))}", text, flags=re.M)
        script.write_text(text)

    shutil.copy(ROOT / "Makefile", folder)
    subprocess.run(["make", "layout"], cwd=folder, check=True, capture_output=True)
    return folder


def figures(folder, bench, corner):
    return match.signoff_sim(bench, corner, root=folder.resolve())[0]


def evaluate(candidate, base):
    folder = prepare(candidate, base)
    log = subprocess.run([sys.executable, "model/match.py", "--work", str(folder / "build/match")],
                         cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "match.log").write_text(log.stdout + log.stderr)
    if log.returncode != 0:
        raise RuntimeError(f"{candidate}: match search failed, see {folder / 'match.log'}")
    light = re.search(r"VOUT into 20 kohm at ff_hot: (\S+) V", log.stdout)
    row = {"candidate": candidate, "vout20k_ff": float(light.group(1)) if light else float("nan")}
    for corner in ("tt", "ss_cold", "ff_hot"):
        pce = figures(folder, "pce", corner)
        row[corner] = pce["pce_pct"]
        if corner == "ss_cold":
            row["vfwd_ss"] = pce["vfwd_max_v"]
            row["crest_ss"] = pce["vcrest_over_vout_v"]
    return row


def attempt(candidate, base):
    try:
        return evaluate(candidate, base)
    except (RuntimeError, ValueError, subprocess.SubprocessError) as error:
        return error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="*", default=DEFAULT,
                        help="PMOS/NMOS/node-side/VOUT-side widths in um, a switch as W or W:L")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build/sweep"))
    args = parser.parse_args()

    base = Path(args.work)
    print("| PMOS/NMOS/node/VOUT (um) | PCE tt | PCE ss_cold | PCE ff_hot | VOUT 20 kohm ff_hot | "
          "fwd bias ss_cold | crest over VOUT ss_cold |", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        for candidate, outcome in zip(args.candidates, pool.map(lambda c: attempt(c, base), args.candidates)):
            if isinstance(outcome, Exception):
                print(f"| {candidate} | failed: {outcome} |", flush=True)
                continue
            row = outcome
            print(f"| {row['candidate']} | {row['tt']:.1f}% | {row['ss_cold']:.1f}% | {row['ff_hot']:.1f}% | "
                  f"{row['vout20k_ff']:.3f} V | {row['vfwd_ss']:.3f} V | {row['crest_ss']:.3f} V |", flush=True)


if __name__ == "__main__":
    main()
