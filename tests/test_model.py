"""Tests of the efficiency model and its block-run reductions, on cases of known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import characterise  # noqa: E402
import match  # noqa: E402
import power  # noqa: E402
from rectifier import F0, W0, Board, Core, ModelError, Rectifier  # noqa: E402

RIN = 2500.0
CIN = 180e-15
# linear core: i = K * amp - vout / RO
K = 1e-3
RO = 1000.0
AMPS = np.linspace(0.1, 3.0, 30)
VOUTS = np.linspace(0.0, 2.0, 21)


def lossless_board(rin=RIN, cin=CIN):
    """The project's match design for a core of rin and cin, with parts of Q 1e9."""
    values = match.design(1 / rin, W0 * cin)
    return Board(q=1e9, **values)


def linear_core(sign=1.0, rin=RIN, cin=CIN):
    amp, vout = np.meshgrid(AMPS, VOUTS)
    return Core(amps=AMPS, vouts=VOUTS, iout=sign * (K * amp - vout / RO),
                g=np.full(amp.shape, 1 / rin), b=np.full(amp.shape, W0 * cin))


def linear_model(**detector):
    return Rectifier(lossless_board(), linear_core(), np.array([0.0, 2.0]), np.zeros(2),
                     {"ringup_s": 0.0, "delay_s": 0.0, "vth_rise_mean_v": 0.8,
                      "vth_rise_sigma_v": 0.02, **detector})


# board network

def test_emf_gives_available_power():
    board = lossless_board()
    emf = board.emf(-7)
    assert emf ** 2 / (8 * board.rsrc) == pytest.approx(10 ** -0.7 * 1e-3, rel=1e-9)


def test_matched_board_delivers_everything_to_the_core():
    board = lossless_board()
    vport, vpins = board.solve(1 / RIN + 1j * W0 * CIN)

    # a 50 ohm match halves the EMF at the port, in phase with the source
    assert vport == pytest.approx(0.5, abs=1e-6)

    # all the available power reaches the core: g |v|^2 / 2 = 1 / (8 rsrc)
    assert 0.5 / RIN * abs(vpins) ** 2 == pytest.approx(1 / (8 * board.rsrc), rel=1e-6)


def test_lossy_board_passes_less():
    lossy = Board(**{**vars(lossless_board()), "q": 30.0})
    _, vpins = lossy.solve(1 / RIN + 1j * W0 * CIN)
    passed = 0.5 / RIN * abs(vpins) ** 2 * 8 * lossy.rsrc
    assert 0.7 < passed < 0.95


def test_board_read_from_the_project_decks():
    board = Board.from_decks(ROOT / "benches" / "board.inc", ROOT / "benches" / "match.inc")
    assert board.q == 30 and board.rsrc == 50 and board.f0 == F0
    assert 1e-9 < board.lb < 1e-7 and 1e-13 < board.cb < 1e-11


def test_board_missing_value_fails(tmp_path):
    cut = tmp_path / "match.inc"
    cut.write_text(".param lb=1.6e-08 cb=1.9e-12 lm=1.25e-07\n")
    with pytest.raises(ModelError, match="csh"):
        Board.from_decks(ROOT / "benches" / "board.inc", cut)


# operating point

def test_operating_point_of_a_linear_core():
    model = linear_model()
    rload = 2000.0
    point = model.operating_point(-7, rload)

    # matched and lossless: amp = sqrt(2 Pav Rin), then K amp = v (1/RO + 1/RL)
    available = 10 ** -0.7 * 1e-3
    amp = math.sqrt(2 * available * RIN)
    vout = K * amp / (1 / RO + 1 / rload)
    assert point["amp_v"] == pytest.approx(amp, rel=1e-4)
    assert point["vout_v"] == pytest.approx(vout, rel=1e-4)
    assert point["pce_pct"] == pytest.approx(100 * vout ** 2 / rload / available, rel=1e-4)
    assert point["rl_db"] < -40


def test_flipped_core_current_is_refused():
    with pytest.raises(ModelError, match="sign"):
        linear_core(sign=-1.0)


def test_garbled_core_table_is_refused():
    core = linear_core()
    with pytest.raises(ModelError, match="non-finite"):
        Core(amps=core.amps, vouts=core.vouts, iout=np.where(core.iout > 0.5e-3, np.nan, core.iout),
             g=core.g, b=core.b)
    with pytest.raises(ModelError, match="shape|is"):
        Core(amps=core.amps, vouts=core.vouts, iout=core.iout[:-1], g=core.g, b=core.b)


def test_power_outside_the_table_is_refused():
    with pytest.raises(ModelError, match="core table"):
        linear_model().operating_point(+20, 2000.0)


def test_drive_below_the_table_is_refused_unless_the_store_discharges():
    model = linear_model()
    high = Core(amps=AMPS[20:], vouts=VOUTS, iout=model.core.iout[:, 20:], g=model.core.g[:, 20:],
                b=model.core.b[:, 20:])
    model.core = high

    # at -20 dBm the board cannot reach 2.1 V, and the core would still charge there
    with pytest.raises(ModelError, match="below"):
        model.operating_point(-20, 2000.0)

    # with VOUT far above what the drive can hold, the bound is negative and is kept
    current, amp = model.charging(model.board.emf(-20), 1.9, 2000.0)
    assert current < 0 and amp == AMPS[20]


def test_charge_time_and_ripple():
    model = linear_model()
    amp = math.sqrt(2 * 10 ** -0.7 * 1e-3 * RIN)

    # no load and no shunt: dv/dt = (K amp - v/RO) / C, an RC charge toward K amp RO
    final = K * amp * RO
    expected = RO * 20e-12 * math.log(final / (final - 0.5))
    assert model.charge_time(-7, 1e15, 20e-12, 0.5) == pytest.approx(expected, rel=1e-3)

    vout = model.operating_point(-7, 2000.0)["vout_v"]
    assert model.ripple(-7, 2000.0, 20e-12) == pytest.approx(vout / 2000.0 / (2 * F0 * 20e-12), rel=1e-6)


def test_pgood_delay_overlaps_charge_and_start_up():
    slow_detector = linear_model(ringup_s=10e-9, delay_s=1e-6)
    assert slow_detector.pgood_delay(-7, 1e15, 20e-12) == pytest.approx(1.01e-6)

    charge = linear_model().charge_time(-7, 1e15, 200e-12, 0.8)
    fast_detector = linear_model(ringup_s=10e-9, delay_s=100e-9)
    assert charge > 100e-9
    assert fast_detector.pgood_delay(-7, 1e15, 200e-12) == pytest.approx(10e-9 + charge)


def test_threshold_spread():
    spread = linear_model(vth_rise_sigma_v=0.04).threshold_spread(0.68, 0.92)
    assert spread["low_v"] == pytest.approx(0.68) and spread["high_v"] == pytest.approx(0.92)
    assert spread["inside"] == pytest.approx(0.9973, abs=1e-4)


def test_parameters_round_trip_and_garbled_file(tmp_path):
    model = linear_model()
    model.save(tmp_path / "model.json")
    again = Rectifier.load(tmp_path / "model.json")
    assert again.operating_point(-7, 2000.0)["pce_pct"] == pytest.approx(
        model.operating_point(-7, 2000.0)["pce_pct"])

    (tmp_path / "cut.json").write_text((tmp_path / "model.json").read_text()[:200])
    with pytest.raises(ModelError):
        Rectifier.load(tmp_path / "cut.json")
    with pytest.raises(ModelError):
        Rectifier.load(tmp_path / "absent.json")


# the bench's comparison

def test_largest_gap_in_both_orders():
    assert bench.largest_gap([(30.0, 33.5), (40.0, 38.0)]) == pytest.approx(3.5)
    assert bench.largest_gap([(40.0, 38.0), (30.0, 33.5)]) == pytest.approx(3.5)
    assert bench.largest_gap([(33.5, 30.0), (38.0, 40.0)]) == pytest.approx(3.5)
    with pytest.raises(ModelError):
        bench.largest_gap([])


# reductions of the block runs

def write_core_record(path, amp, iouts, rin, cin, stop=None, step=10e-12):
    """Pins driven at one amplitude into rin parallel cin, the DC output current stepped."""
    stop = stop or len(iouts) * characterise.STEP
    time = np.arange(round(stop / step) + 1) * step
    index = np.minimum((time // characterise.STEP).astype(int), len(iouts) - 1)
    v = amp * np.sin(W0 * time)
    i = v / rin + cin * amp * W0 * np.cos(W0 * time)
    lines = [" time rfp rfn ip in iout"]
    for row in zip(time, v / 2, -v / 2, i, -i, np.asarray(iouts)[index]):
        lines.append(" ".join(f"{value: .9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_core_reduction_recovers_admittance_and_current(tmp_path):
    path = write_core_record(tmp_path / "core.txt", 0.8, (300e-6, 2e-6), 3000.0, 200e-15)
    rows = characterise.reduce_core(path, 0.8, vouts=(0.0, 0.5))
    for (iout, g, b), expected in zip(rows, (300e-6, 2e-6)):
        assert iout == pytest.approx(expected, rel=1e-6)
        assert 1 / g == pytest.approx(3000.0, rel=1e-3)
        assert b / W0 == pytest.approx(200e-15, rel=1e-3)


def test_core_table_orientation(tmp_path):
    records = [write_core_record(tmp_path / f"core{amp}.txt", amp, (amp * 1e-3, amp * 0.5e-3), 3000.0, 200e-15)
               for amp in (0.5, 1.0)]
    core = characterise.build_core(records, amps=(0.5, 1.0), vouts=(0.0, 0.5))
    assert core.at(1.0, 0.0)[0] == pytest.approx(1e-3, rel=1e-6)
    assert core.at(0.5, 0.5)[0] == pytest.approx(0.25e-3, rel=1e-6)


def test_core_reduction_refuses_a_truncated_record(tmp_path):
    path = write_core_record(tmp_path / "core.txt", 0.8, (300e-6, 2e-6), 3000.0, 200e-15,
                             stop=1.5 * characterise.STEP)
    with pytest.raises(power.RecordError, match="does not cover"):
        characterise.reduce_core(path, 0.8, vouts=(0.0, 0.5))


def test_core_reduction_refuses_a_wrong_amplitude(tmp_path):
    path = write_core_record(tmp_path / "core.txt", 0.8, (300e-6, 2e-6), 3000.0, 200e-15)
    with pytest.raises(power.RecordError, match="amplitude"):
        characterise.reduce_core(path, 0.4, vouts=(0.0, 0.5))


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "shunt.txt"
    path.write_text(" v-sweep ishunt\n 0.0 0.0\n 0.1 abc\n")
    with pytest.raises(power.RecordError):
        characterise.reduce_shunt(path)
    with pytest.raises(power.RecordError):
        characterise.reduce_shunt(tmp_path / "absent.txt")


def test_detector_delay(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    vout = np.minimum(time / 100e-9, 1.0)
    pgood = np.where(time >= 600e-9, vout, 0.0)
    lines = [" time vout pgood"] + [f" {t:.9e} {v:.9e} {p:.9e}" for t, v, p in zip(time, vout, pgood)]
    (tmp_path / "delay.txt").write_text("\n".join(lines) + "\n")
    assert characterise.reduce_delay(tmp_path / "delay.txt") == pytest.approx(600e-9, abs=1.5e-9)

    never = [" time vout pgood"] + [f" {t:.9e} {v:.9e} 0.0" for t, v in zip(time, vout)]
    (tmp_path / "never.txt").write_text("\n".join(never) + "\n")
    with pytest.raises(power.RecordError, match="never"):
        characterise.reduce_delay(tmp_path / "never.txt")


def test_samples_need_both_thresholds():
    rising, falling = characterise.read_samples(["vth_rise_v = 0.79\nvth_fall_v = 0.75\n"] * 2)
    assert list(rising) == [0.79, 0.79] and list(falling) == [0.75, 0.75]
    with pytest.raises(ModelError):
        characterise.read_samples(["vth_rise_v = 0.79\n"])
