"""Design calculation of eq. 7 on rings and offsets with known answers."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import eq7  # noqa: E402
from eq7 import Eq7Error, Ring, RingPoint  # noqa: E402

CEQ = 0.5e-12


def fake_ring(ceq=CEQ, temps=(0.0, 35.0, 70.0), slope_per_k=0.0, vstep=0.01):
    """A ring with F = 32 kHz exp((V - 0.5) / 30 mV) (1 + slope T) and a charge per cycle of Ceq V."""
    points = []
    for temp in temps:
        for k in range(21):
            v = 0.40 + vstep * k
            f = 32e3 * math.exp((v - 0.5) / 0.03) * (1 + slope_per_k * temp)
            points.append(RingPoint(temp, v, f, ceq * f * v))
    return Ring(points)


def test_resistance_follows_the_kit_coefficients():
    print("checking R(T) at 25 and 70 C")
    assert eq7.resistance(50e6, 25.0) == pytest.approx(50e6)
    # 1 - 2.47e-3 * 45 + 2.7e-6 * 45^2
    assert eq7.resistance(50e6, 70.0) == pytest.approx(50e6 * 0.8943175, rel=1e-9)
    assert eq7.resistance(50e6, 70.0, 2300.0) < eq7.resistance(50e6, 70.0, 1700.0)


def test_no_offset_gives_one_over_rc():
    print("checking F = 1 / (R Ceq) with Vos = 0")
    ring = fake_ring()
    r = 50e6
    v, f = eq7.operating_point(ring, r, 0.0, 35.0)
    assert f == pytest.approx(1 / (r * CEQ), rel=1e-3)
    assert 0.40 < v < 0.60


def test_eq7_holds_at_the_working_point():
    print("checking F = (1 - Vos/VRING) / (R Ceq) with an offset")
    ring = fake_ring()
    r, vos = 40e6, 0.1
    v, f = eq7.operating_point(ring, r, vos, 35.0)
    ceq = ring.current(v, 35.0) / (f * v)
    assert f == pytest.approx((1 - vos / v) / (r * ceq), rel=1e-6)
    assert f == pytest.approx((1 - vos / v) / (r * CEQ), rel=1e-3)


def test_resistor_alone_makes_frequency_rise_with_temperature():
    print("checking the sign and size of F(0) - F(70) without offset")
    ring = fake_ring()
    p = eq7.predict(ring, 50e6, eq7.Offset({27.0: 0.0}), 2000.0, 0)
    by_temp = {t: f for t, f, _ in p.points}
    assert p.d_hz < 0
    assert by_temp[70.0] / by_temp[0.0] == pytest.approx(eq7.resistance(1, 0.0) / eq7.resistance(1, 70.0), rel=1e-3)
    # a slope of 2.47e-3/K over 70 K is about 2500 ppm/C of box
    assert 2000 < p.drift_ppm < 3200


def test_ptat_offset_cancels_the_slope_and_the_code_is_chosen_either_way():
    print("checking the chosen code in a rising and a falling Vos table")
    ring = fake_ring()
    table = [0.05 + 0.006 * code for code in range(32)]
    best, d, _ = eq7.best_code(ring, 50e6, eq7.offsets({27.0: table}), 2000.0)
    finite = [c for c in d if math.isfinite(d[c])]
    assert min(abs(d[c]) for c in finite) == pytest.approx(abs(d[best.code]))
    assert d[min(finite)] < 0 < d[max(finite)]
    assert best.drift_ppm < 200
    reversed_best, _, _ = eq7.best_code(ring, 50e6, eq7.offsets({27.0: table[::-1]}), 2000.0)
    assert table[::-1][reversed_best.code] == pytest.approx(table[best.code])
    continuous = eq7.best_continuous(ring, 50e6, table[0], table[-1], 27.0, 2000.0)
    assert continuous is not None
    assert continuous[1].drift_ppm <= best.drift_ppm + 1e-9


def test_trimmed_r_puts_f_on_target():
    print("checking the trimmed R: F(27 C) on 32 kHz, and R against 1 / (F Ceq) with Vos = 0")
    ring = fake_ring()
    none = eq7.Offset({27.0: 0.0})
    r = eq7.trimmed_r(ring, 40e6, none, 2000.0, 32e3)
    # with Vos = 0, F = 1 / (R(27) Ceq): R(27) = 1 / (32 kHz 0.5 pF) = 62.5 MOhm
    assert eq7.resistance(r, 27.0) == pytest.approx(62.5e6, rel=2e-3)
    _, f = eq7.operating_point(ring, eq7.resistance(r, 27.0), 0.0, 27.0)
    assert f == pytest.approx(32e3, rel=1e-6)
    # an offset of a fifth of VRING needs about a fifth less R
    r_vos = eq7.trimmed_r(ring, 40e6, eq7.Offset({27.0: 0.1}), 2000.0, 32e3)
    assert 0.7 < r_vos / r < 0.9
    table = [0.05 + 0.006 * code for code in range(32)]
    best, _, r_best = eq7.best_code(ring, 50e6, eq7.offsets({27.0: table}), 2000.0, 32e3)
    _, f_best = eq7.operating_point(ring, eq7.resistance(r_best, 27.0), table[best.code], 27.0)
    assert f_best == pytest.approx(32e3, rel=1e-6)
    with pytest.raises(Eq7Error):
        eq7.trimmed_r(ring, 40e6, none, 2000.0, 5e6)


def test_ptat_offset():
    print("checking the PTAT scaling of Vos")
    assert eq7.vos_at(0.1, 27.0, 27.0) == pytest.approx(0.1)
    assert eq7.vos_at(0.1, 70.0, 0.0) == pytest.approx(0.1 * 343.15 / 273.15)
    assert eq7.Offset({0.0: 0.1})(70.0) == pytest.approx(0.1 * 343.15 / 273.15)


def test_offset_through_several_temperatures():
    print("checking Vos interpolated through three runs, given in either order")
    law = {0.0: 0.08, 27.0: 0.09, 70.0: 0.11}
    for order in (law, dict(reversed(list(law.items())))):
        offset = eq7.Offset(order)
        assert [offset(t) for t in law] == pytest.approx(list(law.values()))
        # the parabola through the three points, in Newton's form
        second = (0.02 / 43 - 0.01 / 27) / 70
        assert offset(35.0) == pytest.approx(0.08 + 0.01 / 27 * 35 + second * 35 * 8, rel=1e-9)
    with pytest.raises(Eq7Error):
        eq7.offsets({0.0: [0.1] * 32, 70.0: [0.1] * 31})


def test_reads_the_benches_logs():
    print("reading the ring and offset cases")
    ring = eq7.read_ring((CASES / "eq7_ring.txt").read_text())
    assert sorted(ring.table) == [0.0, 27.0, 70.0]
    assert ring.frequency(0.5, 27.0) == pytest.approx(31319.6, rel=1e-9)
    assert ring.current(0.45, 70.0) == pytest.approx(8.98603e-9, rel=1e-9)
    vos = eq7.read_offset((CASES / "eq7_offset.txt").read_text())
    assert len(vos) == 32 and vos[10] == pytest.approx(0.08411113)
    vos_mv = eq7.read_offset((CASES / "eq7_offset_mv.txt").read_text())
    assert len(vos_mv) == 32 and vos_mv[0] == pytest.approx(0.1268918) and vos_mv[31] == pytest.approx(0.2089661)


@pytest.mark.parametrize("name, reader", [
    ("eq7_ring_garbled.txt", eq7.read_ring),
    ("eq7_ring_empty.txt", eq7.read_ring),
    ("eq7_offset_short.txt", eq7.read_offset),
    ("waves_garbled.txt", eq7.read_ring),
    ("waves_garbled.txt", eq7.read_offset),
])
def test_garbled_or_missing_input_fails(name, reader):
    print(f"checking that {name} is refused")
    with pytest.raises(Eq7Error):
        reader((CASES / name).read_text())


def test_one_temperature_is_refused():
    with pytest.raises(Eq7Error):
        Ring([RingPoint(27.0, 0.4, 1e3, 1e-9), RingPoint(27.0, 0.5, 2e3, 2e-9)])


def test_no_working_point_fails():
    ring = fake_ring()
    with pytest.raises(Eq7Error):
        eq7.operating_point(ring, 1e3, 0.0, 27.0)


def test_cli_fails_on_a_missing_file(tmp_path):
    assert eq7.main(["--ring", str(tmp_path / "none.log"), "--offset", f"{CASES / 'eq7_offset.txt'}@27", "--r-mohm", "50"]) == 1
    assert eq7.main(["--ring", str(CASES / "eq7_ring.txt"), "--offset", str(CASES / "eq7_offset.txt"), "--r-mohm", "50"]) == 1


def test_cli_names_an_offset_log_with_no_table(tmp_path, capsys):
    print("checking that an offset log without its table is reported as such, not as a missing temperature")
    empty = tmp_path / "offset.log"
    empty.write_text("offset tt: no table\n")
    assert eq7.main(["--ring", str(CASES / "eq7_ring.txt"), "--offset", f"{empty}@27", "--r-mohm", "50"]) == 1
    err = capsys.readouterr().err
    assert "no vos table" in err and "LOG@TEMP" not in err
    assert eq7.main(["--ring", str(CASES / "eq7_ring.txt"), "--offset", f"{CASES / 'eq7_offset.txt'}@warm", "--r-mohm", "50"]) == 1
    assert "LOG@TEMP" in capsys.readouterr().err


def test_code_for_interpolates_and_refuses_a_falling_table():
    print("checking the fractional code of a Vos in the offset table")
    table = [0.10 + 0.004 * code for code in range(32)]
    assert eq7.code_for(table, 0.10 + 0.004 * 12.25) == pytest.approx(12.25)
    assert eq7.code_for(table, 0.10 - 0.004 * 2) == pytest.approx(-2.0)
    assert eq7.code_for(table, 0.10 + 0.004 * 33) == pytest.approx(33.0)
    with pytest.raises(Eq7Error):
        eq7.code_for(table[::-1], 0.15)


def ring_with(ceq_slope=0.0, temps=(0.0, 35.0, 70.0)):
    """The fake ring's law with a charge per cycle of Ceq (1 + ceq_slope T) V."""
    points = []
    for temp in temps:
        for k in range(21):
            v = 0.40 + 0.01 * k
            f = 32e3 * math.exp((v - 0.5) / 0.03)
            points.append(RingPoint(temp, v, f, CEQ * (1 + ceq_slope * temp) * f * v))
    return Ring(points)


@pytest.mark.parametrize("bow_mv", [0.0, 1.0, -1.0])
def test_ring_figures_of_known_working_points(bow_mv):
    print("checking beta, the VRING bow, Ceq's slope and bow and Ceq VRING from known working points")
    ring = ring_with(ceq_slope=2e-3)
    volts = {t: 0.5 * (1 - 1e-3 * t) for t in (0.0, 35.0, 70.0)}
    volts[35.0] -= bow_mv * 1e-3
    points = [(t, ring.frequency(v, t), v) for t, v in volts.items()]
    figures = eq7.ring_figures(ring, eq7.Prediction(0, points, 0.0, 0.0))
    assert figures["beta_per_k"] == pytest.approx(-math.log(1 - 70e-3) / 70, rel=1e-6)
    assert figures["vring_bow_mv"] == pytest.approx(bow_mv, abs=1e-9)
    assert figures["ceq_slope_per_k"] == pytest.approx(math.log(1.14) / 70, rel=1e-3)
    # Ceq linear in T: (C0 + C70)/2 = C35, no bow (the table's ln I is linear between its VRING points, so
    # Ceq at a VRING between them is off by a few 1e-5)
    assert figures["ceq_bow_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["ceq_vring_pc"] == pytest.approx(CEQ * 1.07 * volts[35.0] * 1e12, rel=1e-3)
    with pytest.raises(Eq7Error):
        eq7.ring_figures(ring, eq7.Prediction(0, points[:2], 0.0, 0.0))


def test_offset_bend():
    print("checking the offset's bend at 35 C against its 0-70 C line")
    assert eq7.offset_bend_mv(eq7.Offset({0.0: 0.10, 27.0: 0.11, 70.0: 0.12})) == pytest.approx(
        (eq7.Offset({0.0: 0.10, 27.0: 0.11, 70.0: 0.12})(35.0) - 0.11) * 1e3)
    # straight: no bend; a parabola through 0, 35, 70 with 35 C 1 mV above the line: +1 mV
    assert eq7.offset_bend_mv(eq7.Offset({0.0: 0.10, 35.0: 0.11, 70.0: 0.12})) == pytest.approx(0.0, abs=1e-9)
    assert eq7.offset_bend_mv(eq7.Offset({0.0: 0.10, 35.0: 0.111, 70.0: 0.12})) == pytest.approx(1.0)
    assert math.isnan(eq7.offset_bend_mv(eq7.Offset({27.0: 0.1})))


def test_fractional_code_of_a_ptat_table_is_the_continuous_offset():
    print("checking that a PTAT table's fractional code lands on the continuous PTAT offset")
    ring = fake_ring()
    table = [0.05 + 0.006 * code for code in range(32)]
    codes = eq7.offsets({27.0: table})
    vos, continuous = eq7.best_continuous(ring, 50e6, table[0], table[-1], 27.0, 2000.0)
    c, law = eq7.best_fractional(ring, 50e6, codes, 2000.0)
    assert c == pytest.approx(eq7.code_for(table, vos), abs=0.01)
    assert law.drift_ppm == pytest.approx(continuous.drift_ppm, abs=0.5)
    best, _, _ = eq7.best_code(ring, 50e6, codes, 2000.0)
    assert abs(best.code - c) <= 0.5 + 1e-6
    # no crossing inside the table: None
    assert eq7.best_fractional(ring, 50e6, eq7.offsets({27.0: [0.001 * code for code in range(32)]}), 2000.0) is None
