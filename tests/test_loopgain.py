# loop transfer function tests

import math

import numpy as np
import pytest

from cupll import loopgain
from cupll.corners import CORNERS
from cupll.loopgain import Loop, size_filter

T_REF = 4e-9


def second_order(icp=60e-6, r1=3e3, c1=50e-12, kvco=3e9, n=15):
    return Loop(icp=icp, r1=r1, c1=c1, c2=0.0, kvco=kvco, n=n, delay=0.0)


def natural_frequency_and_damping(loop):
    omega_n = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    return omega_n / (2 * math.pi), omega_n * loop.r1 * loop.c1 / 2


# second-order loop

@pytest.mark.parametrize("r1", [1e3, 3e3, 10e3])
def test_f3db_matches_type_two_loop(r1):
    loop = second_order(r1=r1)
    f_n, zeta = natural_frequency_and_damping(loop)
    a = 1 + 2 * zeta**2
    expected = f_n * math.sqrt(a + math.sqrt(a**2 + 1))
    print(f"zeta {zeta:.3f}: f3db {loop.f3db() / 1e6:.4f} MHz, expected {expected / 1e6:.4f} MHz")
    assert loop.f3db() == pytest.approx(expected, rel=0.01)


def test_crossover_and_margin_match_type_two_loop():
    loop = second_order()
    gain = loop.icp * loop.kvco / (loop.n * loop.c1)
    tau = loop.r1 * loop.c1
    omega_c = math.sqrt((gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2)
    assert loop.crossover() == pytest.approx(omega_c / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(omega_c * tau)), abs=1e-6)


def test_closed_loop_tends_to_n_and_vco_transfer_to_one():
    loop = second_order()
    assert abs(loop.closed_loop(1e2)) == pytest.approx(loop.n, rel=1e-6)
    assert abs(loop.vco_transfer(1e2)) < 1e-6
    assert abs(loop.vco_transfer(1e10)) == pytest.approx(1, abs=1e-3)


# third-order loop with delay

def test_delay_lowers_margin_by_known_amount():
    loop = Loop(icp=60e-6, r1=2.8e3, c1=56e-12, c2=2.3e-12, kvco=3e9, n=15)
    undelayed = Loop(icp=60e-6, r1=2.8e3, c1=56e-12, c2=2.3e-12, kvco=3e9, n=15, delay=0.0)
    assert loop.delay == pytest.approx(T_REF / 2)
    f_c = loop.crossover()
    assert undelayed.crossover() == pytest.approx(f_c, rel=1e-9)
    drop = undelayed.phase_margin() - loop.phase_margin()
    print(f"f_c {f_c / 1e6:.3f} MHz, margin drop {drop:.3f} deg")
    assert drop == pytest.approx(360 * f_c * T_REF / 2, abs=1e-6)


def test_margin_agrees_with_angle_of_open_loop():
    loop = Loop(icp=60e-6, r1=2.8e3, c1=56e-12, c2=2.3e-12, kvco=3e9, n=15)
    f_c = loop.crossover()
    assert abs(loop.open_loop(f_c)) == pytest.approx(1, rel=1e-9)
    angle = math.degrees(np.angle(loop.open_loop(f_c)))
    assert loop.phase_margin() == pytest.approx(180 + angle, abs=1e-6)


def test_filter_corners():
    loop = Loop(icp=60e-6, r1=3e3, c1=53e-12, c2=2.1e-12, kvco=3e9, n=15)
    assert loop.zero_hz == pytest.approx(1 / (2 * math.pi * 3e3 * 53e-12))
    assert loop.pole_hz == pytest.approx(1 / (2 * math.pi * 3e3 * 53e-12 * 2.1e-12 / 55.1e-12))
    impedance = loop.impedance(1e6)
    expected = 1 / (1 / (3e3 + 1 / (2j * math.pi * 1e6 * 53e-12)) + 2j * math.pi * 1e6 * 2.1e-12)
    assert impedance == pytest.approx(expected, rel=1e-12)


# filter sizing

def test_size_filter_places_zero_pole_and_bandwidth():
    loop = size_filter(3e9, 15, 8e6)
    f_c = loop.crossover()
    print(f"R1 {loop.r1:.0f} ohm, C1 {loop.c1 * 1e12:.2f} pF, C2 {loop.c2 * 1e12:.3f} pF, "
          f"f_c {f_c / 1e6:.3f} MHz, margin {loop.phase_margin():.2f} deg")
    assert loop.f3db() == pytest.approx(8e6, rel=1e-4)
    assert loop.icp == 60e-6
    assert loop.zero_hz == pytest.approx(f_c / 5, rel=1e-6)
    assert loop.pole_hz == pytest.approx(5 * f_c, rel=1e-6)
    assert f_c == pytest.approx(5.1e6, rel=0.02)
    assert loop.phase_margin() == pytest.approx(64, abs=1)


def test_size_filter_scales_with_gain():
    slow = size_filter(1.5e9, 15, 8e6, icp=40e-6)
    fast = size_filter(3e9, 8, 8e6, icp=85e-6)
    assert slow.f3db() == pytest.approx(8e6, rel=1e-4)
    assert fast.f3db() == pytest.approx(8e6, rel=1e-4)
    assert slow.r1 > fast.r1


# garbled input

@pytest.mark.parametrize("field, value", [
    ("icp", 0.0), ("icp", -60e-6), ("r1", 0.0), ("c1", -1e-12), ("c2", -1e-12),
    ("kvco", 0.0), ("kvco", -3e9), ("n", 0), ("f_ref", 0.0), ("delay", -1e-9),
    ("kvco", math.nan), ("r1", math.inf), ("icp", "60u"),
])
def test_loop_rejects_garbled_values(field, value):
    values = dict(icp=60e-6, r1=3e3, c1=53e-12, c2=2.1e-12, kvco=3e9, n=15)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


@pytest.mark.parametrize("arguments", [
    (0.0, 15, 8e6), (-3e9, 15, 8e6), (3e9, 0, 8e6), (3e9, 15, -8e6), (3e9, 15, math.nan),
])
def test_size_filter_rejects_garbled_values(arguments):
    with pytest.raises(ValueError):
        size_filter(*arguments)


def test_size_filter_rejects_bad_ratios():
    with pytest.raises(ValueError):
        size_filter(3e9, 15, 8e6, icp=0.0)
    with pytest.raises(ValueError):
        size_filter(3e9, 15, 8e6, zero_ratio=0.5)


# sizing over N and corners

# Ring bench at tt_0v70_25c, frequencies at v_lo = 0.26 V and v_hi = 0.34 V in GHz
TYPICAL = {0: (3.388, 5.565), 1: (2.874, 4.837), 2: (2.402, 4.101), 3: (2.112, 3.629),
           4: (1.754, 3.027), 5: (1.589, 2.747), 6: (1.425, 2.464), 7: (1.313, 2.272)}
SPAN = 0.08
FILTER = loopgain.Filter(130, 800e-12, 27e-12)
UNIT = {"tt_0v70_25c": 17.68e-6}


def ring_log(table=TYPICAL, span=SPAN):
    lines = ["ring bench at tt_0v70_25c: vtune 0.2 to 0.39 V", "fmin_ghz = 1.313"]
    for band, (low, high) in table.items():
        lines += [f"band{band}_fmin_ghz = {low}", f"band{band}_fmax_ghz = {high}",
                  f"band{band}_ratio = {high / low:.5f}", f"kvco{band}_mhz_per_v = {(high - low) / span * 1e3:.6g}"]
    return "\n".join(lines) + "\n"


def row(corner="tt_0v70_25c", n=15, f3db=8e6, margin=62.0, units=8.5):
    return loopgain.Row(corner, n, 1, 134, 3, False, units, f3db, margin)


def test_read_ring_log_known_answer():
    bands = loopgain.read_ring_log(ring_log())
    print(f"band 1: {bands[1].f_lo / 1e9:.3f} to {bands[1].f_hi / 1e9:.3f} GHz, {bands[1].kvco / 1e9:.2f} GHz/V")
    assert sorted(bands) == list(range(8))
    assert bands[1].f_lo == pytest.approx(2.874e9) and bands[1].f_hi == pytest.approx(4.837e9)
    assert bands[1].kvco == pytest.approx(24.54e9, rel=1e-3)
    assert bands[1].lock_range == pytest.approx(SPAN, rel=1e-4)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("band3_fmax_ghz", "band3_fmx_ghz"),
    lambda text: text.replace("kvco5_mhz_per_v = ", "kvco5_mhz_per_v = nan"),
    lambda text: text.replace("band2_fmin_ghz = 2.402", "band2_fmin_ghz = 4.2"),
    lambda text: text.replace("band0_fmin_ghz = 3.388", "band0_fmin_ghz = -3.388"),
    lambda text: text + "band1_fmin_ghz = 2.874\n",
    lambda text: "",
])
def test_read_ring_log_rejects_garbled_logs(damage):
    with pytest.raises(ValueError):
        loopgain.read_ring_log(damage(ring_log()))


def test_read_filter_known_netlist():
    netlist = ("R1 vctrl mid {130*res_scale} $ noise\nC1 mid vss {800p*cap_scale}\n"
               "C2 vctrl vss {27p*cap_scale}\nCw_mid mid vss {wire_cap}\n")
    assert loopgain.read_filter(netlist) == loopgain.Filter(130, pytest.approx(800e-12), pytest.approx(27e-12))
    assert loopgain.spice_number("1.5meg") == pytest.approx(1.5e6) and loopgain.spice_number("2k") == 2000
    with pytest.raises(ValueError):
        loopgain.read_filter(netlist.replace("C2 vctrl", "Cx vctrl"))
    with pytest.raises(ValueError):
        loopgain.read_filter(netlist.replace("800p*cap_scale", "800q*cap_scale"))
    with pytest.raises(ValueError):
        loopgain.read_filter(netlist.replace("130*res_scale", "130"))


def test_loop_table_known_answer():
    ring = {"tt_0v70_25c": loopgain.read_ring_log(ring_log())}
    rows = loopgain.loop_table(ring, FILTER, UNIT, 1176)
    by_n = {entry.n: entry for entry in rows}
    assert [entry.n for entry in rows] == list(range(8, 16))

    # N = 15 takes band 1, counts 196 and 330, so D = 134 and 9 units at P = 1176
    entry = by_n[15]
    kvco = (4.837e9 - 2.874e9) / SPAN
    loop = Loop(icp=9 * 17.68e-6, r1=130, c1=800e-12, c2=27e-12, kvco=kvco, n=15)
    print(f"N 15: band {entry.band}, D {entry.difference}, code {entry.code}, {entry.f3db / 1e6:.3f} MHz, "
          f"{entry.phase_margin:.2f} deg, ideal units {entry.units:.2f}")
    assert (entry.band, entry.difference, entry.code, entry.clamped) == (1, 134, 3, False)
    assert entry.f3db == pytest.approx(loop.f3db(), rel=1e-9)
    assert entry.phase_margin == pytest.approx(loop.phase_margin(), rel=1e-9)

    # Crossover of a type-two loop well above its zero is about I_cp R1 K_VCO / (2 pi N)
    estimate = 9 * 17.68e-6 * 130 * kvco / (2 * math.pi * 15)
    assert loop.crossover() == pytest.approx(estimate, rel=0.15)
    assert 7e6 < entry.f3db < 9e6 and 58 < entry.phase_margin < 66

    # The ideal unit count puts the bandwidth on the target, and twice the unit current halves it
    ideal = Loop(icp=entry.units * 17.68e-6, r1=130, c1=800e-12, c2=27e-12, kvco=kvco, n=15)
    assert ideal.f3db() == pytest.approx(loopgain.TARGET_F3DB, rel=1e-4)
    doubled = loopgain.loop_table(ring, FILTER, {"tt_0v70_25c": 2 * 17.68e-6}, 1176)
    assert {entry.n: entry.units for entry in doubled}[15] == pytest.approx(entry.units / 2, rel=1e-3)


def test_loop_table_scales_the_filter_at_a_corner():
    ring = {"ss_0v665_125c": loopgain.read_ring_log(ring_log())}
    entry = loopgain.loop_table(ring, FILTER, {"ss_0v665_125c": 17.68e-6}, 1176)[-1]
    kvco = (4.837e9 - 2.874e9) / SPAN
    loop = Loop(icp=9 * 17.68e-6, r1=130 * 1.15, c1=800e-12 * 1.1, c2=27e-12 * 1.1, kvco=kvco, n=15)
    assert entry.f3db == pytest.approx(loop.f3db(), rel=1e-9)


def test_loop_table_fails_without_a_band_or_a_unit():
    ring = {"tt_0v70_25c": loopgain.read_ring_log(ring_log({band: (low * 0.6, high * 0.6)
                                                            for band, (low, high) in TYPICAL.items()}))}
    with pytest.raises(ValueError, match="no band"):
        loopgain.loop_table(ring, FILTER, UNIT)
    with pytest.raises(ValueError, match="no pump unit"):
        loopgain.loop_table({"ff_0v735_m40c": loopgain.read_ring_log(ring_log())}, FILTER, UNIT)


def test_worst_cases_in_both_orders():
    rows = [row(n=8, f3db=6.1e6, margin=64.0, units=11.0), row(n=9, f3db=9.3e6, margin=60.5, units=6.4),
            row(n=10, f3db=7.7e6, margin=61.0, units=8.0)]
    for order in (rows, rows[::-1]):
        worst = loopgain.worst_cases(order)
        assert worst["lowest bandwidth"].n == 8
        assert worst["highest bandwidth"].n == 9
        assert worst["least phase margin"].n == 9
        assert worst["hottest, fewest units"].n == 9
        assert worst["coolest, most units"].n == 8
    with pytest.raises(ValueError):
        loopgain.worst_cases([])


def test_within_limits():
    assert loopgain.within_limits([row(f3db=5.7e6), row(f3db=10.3e6, margin=55.5)])
    assert not loopgain.within_limits([row(f3db=5.5e6), row()])
    assert not loopgain.within_limits([row(), row(f3db=10.5e6)])
    assert not loopgain.within_limits([row(margin=54.9), row()])
    assert not loopgain.within_limits([loopgain.Row("tt_0v70_25c", 8, 6, 60, 7, True, 20.0, 8e6, 62.0)])


def test_centred_product_known_answer():
    ring = {"tt_0v70_25c": loopgain.read_ring_log(ring_log())}
    differences = [entry.difference for entry in loopgain.loop_table(ring, FILTER, UNIT)]
    product = loopgain.centred_product(ring)
    print(f"count differences {min(differences)} to {max(differences)}, product {product}")
    assert product == round(math.sqrt(6 * 13 * min(differences) * max(differences)))
    assert product / max(differences) / 6 == pytest.approx(13 / (product / min(differences)), rel=2e-3)


def test_unit_factor_centres_the_bandwidth():
    ring = {"tt_0v70_25c": loopgain.read_ring_log(ring_log())}
    factor = loopgain.unit_factor(ring, FILTER, UNIT, 1176)
    rows = loopgain.loop_table(ring, FILTER, {"tt_0v70_25c": 17.68e-6 * factor}, 1176)
    centre = math.sqrt(min(entry.f3db for entry in rows) * max(entry.f3db for entry in rows))
    print(f"unit factor {factor:.4f}, centre {centre / 1e6:.3f} MHz")
    assert centre == pytest.approx(loopgain.TARGET_F3DB, rel=1e-3)
    assert loopgain.unit_factor(ring, FILTER, {"tt_0v70_25c": 2 * 17.68e-6}, 1176) == pytest.approx(factor / 2, rel=1e-3)


# tuning curves and other lock ranges

def tuning_csv(corner="tt_0v70_25c"):
    lines = ["corner,band,vtune,freq_ghz,v_lo,v_hi"]
    for band, (low, high) in TYPICAL.items():
        for vtune in (0.20, 0.26, 0.30, 0.34, 0.39):
            lines.append(f"{corner},{band},{vtune},{low + (high - low) * (vtune - 0.26) / SPAN:.6f},0.26,0.34")
    return "\n".join(lines) + "\n"


def test_bands_over_a_narrower_range():
    curves = loopgain.read_tuning(tuning_csv())["tt_0v70_25c"]
    bands = loopgain.bands_over(curves, 0.26, 0.30)
    assert bands[1].f_lo == pytest.approx(2.874e9, rel=1e-6)
    assert bands[1].f_hi == pytest.approx((2.874e9 + 4.837e9) / 2, rel=1e-6)
    assert bands[1].kvco == pytest.approx((4.837e9 - 2.874e9) / SPAN, rel=1e-5)
    with pytest.raises(ValueError):
        loopgain.bands_over(curves, 0.26, 0.45)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("corner,band,vtune,freq_ghz", "corner,vtune,band,freq_ghz"),
    lambda text: text.replace("tt_0v70_25c,3,0.3,", "tt_0v70_25c,3,0.3,x"),
    lambda text: text.replace("tt_0v70_25c,2,0.39,", "tt_0v70_25c,2,0.19,"),
    lambda text: text + "tt_0v70_25c,4\n",
    lambda text: "",
])
def test_read_tuning_rejects_garbled_tables(damage):
    with pytest.raises(ValueError):
        loopgain.read_tuning(damage(tuning_csv()))


def write_run(folder, corners):
    for corner in corners:
        (folder / corner).mkdir()
        (folder / corner / "command.log").write_text(ring_log())
        (folder / corner / "tuning.csv").write_text(tuning_csv(corner))


def test_ranges_following_pump(tmp_path):
    corners = ("tt_0v70_25c", "ss_0v665_125c")
    write_run(tmp_path, corners)

    # A unit at 1/res_scale keeps the range, a unit twice as strong at ss doubles it
    units = {"tt_0v70_25c": 17.68e-6, "ss_0v665_125c": 17.68e-6 / 1.15}
    ring = loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    assert ring["ss_0v665_125c"][1].lock_range == pytest.approx(SPAN, rel=1e-6)
    units["ss_0v665_125c"] = 17.68e-6 / 1.15 * 1.25
    ring = loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    assert ring["ss_0v665_125c"][1].lock_range == pytest.approx(1.25 * SPAN, rel=1e-6)
    assert ring["ss_0v665_125c"][1].f_lo == pytest.approx(2.874e9, rel=1e-6)


def test_main_reports_and_fails_on_a_missing_run(tmp_path, capsys):
    write_run(tmp_path, CORNERS)
    assert loopgain.main([str(tmp_path)]) in (0, 1)
    printed = capsys.readouterr().out
    assert "bw_min_mhz = " in printed and "pm_min_deg = " in printed
    assert printed.count("tt_0v70_25c ") == 8
    with pytest.raises(FileNotFoundError):
        loopgain.main([str(tmp_path / "absent")])


def test_ranges_following_pump_needs_matching_files(tmp_path):
    corners = ("tt_0v70_25c", "ss_0v665_125c")
    write_run(tmp_path, corners)
    units = {"tt_0v70_25c": 17.68e-6, "ss_0v665_125c": 17.68e-6 / 1.15}
    (tmp_path / "ss_0v665_125c" / "tuning.csv").write_text(tuning_csv())
    with pytest.raises(ValueError, match="holds no rows"):
        loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    (tmp_path / "ss_0v665_125c" / "tuning.csv").write_text(tuning_csv("ss_0v665_125c").replace(",3.388000,", ",3.421880,"))
    with pytest.raises(ValueError, match="logged v_lo"):
        loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    (tmp_path / "ss_0v665_125c" / "tuning.csv").unlink()
    with pytest.raises(FileNotFoundError):
        loopgain.ranges_following_pump(tmp_path, units, corners=corners)
