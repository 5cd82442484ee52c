# control path noise post script tests

import math

import numpy as np
import pytest

from cupll import ngspice, vtoi_noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAIN = 2e12
R1 = 1e3
R_BIAS = 4e3
R1_CURRENT = 1e-3
R1_CORNER = 1e5

# R1 and a bias resistor reach the tail current through known transconductances. R1 carries a
# dc current and a flicker coefficient that put its own corner at R1_CORNER.
KNOWN_DECK = f"""* known noise table
.temp 27
.options sparse
.subckt filter a
R1 a 0 {R1:g} rflick
.model rflick r kf={4 * BOLTZMANN * KELVIN * R1_CORNER / (R1 * R1_CURRENT ** 2):.6e} af=2
.ends filter
.subckt biasing a
Rb a 0 {R_BIAS:g}
.ends biasing
Xfilter vctrl filter
Xbias vb biasing
idc 0 vctrl {R1_CURRENT:g}
Gfilter tails 0 vctrl 0 1m
Gbias tails 0 vb 0 0.5m
vdrain tails 0 0
Hsense tail_current 0 vdrain 1
vin vctrl_in 0 dc 0 ac 1
Rin vctrl_in vctrl 1e12
.control
let tune_first = 0.30
let freq_first = 3.8e9
let tune_second = 0.29
let freq_second = 3.6e9
let ring_kvco = 20e9
let ring_gain = {GAIN:g}
let lock_tune = 0.2975
let lock_tail = 2e-3
let tail_dc = 2e-3
let vtune_dc = 0.2975
print tune_first freq_first tune_second freq_second ring_kvco ring_gain lock_tune lock_tail tail_dc vtune_dc
noise v(tail_current) vin dec 20 100 1g 1
rusage time
setplot previous
write vtoi_noise.raw
quit
.endc
.end
"""


def white_current(resistance, transconductance):
    return transconductance * math.sqrt(4 * BOLTZMANN * KELVIN * resistance)


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    print("\nrunning the known noise deck")
    log_text, _ = ngspice.run(KNOWN_DECK, folder, "run")
    return folder, log_text


def figures_of(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    vtoi_noise.main()
    output = capsys.readouterr().out
    print(output)
    return ngspice.printed(output)


# arithmetic

def test_white_current_noise_gives_its_frequency_noise():
    assert vtoi_noise.frequency_noise(1e-12, 2e12) == pytest.approx(2.0, rel=1e-12)
    assert vtoi_noise.frequency_noise([1e-12, 3e-12], -2e12) == pytest.approx([2.0, 6.0], rel=1e-12)
    with pytest.raises(ValueError):
        vtoi_noise.frequency_noise(1e-12, 0.0)
    with pytest.raises(ValueError):
        vtoi_noise.frequency_noise([1e-12, float("nan")], 2e12)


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


def test_devices_fall_into_their_groups():
    cases = {"n.xpreset.nsloop_n": "switch", "n.xpreset.nsloop_p": "switch", "n.xpreset.nsw": "preset",
             "r.xfilter.r1": "r1", "n.xbias.xnd1.nd": "bias", "r.xbias.xvtoi3.rs": "bias",
             "n.xvtoi.ndiode": "vtoi", "r.xvtoi.rdeg": "vtoi", "ntail3": "tails",
             "n.xvtoi_ring.nin": "other", "n.xring.x1.ntail": "other"}
    for device, group in cases.items():
        assert vtoi_noise.group_of(device) == group, device


# known table from ngspice

def test_known_deck_gives_known_figures(known_run, monkeypatch, capsys):
    folder, _ = known_run
    figures = figures_of(folder, monkeypatch, capsys)
    each = white_current(R1, 1e-3)
    assert white_current(R_BIAS, 0.5e-3) == pytest.approx(each, rel=1e-12)
    expected = GAIN * math.sqrt(2) * each

    # R1's flicker in the band adds R1_CORNER / f to its half
    freq = np.logspace(6, 7, 21)
    expected_band = GAIN * each * math.sqrt(1 + np.mean(1 + R1_CORNER / freq))
    print(f"expected white {expected:.4f}, with R1 flicker {expected_band:.4f} Hz/sqrt(Hz)")
    assert figures["control_thermal_hz"] == pytest.approx(expected, rel=0.01)
    assert figures["control_white_hz"] == pytest.approx(expected_band, rel=0.01)
    assert figures["control_without_r1_hz"] == pytest.approx(GAIN * each, rel=0.01)
    assert figures["flicker_corner_hz"] == pytest.approx(R1_CORNER / 2, rel=0.02)
    assert figures["share_r1_pct"] + figures["share_bias_pct"] == pytest.approx(100, abs=0.01)
    assert figures["share_bias_pct"] == pytest.approx(100 / (2 + R1_CORNER * np.mean(1 / freq)), rel=0.01)
    assert figures["share_vtoi_pct"] == 0 and figures["share_switch_pct"] == 0


def test_missing_table_fails(known_run, tmp_path, monkeypatch):
    folder, log_text = known_run
    (tmp_path / "run.log").write_text(log_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        vtoi_noise.main()


def test_truncated_table_fails(known_run, tmp_path, monkeypatch):
    folder, log_text = known_run
    (tmp_path / "run.log").write_text(log_text)
    data = (folder / "vtoi_noise.raw").read_bytes()
    (tmp_path / "vtoi_noise.raw").write_bytes(data[: len(data) - 400])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="data bytes"):
        vtoi_noise.main()


def test_garbled_tables_fail(known_run, tmp_path, monkeypatch):
    folder, log_text = known_run
    (tmp_path / "run.log").write_text(log_text)
    data = (folder / "vtoi_noise.raw").read_bytes()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    # No total spectrum
    (tmp_path / "vtoi_noise.raw").write_bytes(data.replace(b"onoise_spectrum", b"onoise_spectrux", 1))
    with pytest.raises(ValueError, match="onoise_spectrum"):
        vtoi_noise.main()

    # A broken variable list
    (tmp_path / "vtoi_noise.raw").write_bytes(data.replace(b"\t1\t", b"\t7\t", 1))
    with pytest.raises(ValueError, match="garbled"):
        vtoi_noise.main()

    # Parts that no longer add up to the total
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
        vtoi_noise.main()


def test_missing_or_far_ring_values_fail(known_run, tmp_path, monkeypatch):
    folder, log_text = known_run
    (tmp_path / "vtoi_noise.raw").write_bytes((folder / "vtoi_noise.raw").read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log_text.replace("ring_gain =", "ring_gainx ="))
    with pytest.raises(ngspice.SimulationError, match="ring_gain"):
        vtoi_noise.main()
    (tmp_path / "run.log").write_text(log_text.replace("freq_second = 3.6", "freq_second = 1.6"))
    with pytest.raises(ValueError, match="band is wrong"):
        vtoi_noise.main()
