# start-up bench tests

import math

import numpy as np
import pytest

from cupll import startup_bench as bench

import post_script

TAU = 20e-9
VDD = 0.7


def rising(t, start, final, tau=TAU):
    return final * (1 - np.exp(-np.clip(t - start, 0, None) / tau))


# settling time

def test_settle_time_known_exponential():
    t = np.linspace(0, 1e-6, 20001)
    wave = rising(t, 100e-9, 0.3)
    expected = TAU * math.log(100)
    measured = bench.settle_time(t, wave, 0.3, 100e-9, 1e-6)
    print(f"1% of a 20 ns exponential: {measured * 1e9:.2f} ns against {expected * 1e9:.2f} ns")
    assert measured == pytest.approx(expected, rel=0.005)
    assert bench.settle_time(t, wave, 0.3, 100e-9, 1e-6, band=0.05) == pytest.approx(TAU * math.log(20), rel=0.005)
    assert bench.settle_time(t, rising(t, 100e-9, 0.3, 2 * TAU), 0.3, 100e-9, 1e-6) == pytest.approx(2 * expected,
                                                                                                    rel=0.005)


def test_settle_time_from_above_and_inside():
    t = np.linspace(0, 1e-6, 20001)
    falling = 0.3 + 0.1 * np.exp(-t / TAU)
    assert bench.settle_time(t, falling, 0.3, 0.0, 1e-6) == pytest.approx(TAU * math.log(0.1 / 0.003), rel=0.005)

    # A waveform inside the band from the reference on, as at the end of a supply ramp, counts 0
    assert bench.settle_time(t, np.full(t.size, 0.301), 0.3, 200e-9, 1e-6) == 0.0

    # A late excursion counts from the reference to its end
    bump = np.full(t.size, 0.3)
    bump[(t > 500e-9) & (t < 600e-9)] = 0.31
    assert bench.settle_time(t, bump, 0.3, 200e-9, 1e-6) == pytest.approx(400e-9, abs=1e-10)


def test_settle_time_fails_without_a_settled_end_or_a_window():
    t = np.linspace(0, 1e-6, 1001)
    wave = rising(t, 100e-9, 0.3)
    with pytest.raises(ValueError, match="end of its window"):
        bench.settle_time(t, 0.9 * wave, 0.3, 100e-9, 1e-6)
    with pytest.raises(ValueError, match="outside"):
        bench.settle_time(t, wave, 0.3, 100e-9, 2e-6)
    with pytest.raises(ValueError, match="nonzero"):
        bench.settle_time(t, wave, 0.0, 100e-9, 1e-6)
    with pytest.raises(ValueError):
        bench.settle_time(t, np.full(t.size, np.nan), 0.3, 100e-9, 1e-6)
    with pytest.raises(ValueError):
        bench.settle_time(t[:-1], wave, 0.3, 100e-9, 0.9e-6)


# supply and enable

def test_supply_up_at_the_end_of_the_ramp():
    t = np.linspace(0, 20e-6, 2001)
    supply = VDD * np.clip(t / 10e-6, 0, 1)
    assert bench.supply_up(t, supply) == pytest.approx(10e-6, abs=1e-8)
    with pytest.raises(ValueError, match="first point"):
        bench.supply_up(t, np.full(t.size, VDD))
    with pytest.raises(ValueError, match="end of the record"):
        bench.supply_up(t, VDD * t / t[-1])


def enable_wave(t, rises, falls):
    level = np.zeros_like(t)
    for time in sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls]):
        level[t >= time[0]] = VDD * time[1]
    return level


def test_enable_windows_in_order():
    t = np.linspace(0, 3e-6, 30001)
    first, second = bench.enable_windows(t, enable_wave(t, [0.2e-6, 2e-6], [1.7e-6]), VDD)
    assert first == pytest.approx((0.2e-6, 1.7e-6 - bench.FALL_GUARD), abs=2e-10)
    assert second == pytest.approx((2e-6, 3e-6), abs=2e-10)
    for rises, falls in (([0.2e-6], []), ([0.2e-6, 2e-6], []), ([2e-6], [0.2e-6])):
        with pytest.raises(ValueError, match="rise, fall and rise"):
            bench.enable_windows(t, enable_wave(t, rises, falls), VDD)


def test_bypass_open_after_the_reference():
    t = np.linspace(0, 3e-6, 30001)
    gate = VDD - enable_wave(t, [0.5e-6, 2.5e-6], [1e-6])
    assert bench.bypass_open(t, gate, VDD, 0.2e-6, 3e-6) == pytest.approx(0.3e-6, abs=2e-10)
    assert bench.bypass_open(t, gate, VDD, 2e-6, 3e-6) == pytest.approx(0.5e-6, abs=2e-10)
    assert bench.bypass_open(t, gate, VDD, 1.1e-6, 2.4e-6) is None


def test_worst_in_either_order():
    assert bench.worst({"late_vswing": 1e-7, "ramp_flf": 3e-7}) == ("ramp_flf", 3e-7)
    assert bench.worst({"ramp_flf": 3e-7, "late_vswing": 1e-7}) == ("ramp_flf", 3e-7)
    with pytest.raises(ValueError):
        bench.worst({})


# the post script on a written record

LOG = """ramp_vswing_dc = 3.0e-01
ramp_flf_dc = 3.2e-01
steady_vswing_dc = 3.0e-01
steady_flf_dc = 3.2e-01
"""


def write_raw(path, data):
    post_script.write_raw(path, data, "start-up test record")


def ramp_record():
    """Supply up at 10 us, vswing within 1% 50 ns later and flf well before."""
    t = np.linspace(0, 16e-6, 16001)
    closed = np.where(t < 13e-6, VDD, 0.0)
    return {"time": t, "v(vdd)": VDD * np.clip(t / 10e-6, 0, 1),
            "v(vswing)": rising(t, 10e-6, 0.3, 50e-9 / math.log(100)),
            "v(xvtoi.flf)": rising(t, 8e-6, 0.32, 100e-9),
            "v(xbias.bypass)": closed, "v(xvtoi.bypass)": closed}


def steady_record():
    """en rises at 0.2 and 2 us; vswing settles with 20 ns and flf with 10 ns, 30 ns late after the drop."""
    t = np.linspace(0, 3.5e-6, 35001)
    first, second = t < 1.7e-6, t >= 2e-6
    vswing = np.where(first, rising(t, 0.2e-6, 0.3), np.where(second, rising(t, 2e-6, 0.3), 0.0))
    flf = np.where(first, rising(t, 0.2e-6, 0.32, 10e-9), np.where(second, rising(t, 2.03e-6, 0.32, 10e-9), 0.0))
    gate = VDD - enable_wave(t, [0.5e-6, 2.3e-6], [1.7e-6])
    return {"time": t, "v(en)": enable_wave(t, [0.2e-6, 2e-6], [1.7e-6]), "v(vswing)": vswing,
            "v(xvtoi.flf)": flf, "v(xbias.bypass)": gate, "v(xvtoi.bypass)": gate}


def run_script(folder, monkeypatch):
    return post_script.run_script(bench, folder, monkeypatch, VDD)


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / bench.LOG_NAME).write_text(LOG)
    write_raw(tmp_path / bench.RAMP_RAW, ramp_record())
    write_raw(tmp_path / bench.STEADY_RAW, steady_record())
    assert run_script(tmp_path, monkeypatch) == 0
    output = capsys.readouterr().out
    print(output)
    figures = printed_figures(output)
    assert figures["ramp_vswing_settle_us"] == pytest.approx(0.05, abs=0.002)
    assert figures["ramp_flf_settle_us"] == 0.0
    assert figures["late_vswing_settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=0.001)
    assert figures["restart_flf_settle_us"] == pytest.approx((0.03e-6 + 10e-9 * math.log(100)) * 1e6, abs=0.001)
    assert figures["settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=0.001)
    assert "bypass opens 0.300 us after" in output


def test_script_fails_on_missing_or_garbled_files(tmp_path, monkeypatch, capsys):
    good = tmp_path / "good"
    good.mkdir()
    write_raw(good / bench.RAMP_RAW, ramp_record())
    write_raw(good / bench.STEADY_RAW, steady_record())
    never = steady_record()
    never["v(vswing)"] = 0.95 * never["v(vswing)"]
    write_raw(good / "never.raw", never)
    ramp, steady = (good / bench.RAMP_RAW).read_bytes(), (good / bench.STEADY_RAW).read_bytes()
    files = {bench.LOG_NAME: LOG, bench.RAMP_RAW: ramp, bench.STEADY_RAW: steady}
    cases = {
        "no ramp raw file": ({bench.LOG_NAME: LOG, bench.STEADY_RAW: steady}, "does not exist"),
        "cut steady raw file": ({**files, bench.STEADY_RAW: steady[:100000]}, "garbled"),
        "no settled flf": ({**files, bench.LOG_NAME: LOG.replace("ramp_flf_dc", "ramp_flf")}, "ramp_flf_dc"),
        "vswing never settles": ({**files, bench.STEADY_RAW: (good / "never.raw").read_bytes()}, "end of its window"),
    }
    post_script.expect_failures(bench, cases, tmp_path, monkeypatch, capsys, VDD)
