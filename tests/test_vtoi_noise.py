# control path noise bench tests

import math
import re

import numpy as np
import pytest

from cupll import ngspice, vtoi_noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAIN_TAIL = -1.2e12
GAIN_LOAD = 5e10
RING_KVCO = 20e9
R1_CORNER = 1e5
R1_CURRENT = 1e-3

# Sources of the known deck: resistance, transconductance into the tails, gain onto vload.
# Rdeg reaches the two paths with opposite signs, Rrep with the same sign, the unknown resistor
# reaches the tails only, and R1 reaches both through vtune at a tenth of vctrl's gain.
SOURCES = {
    "rdeg": (1e5, 1e-3, 0.012),
    "rrep": (4e5, -0.5e-3, 0.02),
    "rm": (1e4, 1e-3, 0.0),
    "r1": (1e3, 0.1 * 1e-2, 0.1 * 0.64),
}
TUNE_TAIL = 1e-2
TUNE_LOAD = 0.64
RING = {
    "lock_tune": 0.2975, "ring_kvco": RING_KVCO, "vtail_lock": 0.455, "vload_lock": 0.2875,
    "freq_lock": 3.75e9, "tail_lock": 2e-3, "node_lock": 0.28, "output_lock": 0.1,
    "gain_tail": GAIN_TAIL, "gain_load": GAIN_LOAD,
}


def step_runs(gain_tail=GAIN_TAIL, gain_load=GAIN_LOAD):
    """Four step runs whose differences give exactly these gains, the vload steps moving the tail current too."""
    currents = {"vtail_low": (2.05e-3, 0.0), "vtail_high": (1.95e-3, 0.0),
                "vload_low": (1.995e-3, -1e-3), "vload_high": (2.01e-3, 1e-3)}
    return {name: {"freq": 3.75e9 + gain_tail * (tail - 2e-3) + gain_load * load, "tail": tail,
                   "node": 0.28 + load, "output": 0.1 - load}
            for name, (tail, load) in currents.items()}


def known_deck(gain_tail=GAIN_TAIL, gain_load=GAIN_LOAD):
    resistance = {name: values[0] for name, values in SOURCES.items()}
    kf = 4 * BOLTZMANN * KELVIN * R1_CORNER / (resistance["r1"] * R1_CURRENT ** 2)
    return f"""* known noise table
.temp 27
.options sparse
.subckt vtoi a b
Rdeg a 0 {resistance['rdeg']:g}
Rrep b 0 {resistance['rrep']:g}
.ends vtoi
.subckt mystery m
Rm m 0 {resistance['rm']:g}
.ends mystery
.subckt filter r
R1 r 0 {resistance['r1']:g} rflick
.model rflick r kf={kf:.6e} af=2
.ends filter
Xvtoi a b vtoi
Xmystery m mystery
Xfilter r filter
idc 0 r {R1_CURRENT:g}

* vtune is vctrl plus a tenth of R1's node
vin vctrl 0 dc 0 ac 1
Ebuffer shifted 0 r 0 0.1
Etune vtune shifted vctrl 0 1

* tail current and vload
Ga 0 tails a 0 {SOURCES['rdeg'][1]:g}
Gb 0 tails b 0 {SOURCES['rrep'][1]:g}
Gm 0 tails m 0 {SOURCES['rm'][1]:g}
Gt 0 tails vtune 0 {TUNE_TAIL:g}
vdrain tails 0 0
Eload_a load_a 0 a 0 {SOURCES['rdeg'][2]:g}
Eload_b load_b load_a b 0 {SOURCES['rrep'][2]:g}
Eload_t vload load_b vtune 0 {TUNE_LOAD:g}

* frequency deviation as in the bench
Hsense tail_current 0 vdrain 1
Etail_path tail_path 0 tail_current 0 1
Evload_path freq tail_path vload 0 1
.control
let tail_dc = {RING['tail_lock']!r}
let vtune_dc = {RING['lock_tune']!r}
print tail_dc vtune_dc
alter etail_path gain = {gain_tail:g}
alter evload_path gain = {gain_load:g}
noise v(freq) vin dec 20 100 1g 1
setplot previous
write vtoi_noise.raw
alter evload_path gain = 0
noise v(freq) vin dec 20 100 1g 1
setplot previous
write vtoi_noise_tail.raw
alter etail_path gain = 0
alter evload_path gain = {gain_load:g}
noise v(freq) vin dec 20 100 1g 1
rusage time
setplot previous
write vtoi_noise_vload.raw
quit
.endc
.end
"""


def white_voltage(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance)


def path_levels(name):
    """White frequency noise of one source through the tail path, the vload path and both."""
    resistance, transconductance, load_gain = SOURCES[name]
    noise = white_voltage(resistance)
    tail = GAIN_TAIL * transconductance * noise
    load = GAIN_LOAD * load_gain * noise
    return abs(tail), abs(load), abs(tail + load)


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    print("\nrunning the known noise deck")
    log_text, _ = ngspice.run(known_deck(), folder, vtoi_noise.NOISE_NAME)
    return folder, log_text


def copy_run(folder, log_text, target, leave_out=None):
    (target / f"{vtoi_noise.NOISE_NAME}.log").write_text(log_text)
    for name in vtoi_noise.RAW_NAMES.values():
        if name != leave_out:
            (target / name).write_bytes((folder / name).read_bytes())


# arithmetic

def test_band_level_and_flicker_corner_of_a_known_spectrum():
    freq = np.logspace(2, 9, 141)
    white = np.full_like(freq, 3e-12)
    flicker = 3e-12 * np.sqrt(2e5 / freq)
    level = vtoi_noise.band_level(freq, np.sqrt(white ** 2 + flicker ** 2), 1e6, 1e7)
    expected = 3e-12 * math.sqrt(1 + 2e5 * np.mean(1 / freq[(freq >= 1e6) & (freq <= 1e7 * 1.000001)]))
    print(f"band level {level:.4e}, expected {expected:.4e}")
    assert level == pytest.approx(expected, rel=1e-9)
    assert vtoi_noise.flicker_corner(freq, flicker, white) == pytest.approx(2e5, rel=1e-3)
    with pytest.raises(ValueError):
        vtoi_noise.flicker_corner(freq, 0.1 * white, white)
    with pytest.raises(ValueError):
        vtoi_noise.band_level(freq, white, 1.1e6, 1.2e6)


def test_path_correlation_of_known_sums():
    assert vtoi_noise.path_correlation(9.0, 4.0, 1.0) == pytest.approx(1.0, rel=1e-12)
    assert vtoi_noise.path_correlation(1.0, 4.0, 1.0) == pytest.approx(-1.0, rel=1e-12)
    assert vtoi_noise.path_correlation(5.0, 4.0, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert vtoi_noise.path_correlation(7.0, 4.0, 1.0) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(ValueError, match="disagree"):
        vtoi_noise.path_correlation(12.0, 4.0, 1.0)
    with pytest.raises(ValueError):
        vtoi_noise.path_correlation(4.0, 4.0, 0.0)


def test_second_point_and_lock_point_of_known_runs():
    assert vtoi_noise.second_tune(3.80e9) == pytest.approx(0.29, abs=1e-12)
    assert vtoi_noise.second_tune(3.60e9) == pytest.approx(0.31, abs=1e-12)
    assert vtoi_noise.second_tune(3.45e9) == pytest.approx(0.315, abs=1e-12)
    assert vtoi_noise.second_tune(2.50e9) == pytest.approx(0.34, abs=1e-12)
    first, second = (0.30, {"freq": 3.8e9}), (0.29, {"freq": 3.6e9})
    for pair in ((first, second), (second, first)):
        kvco, tune = vtoi_noise.lock_point(*pair)
        assert kvco == pytest.approx(20e9, rel=1e-9)
        assert tune == pytest.approx(0.2975, abs=1e-9)
    with pytest.raises(ValueError, match="does not rise"):
        vtoi_noise.lock_point((0.30, {"freq": 3.6e9}), (0.29, {"freq": 3.8e9}))
    with pytest.raises(ValueError, match="from both ring runs"):
        vtoi_noise.lock_point((0.30, {"freq": 3.2e9}), (0.31, {"freq": 3.21e9}))


def test_step_gains_in_both_signs():
    for gain_tail in (GAIN_TAIL, -GAIN_TAIL):
        for gain_load in (GAIN_LOAD, -GAIN_LOAD):
            gains = vtoi_noise.step_gains(step_runs(gain_tail, gain_load))
            print(f"set {gain_tail:.3g}, {gain_load:.3g}: found {gains['gain_tail']:.6g}, {gains['gain_load']:.6g}")
            assert gains["gain_tail"] == pytest.approx(gain_tail, rel=1e-9)
            assert gains["gain_load"] == pytest.approx(gain_load, rel=1e-9)
    gains = vtoi_noise.step_gains(step_runs())
    assert gains["tail_lock"] == pytest.approx(2.00125e-3, rel=1e-12)
    assert gains["freq_lock"] == pytest.approx(3.75e9 + GAIN_TAIL * 1.25e-6, rel=1e-12)
    assert gains["node_lock"] == pytest.approx(0.28, rel=1e-12)
    assert gains["output_lock"] == pytest.approx(0.1, rel=1e-12)


def test_step_gains_refuse_an_unmeasurable_step():
    runs = step_runs()
    runs["vload_high"]["freq"] = runs["vload_low"]["freq"] + 1e6
    with pytest.raises(ValueError, match="too little"):
        vtoi_noise.step_gains(runs)
    runs = step_runs()
    runs["vtail_low"]["tail"] = runs["vtail_high"]["tail"] + 1e-6
    with pytest.raises(ValueError, match="too little"):
        vtoi_noise.step_gains(runs)
    with pytest.raises(ValueError, match="not positive"):
        vtoi_noise.step_gains(step_runs(), load_step=0.0)
    runs = step_runs()
    for run in runs.values():
        run["freq"] *= 1.05
    with pytest.raises(ValueError, match="at the lock point"):
        vtoi_noise.step_gains(runs)


def test_ring_and_noise_logs_are_read_and_checked():
    good = "ring_freq = 3.7e9\nring_tail = 2.0e-3\nring_node = 0.28\nring_output = 0.1\n"
    values = vtoi_noise.ring_values(good, "ring_test")
    assert values == {"freq": 3.7e9, "tail": 2.0e-3, "node": 0.28, "output": 0.1}
    with pytest.raises(ngspice.SimulationError, match="ring_node"):
        vtoi_noise.ring_values(good.replace("ring_node", "ring_nod"), "ring_test")
    with pytest.raises(ngspice.SimulationError, match="ring_freq"):
        vtoi_noise.ring_values(good + ".meas tran ring_freq failed!\n", "ring_test")
    with pytest.raises(ValueError, match="band is wrong"):
        vtoi_noise.ring_values(good.replace("3.7e9", "2.9e9"), "ring_test")
    with pytest.raises(ValueError, match="no tail current"):
        vtoi_noise.ring_values(good.replace("2.0e-3", "-2.0e-3"), "ring_test")

    noise = "tail_dc = 2.0e-3\nvtune_dc = 0.2975\n"
    assert vtoi_noise.noise_values(noise, RING) == {"tail_dc": 2.0e-3, "vtune_dc": 0.2975}
    with pytest.raises(ngspice.SimulationError, match="tail_dc"):
        vtoi_noise.noise_values("vtune_dc = 0.2975\n", RING)
    with pytest.raises(ValueError, match="not at the lock point"):
        vtoi_noise.noise_values(noise.replace("0.2975", "0.31"), RING)
    with pytest.raises(ValueError, match="tail units"):
        vtoi_noise.noise_values(noise.replace("2.0e-3", "2.2e-3"), RING)


def test_decks_use_the_ring_units_and_the_measured_gains(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = vtoi_noise.noise_deck(RING)
    assert len(re.findall(r"^Xtail_unit\d+ vdd vtail tails ring_tail_unit$", deck, re.MULTILINE)) == 40
    assert len(re.findall(r"^Xload_unit\d+ outputs vload 0 ring_load_unit$", deck, re.MULTILINE)) == 40
    assert f"Etail_path tail_path 0 tail_current 0 {GAIN_TAIL:.12g}" in deck
    assert f"Evload_path freq tail_path vload 0 {GAIN_LOAD:.12g}" in deck
    assert "vfeed feed 0 0.2975" in deck and "vdrain tails 0 0.28" in deck
    assert all(f"write {name}" in deck for name in vtoi_noise.RAW_NAMES.values())
    ring = vtoi_noise.ring_deck(0.456, 0.2915)
    assert "vtail_held htail 0 0.456" in ring and "vload_held hload 0 0.2915" in ring


def test_devices_fall_into_their_groups():
    cases = {
        "n.xpreset.nsloop_n": "switch", "n.xpreset.nsloop_p": "switch", "n.xpreset.nsw": "preset",
        "r.xfilter.r1": "r1", "n.xbias.xnd1.nd": "bias",
        "n.xvtoi.ndiode": "vtoi_input", "r.xvtoi.rdeg": "vtoi_input", "n.xvtoi.nin": "vtoi_input",
        "n.xvtoi.xdiode3.ntail": "vtoi_input", "r.xvtoi.xin12.rdeg": "vtoi_input",
        "n.xvtoi.nrep_tail": "vtoi_swing", "r.xvtoi.rrep": "vtoi_swing", "n.xvtoi.namp_out": "vtoi_swing",
        "n.xvtoi.xrep_tail4.ntail": "vtoi_swing", "n.xvtoi.xamp_in2.npair": "vtoi_swing",
        "n.xvtoi.nfloor_s": "vtoi_fixed", "n.xvtoi.npre": "vtoi_fixed", "r.xvtoi.rfl": "vtoi_fixed",
        "n.xvtoi.nib": "vtoi_fixed", "n.xvtoi.nfl_by": "vtoi_fixed",
        "n.xtail_unit7.ntail": "tails", "r.xtail_unit7.rdeg": "tails", "n.xload_unit40.ntri": "loads",
        "n.xvtoi.nclamp": "other", "n.xvtoi.nint": "other", "n.xring.x1.xtail1.ntail": "other",
        "n.xcp.nchain": "other", "n.xtail7.ntail": "other",
    }
    for device, group in cases.items():
        assert vtoi_noise.group_of(device) == group, device


# known table from ngspice

def test_known_deck_adds_the_paths_with_their_signs(known_run, capsys):
    folder, _ = known_run
    figures = vtoi_noise.report(folder, RING)
    output = capsys.readouterr().out
    print(output)
    levels = {name: path_levels(name) for name in SOURCES}
    band = np.logspace(6, 7, 21)
    flicker_factor = np.mean(1 + R1_CORNER / band)

    def total(index, with_flicker=True):
        power = sum(levels[name][index] ** 2 for name in SOURCES)
        if with_flicker:
            power += levels["r1"][index] ** 2 * (flicker_factor - 1)
        return math.sqrt(power)

    both, tail, load = total(2), total(0), total(1)
    root_sum = math.sqrt(tail ** 2 + load ** 2)
    print(f"expected both {both:.3f}, tail {tail:.3f}, vload {load:.3f}, root sum {root_sum:.3f} Hz/sqrt(Hz)")
    assert abs(both / root_sum - 1) > 0.1
    assert figures["control_white_hz"] == pytest.approx(both, rel=0.01)
    assert figures["control_thermal_hz"] == pytest.approx(total(2, with_flicker=False), rel=0.01)
    assert figures["tail_path_white_hz"] == pytest.approx(tail, rel=0.01)
    assert figures["vload_path_white_hz"] == pytest.approx(load, rel=0.01)
    correlation = (both ** 2 - tail ** 2 - load ** 2) / (2 * tail * load)
    assert figures["path_correlation"] == pytest.approx(correlation, abs=0.01)

    # Opposed paths for Rdeg, same-signed for Rrep
    assert levels["rdeg"][2] == pytest.approx(abs(levels["rdeg"][0] - levels["rdeg"][1]), rel=1e-12)
    assert levels["rrep"][2] == pytest.approx(levels["rrep"][0] + levels["rrep"][1], rel=1e-12)
    share = {name: 100 * levels[name][2] ** 2 / both ** 2 for name in SOURCES}
    share["r1"] *= flicker_factor
    assert figures["share_vtoi_input_pct"] == pytest.approx(share["rdeg"], rel=0.02)
    assert figures["share_vtoi_swing_pct"] == pytest.approx(share["rrep"], rel=0.02)
    assert figures["share_other_pct"] == pytest.approx(share["rm"], rel=0.02)
    assert figures["share_r1_pct"] == pytest.approx(share["r1"], rel=0.02)
    assert figures["share_tails_pct"] == 0 and figures["share_bias_pct"] == 0
    assert figures["other_white_hz"] == pytest.approx(levels["rm"][2], rel=0.01)
    assert "other source r.xmystery.rm" in output

    # R1's flicker meets the white noise of every source
    corner = R1_CORNER * levels["r1"][2] ** 2 / total(2, with_flicker=False) ** 2
    assert figures["flicker_corner_hz"] == pytest.approx(corner, rel=0.02)
    assert figures["kvco_agreement"] == pytest.approx(1.0, rel=0.01)
    assert figures["gain_tail_mhz_per_ua"] == pytest.approx(GAIN_TAIL / 1e12, rel=1e-9)
    assert figures["gain_load_ghz_per_v"] == pytest.approx(GAIN_LOAD / 1e9, rel=1e-9)
    assert figures["lock_tune_v"] == pytest.approx(0.2975, rel=1e-9)


def test_output_with_a_swapped_gain_sign_fails(tmp_path):
    print("\nrunning the known deck with the tail gain's sign swapped")
    ngspice.run(known_deck(gain_tail=-GAIN_TAIL), tmp_path, vtoi_noise.NOISE_NAME)
    with pytest.raises(ValueError, match="a gain is wrong"):
        vtoi_noise.report(tmp_path, RING)


def test_missing_table_fails(known_run, tmp_path):
    folder, log_text = known_run
    for name in vtoi_noise.RAW_NAMES.values():
        copy_run(folder, log_text, tmp_path, leave_out=name)
        (tmp_path / name).unlink(missing_ok=True)
        with pytest.raises(FileNotFoundError, match=name):
            vtoi_noise.report(tmp_path, RING)


def test_truncated_table_fails(known_run, tmp_path):
    folder, log_text = known_run
    copy_run(folder, log_text, tmp_path)
    data = (folder / "vtoi_noise_vload.raw").read_bytes()
    (tmp_path / "vtoi_noise_vload.raw").write_bytes(data[: len(data) - 400])
    with pytest.raises(ValueError, match="data bytes"):
        vtoi_noise.report(tmp_path, RING)


def test_garbled_tables_fail(known_run, tmp_path):
    folder, log_text = known_run
    copy_run(folder, log_text, tmp_path)
    data = (folder / "vtoi_noise.raw").read_bytes()

    # Drop the total spectrum
    (tmp_path / "vtoi_noise.raw").write_bytes(data.replace(b"onoise_spectrum", b"onoise_spectrux", 1))
    with pytest.raises(ValueError, match="onoise_spectrum"):
        vtoi_noise.report(tmp_path, RING)

    # Break the variable list
    (tmp_path / "vtoi_noise.raw").write_bytes(data.replace(b"\t1\t", b"\t7\t", 1))
    with pytest.raises(ValueError, match="garbled"):
        vtoi_noise.report(tmp_path, RING)

    # Make the parts miss the total
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    table = bytearray(data)
    count = int(data.split(b"No. Variables:")[1].split(b"\n")[0])
    names = data[:header_end].decode().split("Variables:\n")[1].split("\n")
    column = next(int(line.split()[0]) for line in names if line.split()[1:2] == ["onoise_spectrum"])
    for row in range(40, 60):
        offset = header_end + 8 * (row * count + column)
        table[offset:offset + 8] = np.array([1e-9]).tobytes()
    (tmp_path / "vtoi_noise.raw").write_bytes(bytes(table))
    with pytest.raises(ValueError, match="miss the total"):
        vtoi_noise.report(tmp_path, RING)


def test_swapped_tables_fail(known_run, tmp_path):
    folder, log_text = known_run
    copy_run(folder, log_text, tmp_path)
    (tmp_path / "vtoi_noise.raw").write_bytes((folder / "vtoi_noise_tail.raw").read_bytes())
    with pytest.raises(ValueError, match="a gain is wrong"):
        vtoi_noise.report(tmp_path, RING)


def test_missing_noise_log_fails(known_run, tmp_path):
    folder, log_text = known_run
    copy_run(folder, log_text, tmp_path)
    (tmp_path / f"{vtoi_noise.NOISE_NAME}.log").unlink()
    with pytest.raises(FileNotFoundError):
        vtoi_noise.report(tmp_path, RING)
    (tmp_path / f"{vtoi_noise.NOISE_NAME}.log").write_text(log_text.replace("tail_dc =", "tail_dcx ="))
    with pytest.raises(ngspice.SimulationError, match="tail_dc"):
        vtoi_noise.report(tmp_path, RING)
