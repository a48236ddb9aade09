"""Large-signal model of gisbulkrect: board network, core tables, detector."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F0 = 915e6
W0 = 2 * math.pi * F0


class ModelError(ValueError):
    """Parameters or a request the model cannot answer."""


class BelowTable(ModelError):
    """The board cannot drive the core up to the table's lowest amplitude."""


# board network at f0

@dataclass
class Board:
    """50 ohm source, lattice balun and L-match, every part with the same Q at f0."""
    lb: float
    cb: float
    lm: float
    csh: float
    q: float = 30.0
    rsrc: float = 50.0
    f0: float = F0

    @classmethod
    def from_decks(cls, board_inc, match_inc):
        """Read the part values from board.inc (Q, source) and match.inc (match)."""
        params = {}
        for path in (board_inc, match_inc):
            for line in Path(path).read_text().splitlines():
                if line.lower().startswith(".param"):
                    params.update((name.lower(), value) for name, value in
                                  re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line))
        try:
            return cls(lb=float(params["lb"]), cb=float(params["cb"]), lm=float(params["lm"]),
                       csh=float(params["csh"]), q=float(params["qpart"]),
                       rsrc=float(params["rsrc"]), f0=float(params["f0"]))
        except KeyError as missing:
            raise ModelError(f"board value {missing} not found in {board_inc} or {match_inc}") from None

    def solve(self, y_core):
        """Node voltages per volt of source EMF, with the core as y_core between P and N.

        Returns (vport, vpins): the source terminal and the differential pin voltage.
        """
        w = 2 * math.pi * self.f0
        z_l = lambda l: 1j * w * l + w * l / self.q
        z_c = lambda c: 1 / (1j * w * c) + 1 / (w * c * self.q)

        port, bp, bn, p, n = range(5)
        y = np.zeros((5, 5), complex)

        def stamp(a, b, admittance):
            y[a, a] += admittance
            if b is not None:
                y[b, b] += admittance
                y[a, b] -= admittance
                y[b, a] -= admittance

        stamp(port, None, 1 / self.rsrc)
        stamp(port, bp, 1 / z_l(self.lb))
        stamp(port, bn, 1 / z_c(self.cb))
        stamp(bp, None, 1 / z_c(self.cb))
        stamp(bn, None, 1 / z_l(self.lb))
        stamp(bp, p, 1 / z_l(self.lm / 2))
        stamp(bn, n, 1 / z_l(self.lm / 2))
        stamp(p, n, 1 / z_c(self.csh))
        stamp(p, n, y_core)

        # Norton source: EMF of 1 V behind rsrc
        current = np.zeros(5, complex)
        current[port] = 1 / self.rsrc
        v = np.linalg.solve(y, current)
        return v[port], v[p] - v[n]

    def emf(self, pin_dbm):
        """Peak source EMF for an available power in dBm."""
        return math.sqrt(8 * self.rsrc * 1e-3 * 10 ** (pin_dbm / 10))


# core: coupling capacitors, bridge, well switches and test gates

@dataclass
class Core:
    """Core at the pins, tabulated over differential pin amplitude and held VOUT.

    iout[v, a] is the DC current into VOUT, and g, b the fundamental admittance
    (P to N) at pin amplitude amps[a] with VOUT at vouts[v].
    """
    amps: np.ndarray
    vouts: np.ndarray
    iout: np.ndarray
    g: np.ndarray
    b: np.ndarray

    def __post_init__(self):
        for name in ("amps", "vouts", "iout", "g", "b"):
            setattr(self, name, np.asarray(getattr(self, name), float))
        shape = (len(self.vouts), len(self.amps))
        for name in ("iout", "g", "b"):
            if getattr(self, name).shape != shape:
                raise ModelError(f"core table {name} is {getattr(self, name).shape}, not {shape}")
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"core table {name} holds a non-finite value")
        for name in ("amps", "vouts"):
            axis = getattr(self, name)
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"core axis {name} must rise and hold two points or more")
        # Into a discharged store any bridge delivers more current the harder it is
        # driven, so a lowest-VOUT row that falls has the current's sign flipped.
        # Higher rows may fall, where a slipped bridge conducts back out of VOUT.
        if self.iout[0, -1] <= self.iout[0, 0]:
            raise ModelError("core output current falls with drive: is its sign flipped?")

    def at(self, amp, vout):
        """(iout, admittance) at one point, bilinear in the table."""
        if not self.amps[0] <= amp <= self.amps[-1] or not self.vouts[0] <= vout <= self.vouts[-1]:
            raise ModelError(f"({amp:.3f} V, {vout:.3f} V) lies outside the core table")
        j = min(np.searchsorted(self.amps, amp, side="right") - 1, len(self.amps) - 2)
        i = min(np.searchsorted(self.vouts, vout, side="right") - 1, len(self.vouts) - 2)
        s = (amp - self.amps[j]) / (self.amps[j + 1] - self.amps[j])
        r = (vout - self.vouts[i]) / (self.vouts[i + 1] - self.vouts[i])

        def blend(table):
            return ((1 - r) * ((1 - s) * table[i, j] + s * table[i, j + 1])
                    + r * ((1 - s) * table[i + 1, j] + s * table[i + 1, j + 1]))

        return blend(self.iout), complex(blend(self.g), blend(self.b))


# the macro: core, clamp and detector on VOUT, through the board

@dataclass
class Rectifier:
    board: Board
    core: Core
    shunt_v: np.ndarray
    shunt_i: np.ndarray
    detector: dict

    def shunt(self, vout):
        """Clamp and detector current drawn from VOUT."""
        return float(np.interp(vout, self.shunt_v, self.shunt_i))

    def net_current(self, amp, vout, rload):
        """Current left to charge the storage capacitor."""
        return self.core.at(amp, vout)[0] - vout / rload - self.shunt(vout)

    def drive(self, emf, vout, near=None):
        """Pin amplitude that the board gives the core at a fixed VOUT.

        The amplitude is where |vpins(amp)| * emf falls through amp. Where the
        table gives more than one such crossing, the one nearest the previous
        amplitude of a scan is kept, so the drive follows the store as it charges.
        """
        def excess(amp):
            return abs(self.board.solve(self.core.at(amp, vout)[1])[1]) * emf - amp

        amps = self.core.amps
        values = [excess(amp) for amp in amps]
        brackets = [(low, high) for low, high, above, below in zip(amps[:-1], amps[1:], values[:-1], values[1:])
                    if above > 0 >= below]
        if not brackets:
            where = f"the core table ({emf:.4f} V EMF, VOUT {vout:.3f} V)"
            if values[0] < 0:
                raise BelowTable(f"drive lies below {where}")
            raise ModelError(f"drive lies above {where}")
        reference = amps[0] if near is None else near
        low, high = min(brackets, key=lambda pair: min(abs(pair[0] - reference), abs(pair[1] - reference)))
        for _ in range(50):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def charging(self, emf, vout, rload, near=None):
        """(current left to charge the store, pin amplitude) at a VOUT, the drive settled.

        Where the core is too heavy for the board to reach the table's lowest
        amplitude, the current there bounds the charge from above, since the
        core's current rises with drive. A bound that is not negative tells
        nothing, so it is refused.
        """
        try:
            amp = self.drive(emf, vout, near)
        except BelowTable:
            amp = self.core.amps[0]
            bound = self.net_current(amp, vout, rload)
            if bound > 0:
                raise
            return bound, amp
        return self.net_current(amp, vout, rload), amp

    def operating_point(self, pin_dbm, rload, step=0.01):
        """Settled state at an available power into a load: PCE, VOUT, drive, return loss.

        VOUT settles where the charging current first falls to zero on its way
        up from a discharged store, so the levels are scanned upward.
        """
        emf = self.board.emf(pin_dbm)
        low = self.core.vouts[0]
        current, amp = self.charging(emf, low, rload)
        if current <= 0:
            vout = low
        else:
            for high in np.arange(low + step, self.core.vouts[-1] + step / 2, step):
                current, next_amp = self.charging(emf, high, rload, amp)
                if current <= 0:
                    break
                low, amp = high, next_amp
            else:
                raise ModelError(f"VOUT runs above the core table at {pin_dbm} dBm into {rload:g} ohm")
            for _ in range(40):
                middle = 0.5 * (low + high)
                if self.charging(emf, middle, rload, amp)[0] > 0:
                    low = middle
                else:
                    high = middle
            vout = 0.5 * (low + high)
            amp = self.drive(emf, vout, amp)

        _, y_core = self.core.at(amp, vout)
        vport, vpins = self.board.solve(y_core)
        available = emf ** 2 / (8 * self.board.rsrc)
        iport = (1 - vport) / self.board.rsrc
        delivered = 0.5 * (vport * iport.conjugate()).real * emf ** 2
        core_in = 0.5 * y_core.real * abs(vpins * emf) ** 2
        load = vout ** 2 / rload
        return {
            "pce_pct": 100 * load / available,
            "vout_v": vout,
            "amp_v": amp,
            "rl_db": 10 * math.log10(max(1 - delivered / available, 1e-6)),
            "board_pct": 100 * core_in / delivered,
            "core_pct": 100 * load / core_in,
        }

    def ripple(self, pin_dbm, rload, cstore):
        """Peak-to-peak ripple: the load drains the store between two crests a period."""
        vout = self.operating_point(pin_dbm, rload)["vout_v"]
        return vout / rload / (2 * self.board.f0 * cstore)

    def charge_time(self, pin_dbm, rload, cstore, vtarget, steps=400):
        """Time for VOUT to rise from 0 to vtarget, the drive following VOUT quasi-statically.

        t = integral of C / (i_core - v / R - i_shunt) dv. Returns inf if the
        current runs out before vtarget.
        """
        emf = self.board.emf(pin_dbm)
        levels = np.linspace(0, vtarget, steps + 1)
        currents, amp = [], None
        for level in levels:
            current, amp = self.charging(emf, level, rload, amp)
            currents.append(current)
        currents = np.array(currents)
        if np.any(currents <= 0):
            return math.inf
        inverse = cstore / currents
        return float(np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(levels)))

    def pgood_delay(self, pin_dbm, rload, cstore):
        """PGOOD after a burst: VOUT past the mean rising threshold, or the detector's start-up if later.

        The reference starts up while the store charges, so the two overlap.
        """
        detector = self.detector
        charge = self.charge_time(pin_dbm, rload, cstore, detector["vth_rise_mean_v"])
        return detector["ringup_s"] + max(charge, detector["delay_s"])

    def threshold_spread(self, low=0.68, high=0.92):
        """Rising threshold as mean and sigma, its 3-sigma window, and the share inside [low, high]."""
        mean = self.detector["vth_rise_mean_v"]
        sigma = self.detector["vth_rise_sigma_v"]
        phi = lambda x: 0.5 * (1 + math.erf(x / math.sqrt(2)))
        inside = phi((high - mean) / sigma) - phi((low - mean) / sigma) if sigma > 0 else float(low <= mean <= high)
        return {"mean_v": mean, "sigma_v": sigma, "low_v": mean - 3 * sigma,
                "high_v": mean + 3 * sigma, "inside": inside}

    # parameters on disk

    def save(self, path):
        data = {
            "board": vars(self.board),
            "core": {name: getattr(self.core, name).tolist() for name in ("amps", "vouts", "iout", "g", "b")},
            "shunt_v": list(map(float, self.shunt_v)),
            "shunt_i": list(map(float, self.shunt_i)),
            "detector": self.detector,
        }
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            return cls(Board(**data["board"]), Core(**data["core"]),
                       np.asarray(data["shunt_v"], float), np.asarray(data["shunt_i"], float),
                       dict(data["detector"]))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: cannot read model parameters ({error})") from None
