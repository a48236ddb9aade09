"""Block runs that give the model its parameters, and their reduction."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import power
from rectifier import W0, Core, ModelError

ROOT = Path(__file__).resolve().parent.parent

# core table: one run a differential pin amplitude (V peak), VOUT stepped up within it
# as the store charges in use, so the bridge is never caught latched
CORE_AMPS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5, 1.7, 1.9, 2.2, 2.5)
CORE_VOUTS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.45)
STEP = 40e-9
EDGE = 2e-9
# whole periods averaged at the end of each step, after the wells and plates have settled
PERIODS = 16

CORE_COLUMNS = ("time", "rfp", "rfn", "ip", "in", "iout")
SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted", re.I | re.M)


def includes(header, netlist, *levels):
    """The kit's models, the blocks (drawn ones from their extraction) and level files."""
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / level}.sp" for level in levels]
    return "\n".join(lines)


def core_deck(header, netlist, amp):
    """Core driven differentially through 1 ohm a side, VOUT held and stepped up."""
    points = []
    for index, vout in enumerate(CORE_VOUTS):
        start = index * STEP
        points += [f"{start + (EDGE if index else 0):.4g} {vout}", f"{start + STEP:.4g} {vout}"]
    end = len(CORE_VOUTS) * STEP
    return f"""core: rectifier core at {amp} V pin amplitude, VOUT stepped
{includes(header, netlist, "rectcore")}
.param f0=915e6 amp={amp}
bsp sp 0 v={{amp/2*sin(2*pi*f0*time)}}
bsn sn 0 v={{-amp/2*sin(2*pi*f0*time)}}
rsp sp RFP 1
rsn sn RFN 1
xcore RFP RFN RFPB RFNB VOUT 0 PWP PWN NWP NWN rectcore
xtest 0 VOUT 0 PWP PWN NWP NWN TLOAD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT testgate
xload TLOAD 0 tload
vhold VOUT 0 pwl({' '.join(points)})
.control
save RFP RFN sp sn vhold#branch
tran 5p {end:.4g} 0 20p uic
let ip = sp - rfp
let in = sn - rfn
let iout = vhold#branch
linearize rfp rfn ip in iout
set wr_singlescale
set wr_vecnames
wrdata core.txt rfp rfn ip in iout
.endc
.end
"""


def shunt_deck(header, netlist):
    """Clamp and detector on a VOUT swept down from 1.8 V, as from a running state."""
    return f"""shunt: clamp and detector current against VOUT
{includes(header, netlist, "pgood")}
vhold VOUT 0 1.8
xclamp VOUT 0 clamp
xdet VOUT 0 PGOOD pgood
cpg PGOOD 0 50f
.control
dc vhold 1.8 0 -0.01
let ishunt = -vhold#branch
set wr_singlescale
set wr_vecnames
wrdata shunt.txt ishunt
.endc
.end
"""


def delay_deck(header, netlist, vend=1.0, tramp=100e-9):
    """Detector from discharged, VOUT ramped through 100 ohm as a burst charges the store."""
    return f"""delay: detector from discharged on a VOUT ramp
{includes(header, netlist, "pgood")}
vsrc src 0 pwl(0 0 {tramp:.4g} {vend})
rsrc src VOUT 100
xdet VOUT 0 PGOOD pgood
cpg PGOOD 0 50f
.control
save VOUT PGOOD
tran 1n 3u 0 1n uic
linearize vout pgood
set wr_singlescale
set wr_vecnames
wrdata delay.txt vout pgood
.endc
.end
"""


def sample_deck(header_text, netlist, seed):
    """pgood_th's deck for one mismatch sample, the kit's mismatch switched on."""
    header_text = re.sub(r"(?m)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", header_text)
    header_text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", header_text)
    if ".param MC_MM_SWITCH=1" not in header_text or f"seed={seed}" not in header_text:
        raise ModelError("the header has no mismatch switch or seed to set")
    title, body = (ROOT / "benches" / "pgood_th.sp").read_text().split("\n", 1)
    body = body.replace(".include circuits/pgood.sp", f".include {ROOT / 'circuits' / 'pgood.sp'}")
    return f"{title} (sample {seed})\n{header_text}\n.include {netlist}\n{body}"


def pce_deck(header, netlist, pin_dbm, stop_ns=1200):
    """The pce bench at another input power, its 200 ns record ending at stop_ns."""
    title, body = (ROOT / "benches" / "pce.sp").read_text().split("\n", 1)
    body = re.sub(r"\.include (circuits|benches)/", rf".include {ROOT}/\1/", body)
    body, count = re.subn(r"(?m)^(\.param pin_dbm=)\S+", rf"\g<1>{pin_dbm:g}", body)
    body, runs = re.subn(r"(?m)^tran 5p 1200n 1000n 20p uic$", f"tran 5p {stop_ns}n {stop_ns - 200}n 20p uic", body)
    if count != 1 or runs != 1:
        raise ModelError("benches/pce.sp no longer has the .param pin_dbm and tran lines to set")
    return f"{title} ({pin_dbm:g} dBm)\n.include {header}\n.include {netlist}\n{body}"


# running

def run_deck(folder, text, minutes=30):
    """Run one deck with ngspice in its own folder; refuse any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=60 * minutes)
    text = (folder / "run.log").read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed in {folder}: {reason}")
    return text


# reduction

def step_windows(count=len(CORE_VOUTS), step=STEP, periods=PERIODS, f0=W0 / (2 * math.pi)):
    """(start, end) of the averaging window, ending half an edge before each step's end."""
    ends = [(k + 1) * step - EDGE / 2 for k in range(count)]
    return [(end - periods / f0, end) for end in ends]


def phasor(time, values, start, end):
    """Fundamental at f0 over [start, end], whole periods, trapezoidal."""
    turn = np.exp(-1j * W0 * time)
    real = power.mean_between(time, values * turn.real, start, end)
    imaginary = power.mean_between(time, values * turn.imag, start, end)
    return 2 * complex(real, imaginary)


def reduce_core(path, amp, vouts=CORE_VOUTS):
    """Output current and fundamental admittance at each VOUT step of one core record."""
    record = power.read_record(path, CORE_COLUMNS)
    time = record["time"]
    rows = []
    for (start, end), vout in zip(step_windows(len(vouts)), vouts):
        inside = (time >= start) & (time < end)
        if time[0] > start or time[-1] < end * (1 - 1e-6) or inside.sum() < 16 * PERIODS:
            raise power.RecordError(f"{path}: record does not cover the step to {vout} V")
        v = phasor(time, record["rfp"] - record["rfn"], start, end)
        i = phasor(time, (record["ip"] - record["in"]) / 2, start, end)
        if abs(abs(v) / amp - 1) > 0.05:
            raise power.RecordError(f"{path}: pin amplitude {abs(v):.3f} V where {amp} V was set")
        y = i / v
        rows.append((power.mean_between(time, record["iout"], start, end), y.real, y.imag))
    return rows


def build_core(records, amps=CORE_AMPS, vouts=CORE_VOUTS):
    """Core table from one record an amplitude."""
    table = np.array([reduce_core(path, amp, vouts) for path, amp in zip(records, amps)])
    return Core(amps=np.array(amps), vouts=np.array(vouts),
                iout=table[:, :, 0].T, g=table[:, :, 1].T, b=table[:, :, 2].T)


def reduce_shunt(path):
    """Shunt current against VOUT from the swept record, VOUT rising."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise power.RecordError(f"{path}: cannot read record ({error})") from None
    _, _, body = text.partition("\n")
    try:
        table = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise power.RecordError(f"{path}: garbled record ({error})") from None
    if table.shape[0] < 10 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise power.RecordError(f"{path}: short or garbled shunt record")
    order = np.argsort(table[:, 0])
    return table[order, 0], table[order, 1]


def reduce_delay(path):
    """Time from the ramp's start to PGOOD's rise (above VOUT/2 with VOUT past 0.3 V)."""
    record = power.read_record(path, ("time", "vout", "pgood"))
    high = (record["pgood"] > record["vout"] / 2) & (record["vout"] > 0.3)
    if not high.any() or not high[-1]:
        raise power.RecordError(f"{path}: PGOOD never rose, or fell again")
    return float(record["time"][np.argmax(high)] - record["time"][0])


def read_samples(logs):
    """Rising and falling thresholds printed by pgood_th, one log a sample."""
    rising, falling = [], []
    for text in logs:
        found = dict(re.findall(r"(?m)^(vth_rise_v|vth_fall_v)\s*=\s*(\S+)", text))
        if set(found) != {"vth_rise_v", "vth_fall_v"}:
            raise ModelError("a pgood_th sample printed no threshold")
        rising.append(float(found["vth_rise_v"]))
        falling.append(float(found["vth_fall_v"]))
    return np.array(rising), np.array(falling)


def environment_paths():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, which signoff sets for a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: run the model bench through signoff") from None
