import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import match  # noqa: E402

W0 = match.W0


# lossless board, solved node by node

def input_impedance(values, y_load):
    """Impedance at the source terminal of the lossless balun and L-match into y_load."""
    lb, cb, lm, csh = (values[k] for k in ("lb", "cb", "lm", "csh"))
    y_l = lambda l: 1 / (1j * W0 * l)
    y_c = lambda c: 1j * W0 * c
    # nodes: 0 port, 1 bp, 2 bn, 3 P, 4 N
    y = np.zeros((5, 5), complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(0, 1, y_l(lb))
    branch(0, 2, y_c(cb))
    branch(1, None, y_c(cb))
    branch(2, None, y_l(lb))
    branch(1, 3, y_l(lm / 2))
    branch(2, 4, y_l(lm / 2))
    branch(3, 4, y_c(csh) + y_load)
    # a pico-siemens to ground keeps the matrix regular at the lattice's resonance
    y += 1e-12 * np.eye(5)
    current = np.zeros(5, complex)
    current[0] = 1
    return np.linalg.solve(y, current)[0]


@pytest.mark.parametrize("rp, cp", [(3000, 180e-15), (1500, 60e-15), (6000, 400e-15)])
def test_design_presents_50_ohm(rp, cp):
    values = match.design(1 / rp, W0 * cp)
    z = input_impedance(values, 1 / rp + 1j * W0 * cp)
    gamma = abs((z - 50) / (z + 50))
    assert gamma < 1e-6


def test_design_misses_a_different_core():
    values = match.design(1 / 3000, W0 * 180e-15)
    z = input_impedance(values, 1 / 1500 + 1j * W0 * 180e-15)
    assert abs((z - 50) / (z + 50)) > 0.2


# admittance from a pins record

def write_pins(path, g, b, amplitude=0.9, step=5e-12, length=210e-9):
    t = np.arange(0, length, step)
    v = amplitude * np.sin(W0 * t)
    # i = g v + b dv/d(w t)
    i = g * v + b * amplitude * np.cos(W0 * t)
    rows = np.column_stack([t, v / 2, -v / 2, i, -i])
    with open(path, "w") as handle:
        handle.write(" time rfp rfn ipinp ipinn\n")
        for row in rows:
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


@pytest.mark.parametrize("g, b", [(1 / 3000, W0 * 180e-15), (1 / 800, -W0 * 50e-15)])
def test_core_admittance_known(tmp_path, g, b):
    path = tmp_path / "pins.txt"
    write_pins(path, g, b)
    g_read, b_read = match.core_admittance(path)
    assert g_read == pytest.approx(g, rel=1e-3)
    assert b_read == pytest.approx(b, rel=1e-3)


def test_core_admittance_missing_file(tmp_path):
    with pytest.raises(match.power.RecordError):
        match.core_admittance(tmp_path / "none.txt")


def test_core_admittance_truncated(tmp_path):
    path = tmp_path / "pins.txt"
    write_pins(path, 1 / 3000, W0 * 180e-15, length=100e-9)
    with pytest.raises(match.power.RecordError):
        match.core_admittance(path)


def test_core_admittance_garbled(tmp_path):
    path = tmp_path / "pins.txt"
    path.write_text(" time rfp rfn ipinp ipinn\n0 1 2 x 4\n")
    with pytest.raises(match.power.RecordError):
        match.core_admittance(path)


# the search on a diode and resistor behind the real board

def test_search_on_diode_load(tmp_path):
    deck = ROOT / "tests/cases/match_diode.sp"
    values, figures, (g, b) = match.search(match.DeckRunner(deck, match.MACRO), tmp_path, 8, match.MACRO)
    # the pins' resistor alone is 4 kohm and the diodes only lower it
    assert 1 / g < 4000
    assert b > 0
    assert figures["rl_db"] < -20
    assert 0 < figures["pce_pct"] < 100
