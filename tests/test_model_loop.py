# behavioural loop lock

import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cupll import ngspice
from cupll.measure import crossings, periods, phase_errors, read_raw

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 4e-9
HOLD_CYCLES = 32
START_ERROR = -200e-12
STEP = 100e-12
STEP_AT = 650e-9
V_LOCK = 0.4


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_loop")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    # compile the oscillator
    print("compiling model/vco.va", flush=True)
    osdi = folder / "vco.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "vco.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    # run the loop
    print("running model/loop.sp for 1 us of loop time", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, raw = ngspice.run((ROOT / "model" / "loop.sp").read_text(), folder, "loop", timeout_minutes=5)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ngspice used {cpu:.1f} s of CPU", flush=True)

    # edges and phase errors
    waves = read_raw(raw, ["v(ref_mon)", "v(div_mon)", "v(vctrl)"])
    t = waves["time"]
    ref = crossings(t, waves["v(ref_mon)"], 0.5, "rise")
    div = crossings(t, waves["v(div_mon)"], 0.5, "rise")
    errors = phase_errors(ref, div)
    print(f"{ref.size} reference edges, {div.size} divided edges", flush=True)
    return {"t": t, "vctrl": waves["v(vctrl)"], "ref": ref, "div": div, "errors": errors}


def step_index(loop):
    step = int(np.searchsorted(loop["ref"], STEP_AT - REF_PERIOD / 2))
    assert HOLD_CYCLES <= step < loop["ref"].size - 1, "the run ends before the phase step"
    return step


def test_starts_with_divided_clock_leading(loop):
    print(f"start error {loop['errors'][0] * 1e12:.1f} ps")
    assert loop["errors"][0] == pytest.approx(START_ERROR, abs=20e-12)


def test_locks_before_step(loop):
    step = step_index(loop)
    held = loop["errors"][step - HOLD_CYCLES:step]
    spread = held.max() - held.min()
    print(f"phase error over {HOLD_CYCLES} cycles before the step: {spread * 1e12:.3f} ps peak to peak, "
          f"mean {held.mean() * 1e12:.3f} ps")
    assert spread < 1e-12
    assert abs(held.mean()) < 2e-12


def test_divided_period_in_lock(loop):
    step = step_index(loop)
    start, stop = loop["ref"][step - HOLD_CYCLES], loop["ref"][step - 1]
    div = loop["div"]
    held = div[(div > start - REF_PERIOD / 2) & (div < stop + REF_PERIOD / 2)]
    deviation = periods(held) - REF_PERIOD
    print(f"divided period in lock: {deviation.min() * 1e12:+.4f} to {deviation.max() * 1e12:+.4f} ps from 4 ns")
    assert held.size >= HOLD_CYCLES
    assert np.all(np.abs(deviation) < 0.1e-12)


def test_control_voltage_in_lock(loop):
    step = step_index(loop)
    t = loop["t"]
    held = (t > loop["ref"][step - HOLD_CYCLES]) & (t < loop["ref"][step - 1])
    vctrl = loop["vctrl"][held].mean()
    print(f"vctrl in lock {vctrl:.4f} V")
    assert vctrl == pytest.approx(V_LOCK, abs=2e-3)


def test_step_settles(loop):
    step = step_index(loop)
    ref, errors = loop["ref"][step:], loop["errors"][step:]
    jump = errors[0] - loop["errors"][step - 1]
    outside = np.flatnonzero(np.abs(errors) > 5e-12)
    settled = ref[outside[-1] + 1] - ref[0] if outside[-1] + 1 < errors.size else np.inf
    print(f"step of {jump * 1e12:.1f} ps, overshoot {errors.max() * 1e12:.1f} ps, "
          f"within 5 ps from {settled * 1e9:.0f} ns after the step, final {errors[-1] * 1e12:.2f} ps")
    assert jump == pytest.approx(-STEP, abs=2e-12)
    assert 0 < errors.max() < 20e-12
    assert settled < 300e-9
