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

# Ring bench at tt_0v70_25c, GHz at v_lo = 0.2538, v_mid = 0.2933 and v_hi = 0.3327 V
TYPICAL = {0: (3.435, 4.513, 5.567), 1: (2.746, 3.660, 4.575), 2: (2.181, 2.924, 3.677),
           3: (1.861, 2.501, 3.152), 4: (1.494, 2.010, 2.535), 5: (1.334, 1.795, 2.265),
           6: (1.178, 1.586, 2.002), 7: (1.075, 1.448, 1.827)}
LEVELS = (0.2538, 0.2933, 0.3327)
SPAN = LEVELS[2] - LEVELS[0]
SWEEP = (0.20,) + LEVELS + (0.3827,)
FILTER = loopgain.Filter(130, 800e-12, 27e-12)
UNIT = {"tt_0v70_25c": 17.68e-6}


def scaled(table, factor):
    return {band: tuple(value * factor for value in values) for band, values in table.items()}


def ring_log(table=TYPICAL):
    lines = [f"ring bench at tt_0v70_25c: preset levels v_lo {LEVELS[0]} V and v_hi {LEVELS[2]} V",
             "fmin_ghz = 1.075"]
    for band, (low, _, high) in table.items():
        lines += [f"band{band}_fmin_ghz = {low}", f"band{band}_fmax_ghz = {high}",
                  f"band{band}_ratio = {high / low:.5f}", f"kvco{band}_mhz_per_v = {(high - low) / SPAN * 1e3:.6g}"]
    return "\n".join(lines) + "\n"


def tuning_csv(corner="tt_0v70_25c", table=TYPICAL):
    # Straight lines through the three levels' points, continued to the floor and the top
    lines = ["corner,band,vtune,freq_ghz,v_lo,v_hi"]
    for band, (low, middle, high) in table.items():
        values = (low - (high - low) * (LEVELS[0] - SWEEP[0]) / SPAN, low, middle, high,
                  high + (high - low) * (SWEEP[-1] - LEVELS[2]) / SPAN)
        for vtune, value in zip(SWEEP, values):
            lines.append(f"{corner},{band},{vtune},{value:.6f},{LEVELS[0]},{LEVELS[2]}")
    return "\n".join(lines) + "\n"


def write_run(folder, corners, table=TYPICAL):
    for corner in corners:
        (folder / corner).mkdir()
        (folder / corner / "command.log").write_text(ring_log(table))
        (folder / corner / "tuning.csv").write_text(tuning_csv(corner, table))


def typical_ring(tmp_path, table=TYPICAL, corner="tt_0v70_25c"):
    write_run(tmp_path, [corner], table)
    return loopgain.read_ring_runs(tmp_path, [corner])


def row(corner="tt_0v70_25c", n=15, f3db=8e6, margin=62.0, units=8.5):
    return loopgain.Row(corner, n, 1, 63, 2, False, units, f3db, margin)


def test_read_ring_log_known_answer():
    bands = loopgain.read_ring_log(ring_log())
    print(f"band 1: {bands[1].f_lo / 1e9:.3f} to {bands[1].f_hi / 1e9:.3f} GHz, {bands[1].kvco / 1e9:.2f} GHz/V")
    assert sorted(bands) == list(range(8))
    assert bands[1].f_lo == pytest.approx(2.746e9) and bands[1].f_hi == pytest.approx(4.575e9)
    assert bands[1].kvco == pytest.approx(23.18e9, rel=1e-3)
    assert bands[1].lock_range == pytest.approx(SPAN, rel=1e-4)
    assert bands[1].f_mid is None


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("band3_fmax_ghz", "band3_fmx_ghz"),
    lambda text: text.replace("kvco5_mhz_per_v = ", "kvco5_mhz_per_v = nan"),
    lambda text: text.replace("band2_fmin_ghz = 2.181", "band2_fmin_ghz = 4.2"),
    lambda text: text.replace("band0_fmin_ghz = 3.435", "band0_fmin_ghz = -3.435"),
    lambda text: text + "band1_fmin_ghz = 2.746\n",
    lambda text: "",
])
def test_read_ring_log_rejects_garbled_logs(damage):
    with pytest.raises(ValueError):
        loopgain.read_ring_log(damage(ring_log()))


def test_read_ring_runs_adds_v_mid(tmp_path):
    ring = typical_ring(tmp_path)
    bands = ring["tt_0v70_25c"]
    print(f"band 1 at v_mid: {bands[1].f_mid / 1e9:.4f} GHz")
    assert bands[1].f_mid == pytest.approx(3.660e9, rel=1e-6)
    assert bands[7].f_mid == pytest.approx(1.448e9, rel=1e-6)
    assert loopgain.middle(0.2538, 0.3327) == 0.2933


def test_read_ring_runs_from_one_folder_a_corner(tmp_path):
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
        write_run(tmp_path / corner, [corner])
    ring = loopgain.read_ring_runs([tmp_path / corner for corner in CORNERS])
    assert sorted(ring) == sorted(CORNERS)
    assert ring["ss_0v665_125c"][1].f_mid == pytest.approx(3.660e9, rel=1e-6)
    with pytest.raises(FileNotFoundError, match="no folder ff_0v735_m40c"):
        loopgain.read_ring_runs([tmp_path / "tt_0v70_25c", tmp_path / "ss_0v665_125c"])
    write_run(tmp_path / "ss_0v665_125c", ["tt_0v70_25c"])
    with pytest.raises(ValueError, match="more than one"):
        loopgain.read_ring_runs([tmp_path / corner for corner in CORNERS])


def test_read_ring_runs_fails_without_its_tuning_table(tmp_path):
    write_run(tmp_path, ["tt_0v70_25c"])
    (tmp_path / "tt_0v70_25c" / "tuning.csv").unlink()
    with pytest.raises(FileNotFoundError):
        loopgain.read_ring_runs(tmp_path, ["tt_0v70_25c"])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(",v_lo,v_hi", ",v_low,v_hi"),
    lambda text: text.replace("tt_0v70_25c,4,0.3327,2.535000,0.2538,0.3327", "tt_0v70_25c,4,0.3327,2.535000,0.2538,0.34"),
    lambda text: text.replace("tt_0v70_25c,4,0.3327,2.535000,0.2538,0.3327", "tt_0v70_25c,4,0.3327,2.535000,0.2538,x"),
    lambda text: text.replace(",0.2538,0.3327", ",0.3327,0.2538"),
])
def test_read_levels_rejects_garbled_tables(damage):
    text = damage(tuning_csv())
    assert text != tuning_csv()
    with pytest.raises(ValueError):
        loopgain.read_levels(text)


def test_with_mid_needs_v_mid_inside_the_lock_range():
    curves = loopgain.read_tuning(tuning_csv())["tt_0v70_25c"]
    bands = loopgain.read_ring_log(ring_log())
    assert loopgain.with_mid(bands, curves, 0.2933)[2].f_mid == pytest.approx(2.924e9, rel=1e-6)
    with pytest.raises(ValueError):
        loopgain.with_mid(bands, curves, 0.36)
    with pytest.raises(ValueError):
        loopgain.with_mid(bands, curves, 0.45)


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


def test_chosen_band_follows_the_controller(tmp_path):
    bands = typical_ring(tmp_path)["tt_0v70_25c"]
    result = loopgain.chosen_band(bands, 15, 528, start=1)
    print(f"N 15: band {result.band}, BAND {result.mid_counts}, PUMP {result.counts}, code {result.code}")
    assert (result.band, result.code) == (1, 2)
    assert result.mid_counts == {1: 62, 0: 77} and result.counts == {1: (93, 156)}
    result = loopgain.chosen_band(bands, 8, 528, start=6)
    assert result.band == 4 and result.mid_counts == {6: 50, 5: 57, 4: 64}
    with pytest.raises(ValueError, match="v_mid"):
        loopgain.chosen_band(loopgain.read_ring_log(ring_log()), 15, 528)


def test_loop_table_known_answer(tmp_path):
    ring = typical_ring(tmp_path)
    rows = loopgain.loop_table(ring, FILTER, UNIT, 528)
    by_n = {entry.n: entry for entry in rows}
    assert [entry.n for entry in rows] == list(range(8, 16))

    # N = 15 takes band 1, counts 93 and 156 in 128 cycles, so D = 63 and 8 units at P = 528
    entry = by_n[15]
    kvco = (4.575e9 - 2.746e9) / SPAN
    loop = Loop(icp=8 * 17.68e-6, r1=130, c1=800e-12, c2=27e-12, kvco=kvco, n=15)
    print(f"N 15: band {entry.band}, D {entry.difference}, code {entry.code}, {entry.f3db / 1e6:.3f} MHz, "
          f"{entry.phase_margin:.2f} deg, ideal units {entry.units:.2f}")
    assert (entry.band, entry.difference, entry.code, entry.clamped) == (1, 63, 2, False)
    assert (entry.band_windows, entry.pump_windows) == (2, 2)
    # The log prints K_VCO to six digits
    assert entry.f3db == pytest.approx(loop.f3db(), rel=1e-5)
    assert entry.phase_margin == pytest.approx(loop.phase_margin(), rel=1e-5)

    # Crossover of a type-two loop well above its zero is about I_cp R1 K_VCO / (2 pi N)
    estimate = 8 * 17.68e-6 * 130 * kvco / (2 * math.pi * 15)
    assert loop.crossover() == pytest.approx(estimate, rel=0.15)
    assert 6e6 < entry.f3db < 9e6 and 58 < entry.phase_margin < 66

    # The ideal unit count puts the bandwidth on the target, and twice the unit current halves it
    ideal = Loop(icp=entry.units * 17.68e-6, r1=130, c1=800e-12, c2=27e-12, kvco=kvco, n=15)
    assert ideal.f3db() == pytest.approx(loopgain.TARGET_F3DB, rel=1e-4)
    doubled = loopgain.loop_table(ring, FILTER, {"tt_0v70_25c": 2 * 17.68e-6}, 528)
    assert {entry.n: entry.units for entry in doubled}[15] == pytest.approx(entry.units / 2, rel=1e-3)


def test_loop_table_scales_the_filter_at_a_corner(tmp_path):
    ring = typical_ring(tmp_path, corner="ss_0v665_125c")
    entry = loopgain.loop_table(ring, FILTER, {"ss_0v665_125c": 17.68e-6}, 528)[-1]
    kvco = (4.575e9 - 2.746e9) / SPAN
    loop = Loop(icp=8 * 17.68e-6, r1=130 * 1.15, c1=800e-12 * 1.1, c2=27e-12 * 1.1, kvco=kvco, n=15)
    assert entry.f3db == pytest.approx(loop.f3db(), rel=1e-5)


def test_loop_table_fails_without_a_band_or_a_unit(tmp_path):
    (tmp_path / "slow").mkdir()
    ring = typical_ring(tmp_path / "slow", scaled(TYPICAL, 0.6))
    with pytest.raises(ValueError, match="no band"):
        loopgain.loop_table(ring, FILTER, UNIT)
    (tmp_path / "fast").mkdir()
    ring = typical_ring(tmp_path / "fast", corner="ff_0v735_m40c")
    with pytest.raises(ValueError, match="no pump unit"):
        loopgain.loop_table(ring, FILTER, UNIT)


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
    assert not loopgain.within_limits([loopgain.Row("tt_0v70_25c", 8, 6, 30, 7, True, 20.0, 8e6, 62.0)])


def test_centred_product_known_answer(tmp_path):
    ring = typical_ring(tmp_path)
    differences = [entry.difference for entry in loopgain.loop_table(ring, FILTER, UNIT, 528)]
    product = loopgain.centred_product(ring)
    print(f"count differences {min(differences)} to {max(differences)}, product {product}")
    assert loopgain.difference_range(ring) == (min(differences), max(differences))
    assert product == round(math.sqrt(6 * 13 * min(differences) * max(differences)))
    assert product / max(differences) / 6 == pytest.approx(13 / (product / min(differences)), rel=0.02)

    # Counts in 128 cycles give half the differences and half the product of 256
    assert 40 < min(differences) < max(differences) < 90


def test_unit_factor_centres_the_bandwidth(tmp_path):
    ring = typical_ring(tmp_path)
    factor = loopgain.unit_factor(ring, FILTER, UNIT, 528)
    rows = loopgain.loop_table(ring, FILTER, {"tt_0v70_25c": 17.68e-6 * factor}, 528)
    centre = math.sqrt(min(entry.f3db for entry in rows) * max(entry.f3db for entry in rows))
    print(f"unit factor {factor:.4f}, centre {centre / 1e6:.3f} MHz")
    assert centre == pytest.approx(loopgain.TARGET_F3DB, rel=1e-3)
    assert loopgain.unit_factor(ring, FILTER, {"tt_0v70_25c": 2 * 17.68e-6}, 528) == pytest.approx(factor / 2, rel=1e-3)


def test_start_table_and_band_counts(tmp_path):
    ring = typical_ring(tmp_path)
    table = loopgain.start_table(ring)
    print(f"start table {table}")

    # A start on the band that the search keeps needs one count, or two when it must look past it
    for n, (start, worst) in table.items():
        result = loopgain.chosen_band(ring["tt_0v70_25c"], n, 528, start=start)
        assert worst == result.windows[0] <= 2
        assert start in (result.band, result.band - 1, result.band + 1)
    assert table[15][0] in (0, 1) and table[8][0] in (4, 5)


def test_start_offsets_known_answer():
    bands = {1: loopgain.Band(2.746e9, 4.575e9, 23.18e9, 3.66e9)}
    offsets = loopgain.start_offsets([row(n=15)], {"tt_0v70_25c": bands}, {"tt_0v70_25c": 0.045})
    assert offsets == [pytest.approx(100 * 0.045 * 23.18e9 / 3.75e9)]
    assert offsets[0] == pytest.approx(27.8, abs=0.1)


def test_bands_over_a_narrower_range():
    curves = loopgain.read_tuning(tuning_csv())["tt_0v70_25c"]
    bands = loopgain.bands_over(curves, 0.2538, 0.2933)
    assert bands[1].f_lo == pytest.approx(2.746e9, rel=1e-6)
    assert bands[1].f_hi == pytest.approx(3.660e9, rel=1e-6)
    assert loopgain.middle(0.2538, 0.2933) == pytest.approx(0.2736, abs=1e-9)
    assert bands[1].f_mid == pytest.approx(2.746e9 + 0.914e9 * 0.0198 / 0.0395, rel=1e-6)
    assert bands[1].kvco == pytest.approx((3.660e9 - 2.746e9) / 0.0395, rel=1e-5)
    with pytest.raises(ValueError):
        loopgain.bands_over(curves, 0.2538, 0.45)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("corner,band,vtune,freq_ghz", "corner,vtune,band,freq_ghz"),
    lambda text: text.replace("tt_0v70_25c,3,0.2933,", "tt_0v70_25c,3,0.2933,x"),
    lambda text: text.replace("tt_0v70_25c,2,0.3827,", "tt_0v70_25c,2,0.19,"),
    lambda text: text + "tt_0v70_25c,4\n",
    lambda text: "",
])
def test_read_tuning_rejects_garbled_tables(damage):
    with pytest.raises(ValueError):
        loopgain.read_tuning(damage(tuning_csv()))


def test_ranges_following_pump(tmp_path):
    corners = ("tt_0v70_25c", "ss_0v665_125c")
    write_run(tmp_path, corners)

    # A unit at 1/res_scale keeps the range, a unit 1.25 times as strong at ss widens it by as much
    units = {"tt_0v70_25c": 17.68e-6, "ss_0v665_125c": 17.68e-6 / 1.15}
    ring = loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    assert ring["ss_0v665_125c"][1].lock_range == pytest.approx(SPAN, rel=1e-5)
    assert ring["ss_0v665_125c"][1].f_mid == pytest.approx(3.660e9, rel=1e-4)
    units["ss_0v665_125c"] = 17.68e-6 / 1.15 * 1.25
    ring = loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    assert ring["ss_0v665_125c"][1].lock_range == pytest.approx(1.25 * SPAN, rel=1e-5)
    assert ring["ss_0v665_125c"][1].f_lo == pytest.approx(2.746e9, rel=1e-6)


def test_write_product_replaces_both_lines(tmp_path):
    source = tmp_path / "calibration.py"
    source.write_text("F_REF = 250e6\n\n# Bandwidths of 5.61 to 9.90 MHz with the pump current 3 sigma off\n"
                      "PRODUCT = 528\n\nX = 1\n")
    loopgain.write_product(source, 512, 5.954e6, 9.8261e6)
    text = source.read_text()
    assert "# Bandwidths of 5.95 to 9.83 MHz with the pump current 3 sigma off\nPRODUCT = 512\n\nX = 1\n" in text
    assert text.count("PRODUCT") == 1
    source.write_text("PRODUCT = 528\n")
    with pytest.raises(ValueError, match="0 product lines"):
        loopgain.write_product(source, 512, 5.954e6, 9.8261e6)


def synthetic_case(difference, megahertz_per_unit, margins=None):
    """One accepted pair whose bandwidth is proportional to the unit count, 15% off at 3 sigma."""
    loops = {}
    for code in range(8):
        f3db = megahertz_per_unit * 1e6 * (6 + code)
        loops[code] = (0.85 * f3db, f3db, 1.15 * f3db, (margins or {}).get(code, 60.0))
    return [(15, 1, 100, 100 + difference, loops)]


def test_margin_product_known_answer():
    # 10 units (code 4) balances the two ends best, and D = 50 takes code 4 for P from 475 to 524
    cases = {"tt_0v70_25c": synthetic_case(50, 0.8)}
    assert loopgain.margin_product(cases) == 500
    figures = loopgain.product_figures(cases, 500)["tt_0v70_25c"]
    assert figures["bw_min_3sigma"] == pytest.approx(6.8e6)
    assert figures["bw_max_3sigma"] == pytest.approx(9.2e6)
    assert math.exp(loopgain.bandwidth_margin({"tt": figures})) == pytest.approx(10.4 / 9.2)

    # Without the phase margin at code 4, 9 units (P from 425 to 474) beat 11
    cases = {"tt_0v70_25c": synthetic_case(50, 0.8, {4: 54.9})}
    assert loopgain.margin_product(cases) == 450


@pytest.mark.parametrize("order", [1, -1])
def test_margin_product_weighs_every_corner_in_either_order(order):
    # A fast corner alone would take 9 units, a slow one 11, and together they share the room
    items = [("ff_0v735_m40c", synthetic_case(50, 0.88)), ("ss_0v665_125c", synthetic_case(50, 0.72))]
    cases = dict(items[::order])
    product = loopgain.margin_product(cases)
    assert loopgain.margin_product({"ff_0v735_m40c": items[0][1]}) < product
    assert product < loopgain.margin_product({"ss_0v665_125c": items[1][1]})
    figures = loopgain.product_figures(cases, product)
    assert figures["ss_0v665_125c"]["bw_min_3sigma"] == pytest.approx(0.85 * 0.72e6 * 10)
    assert figures["ff_0v735_m40c"]["bw_max_3sigma"] == pytest.approx(1.15 * 0.88e6 * 10)


def test_margin_product_fails_without_cases_or_margin():
    with pytest.raises(ValueError):
        loopgain.margin_product({})
    with pytest.raises(ValueError):
        loopgain.margin_product({"tt_0v70_25c": []})
    with pytest.raises(ValueError):
        loopgain.margin_product({"tt_0v70_25c": synthetic_case(50, 0.8, {code: 50.0 for code in range(8)})})


def model_set(corner):
    """The typical ring's bands with an 18 uA unit, as the model bench writes them."""
    from cupll import model_params

    bands = [tuple(value * 1e9 for value in row) for row in RING_GHZ]
    pump = [18e-6 * (6 + code) for code in range(8)]
    return model_params.ModelParams(corner=corner, vdd=0.7, run="test", levels=(0.25, 0.29, 0.33), bands=bands,
                                    pump_up=pump, pump_down=pump, r1=130.0, c1=800e-12, c2=27e-12,
                                    divider_delay=65e-12, reset_delay=34e-12)


RING_GHZ = [(3.435, 4.513, 5.567), (2.746, 3.660, 4.575), (2.181, 2.924, 3.677), (1.861, 2.501, 3.152),
            (1.494, 2.010, 2.535), (1.334, 1.795, 2.265), (1.178, 1.586, 2.002), (1.075, 1.448, 1.827)]


def write_model_run(folder, corners, spread="14.5"):
    from cupll import model_params

    for corner in corners:
        place = folder / corner
        place.mkdir(parents=True)
        (place / "model_params.toml").write_text(model_params.dumps(model_set(corner)))
        (place / "command.log").write_text(f"bw_min_mhz = 6.7\npump_3sigma_pct = {spread}\nbw_max_mhz = 7.7\n")


def test_model_cases_agree_with_the_model_bench(tmp_path):
    from cupll import model_bench

    write_model_run(tmp_path, ["tt_0v70_25c"])
    runs = loopgain.read_model_runs(tmp_path, corners=["tt_0v70_25c"])
    params, spread = runs["tt_0v70_25c"]
    assert spread == pytest.approx(0.145)
    figures = loopgain.product_figures(loopgain.model_cases(runs), 526)["tt_0v70_25c"]

    # The bench's rows with the codes of the calibration function
    pairs = model_bench.count_pairs(params)
    decisions = []
    for _, _, low, high in pairs:
        step = calibration_step(low, high)
        decisions.append((step, loopgain.calibration.pump_code(low, high, 526)[0] if step == 0 else 0, False))
    rows = model_bench.loop_rows(params, pairs, decisions)
    nominal = model_bench.worst(rows)
    spread_rows = model_bench.spread_extremes(params, rows, 0.145)
    assert figures["bw_min"] == pytest.approx(nominal["bw_min"]["f3db"], rel=1e-9)
    assert figures["bw_max"] == pytest.approx(nominal["bw_max"]["f3db"], rel=1e-9)
    assert figures["pm_min"] == pytest.approx(nominal["pm_min"]["phase_margin"], rel=1e-9)
    assert figures["bw_min_3sigma"] == pytest.approx(spread_rows["bw_min_3sigma"][1], rel=1e-9)
    assert figures["bw_max_3sigma"] == pytest.approx(spread_rows["bw_max_3sigma"][1], rel=1e-9)


def calibration_step(low, high):
    return {0: 0, 1: 1, -1: 2, None: 3}[loopgain.calibration.bracket_step(low, high)]


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "zero", "whole"])
def test_read_model_runs_fails_on_a_missing_or_garbled_spread(tmp_path, damage):
    write_model_run(tmp_path, ["tt_0v70_25c"])
    log = tmp_path / "tt_0v70_25c" / "command.log"
    text = log.read_text()
    log.write_text({"missing": text.replace("pump_3sigma_pct = 14.5\n", ""),
                    "twice": text + "pump_3sigma_pct = 14.5\n",
                    "garbled": text.replace("14.5", "14,5"),
                    "zero": text.replace("14.5", "0"),
                    "whole": text.replace("14.5", "145")}[damage])
    with pytest.raises(ValueError):
        loopgain.read_model_runs(tmp_path, corners=["tt_0v70_25c"])


def test_read_model_runs_fails_on_a_missing_or_foreign_set(tmp_path):
    write_model_run(tmp_path, ["tt_0v70_25c"])
    with pytest.raises(FileNotFoundError):
        loopgain.read_model_runs(tmp_path, corners=["tt_0v70_25c", "ss_0v665_125c"])
    (tmp_path / "tt_0v70_25c" / "model_params.toml").write_text(
        (tmp_path / "tt_0v70_25c" / "model_params.toml").read_text().replace('"tt_0v70_25c"', '"ss_0v665_125c"'))
    with pytest.raises(ValueError):
        loopgain.read_model_runs(tmp_path, corners=["tt_0v70_25c"])
    (tmp_path / "tt_0v70_25c" / "model_params.toml").unlink()
    with pytest.raises(ValueError):
        loopgain.read_model_runs(tmp_path, corners=["tt_0v70_25c"])


def test_main_writes_the_product_with_the_widest_margin(tmp_path, capsys, monkeypatch):
    write_model_run(tmp_path, list(CORNERS))
    source = tmp_path / "calibration.py"
    source.write_text("# Bandwidths of 1.00 to 2.00 MHz with the pump current 3 sigma off\nPRODUCT = 11\n")
    monkeypatch.setattr(loopgain, "CALIBRATION_SOURCE", source)
    assert loopgain.main([str(tmp_path), "--model", "--write-product"]) in (0, 1)
    printed = capsys.readouterr().out
    product = loopgain.margin_product(loopgain.model_cases(loopgain.read_model_runs(tmp_path)))
    assert f"PRODUCT = {product}\n" in source.read_text()
    assert f"widest margin at 3 sigma with P = {product}:" in printed


def test_main_writes_no_product_from_ring_runs(tmp_path):
    write_run(tmp_path, CORNERS)
    with pytest.raises(SystemExit):
        loopgain.main([str(tmp_path), "--write-product"])


def test_main_prints_the_ring_table(tmp_path, capsys):
    write_run(tmp_path, CORNERS)
    assert loopgain.main([str(tmp_path)]) in (0, 1)
    printed = capsys.readouterr().out
    assert f"P {loopgain.calibration.PRODUCT} at 128 cycles" in printed
    assert "bw_min_mhz = " in printed and "pm_min_deg = " in printed and "starts LOCKWAIT" in printed
    assert printed.count("tt_0v70_25c ") == 8


def test_main_fails_on_a_missing_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        loopgain.main([str(tmp_path / "absent")])


def test_ranges_following_pump_needs_matching_files(tmp_path):
    corners = ("tt_0v70_25c", "ss_0v665_125c")
    write_run(tmp_path, corners)
    units = {"tt_0v70_25c": 17.68e-6, "ss_0v665_125c": 17.68e-6 / 1.15}
    (tmp_path / "ss_0v665_125c" / "tuning.csv").write_text(tuning_csv())
    with pytest.raises(ValueError, match="holds no rows"):
        loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    (tmp_path / "ss_0v665_125c" / "tuning.csv").write_text(tuning_csv("ss_0v665_125c").replace(",3.435000,", ",3.421880,"))
    with pytest.raises(ValueError, match="logged v_lo"):
        loopgain.ranges_following_pump(tmp_path, units, corners=corners)
    (tmp_path / "ss_0v665_125c" / "tuning.csv").unlink()
    with pytest.raises(FileNotFoundError):
        loopgain.ranges_following_pump(tmp_path, units, corners=corners)
