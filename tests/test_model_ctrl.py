# model with the controller and logic bench checks

import shutil
from pathlib import Path

import numpy as np
import pytest

from cupll import logic_bench, model_ctrl, model_params
from cupll.model_ctrl import REF_PERIOD, Case, Cut

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model_typical.toml"
SLOW = ROOT / "tests" / "cases" / "model_slow.toml"

SIGNALS = ["ref_clk", "cut", "clk_div", "lock", "lol", "lor", "noband", "calibrated", "error", "sel_pll",
           "sel_ref", "cp_en", "state3", "state2", "state1", "state0"]


def write_vcd(path, changes, signals=SIGNALS):
    """VCD file in fs from {signal: [(time in s, level)]}, every signal starting at 0."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{codes[name]}" for name in signals]
    lines.append("$end")
    events = sorted((time, name, level) for name, rows in changes.items() for time, level in rows)
    for time, name, level in events:
        lines.append(f"#{round(time * 1e15)}")
        lines.append(f"{level}{codes[name]}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def state_changes(sequence):
    """Bit changes of the state bits from [(time, state name)]."""
    changes = {f"state{bit}": [] for bit in range(4)}
    for time, name in sequence:
        code = model_ctrl.STATES[name]
        for bit in range(4):
            changes[f"state{bit}"].append((time, (code >> bit) & 1))
    return changes


def reference_changes(first, stop, period=REF_PERIOD):
    rows = []
    time = first
    while time < stop:
        rows += [(time, 1), (time + period / 2, 0)]
        time += period
    return rows


# phase error and settling

def test_phase_error_sign_and_size():
    ref = np.arange(10) * REF_PERIOD
    times, late = model_ctrl.phase_errors(ref, ref + 30e-12)
    assert np.allclose(late, 30e-12)
    times, early = model_ctrl.phase_errors(ref, ref - 30e-12)
    assert np.allclose(early, -30e-12)
    assert times.size == 10


def test_phase_error_needs_edges():
    with pytest.raises(ValueError):
        model_ctrl.phase_errors([], [1e-9])


def test_settle_time_known_answer():
    # 200 ps decaying by half each cycle around a final 5 ps: 200, 100, 50, 25, 12.5, 6.25 ps above it
    times = np.arange(20) * REF_PERIOD
    errors = 5e-12 + 200e-12 * 0.5 ** np.arange(20)
    assert model_ctrl.settle_time(times, errors) == pytest.approx(times[5])
    assert model_ctrl.settle_time(times, -errors) == pytest.approx(times[5])


def test_settle_time_unsettled_and_short():
    times = np.arange(20) * REF_PERIOD
    slipping = np.arange(20) * 3e-12
    assert model_ctrl.settle_time(times, slipping) is None
    with pytest.raises(ValueError):
        model_ctrl.settle_time(times[:4], slipping[:4])


# waveforms

def test_state_entries_from_events(tmp_path):
    sequence = [(0.0, "BIAS"), (150e-9, "DIVRST"), (170e-9, "BAND"), (700e-9, "PUMP"), (1.7e-6, "CLOSE"),
                (1.704e-6, "LOCKWAIT"), (2.3e-6, "LOCKED")]
    events = model_ctrl.read_vcd(write_vcd(tmp_path / "events.vcd", state_changes(sequence)))
    entries = model_ctrl.state_entries(*model_ctrl.state_trace(events))
    assert list(entries) == [name for _, name in sequence]
    for time, name in sequence:
        assert entries[name] == pytest.approx(time, abs=1e-15)


def test_state_trace_needs_every_bit(tmp_path):
    events = model_ctrl.read_vcd(write_vcd(tmp_path / "events.vcd", {}, ["state0", "state1"]))
    with pytest.raises(ValueError):
        model_ctrl.state_trace(events)


def test_events_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_ctrl.read_vcd(tmp_path / "none.vcd")
    (tmp_path / "bad.vcd").write_text("$var wire 1 ! lock $end\n#10\n1!\n")
    with pytest.raises(ValueError):
        model_ctrl.read_vcd(tmp_path / "bad.vcd")
    good = write_vcd(tmp_path / "cut.vcd", {"lock": [(1e-9, 1)]})
    good.write_text(good.read_text() + "2?\n")
    with pytest.raises(ValueError):
        model_ctrl.read_vcd(good)


def test_raw_missing_or_garbled(tmp_path):
    with pytest.raises(model_ctrl.ModelError):
        model_ctrl.read_waves(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: cut short\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(model_ctrl.ModelError):
        model_ctrl.read_waves(tmp_path / "bad.raw")


# stimuli and deck

def test_writes_land_mid_cycle():
    lines = model_ctrl.source_lines(Case(n=11))
    writes = [line for line in lines if line.split()[2] == "1s"]
    assert len(writes) == 2
    for line in writes:
        phase = (float(line.split()[0]) - model_ctrl.REF_FIRST) / REF_PERIOD % 1
        assert phase == pytest.approx(0.75)

    # DIVN holds N - 8 = 3 in the first write
    data = writes[0].split()[6:]
    assert "".join(bit[0] for bit in data) == "00000011"


def test_writes_too_close_fail():
    with pytest.raises(ValueError):
        model_ctrl.source_lines(Case(writes=[(10, "DIVN", 1), (10, "CTRL", 1)]))
    with pytest.raises(ValueError):
        model_ctrl.source_lines(Case(writes=[(10, "NONE", 1)]))


def test_cut_rows():
    rows = model_ctrl.cut_lines([Cut(None, 0, 20, 0), Cut("PUMP", 60, 16, 1)])
    assert rows == ["15 0 20 0", "3 60 16 1"]
    with pytest.raises(ValueError):
        model_ctrl.cut_lines([Cut("SLEEP", 0, 16, 0)])


def test_filter_from_netlist(tmp_path):
    block, values = model_ctrl.filter_subckt(ROOT / "spice" / "loopfilter.sp")
    assert values == pytest.approx({"R1": 130, "C1": 800e-12, "C2": 27e-12})
    slow = model_params.load(SLOW)
    assert model_ctrl.filter_scales(slow, values) == pytest.approx((1.15, 1.1))
    (tmp_path / "bad.sp").write_text(".subckt loopfilter a b\nR1 a b 130\n.ends\n")
    with pytest.raises(model_ctrl.ModelError):
        model_ctrl.filter_subckt(tmp_path / "bad.sp")


def test_parameter_sets_load():
    for name in ("typical", "slow", "fast"):
        params = model_params.load(ROOT / "tests" / "cases" / f"model_{name}.toml")
        assert "f4d8749" in params.run
        assert params.pump_up[7] / params.pump_up[0] == pytest.approx(13 / 6, rel=1e-3)


# logic bench checks

def test_loss_cycles_known_answer(tmp_path):
    # Last reference edge at 42 ns, lor 20 ns later: 5 cycles
    changes = {"ref_clk": reference_changes(2e-9, 44e-9), "cut": [(44e-9, 1), (120e-9, 0)],
               "lor": [(62e-9, 1), (130e-9, 0)]}
    events = model_ctrl.read_vcd(write_vcd(tmp_path / "events.vcd", changes))
    cycles, from_edge = logic_bench.loss_cycles(events, 44e-9, 120e-9, 9e-9)
    assert from_edge and cycles == pytest.approx(5.0)


def test_loss_without_lor(tmp_path):
    changes = {"ref_clk": reference_changes(2e-9, 44e-9), "cut": [(44e-9, 1)]}
    events = model_ctrl.read_vcd(write_vcd(tmp_path / "events.vcd", changes))
    assert logic_bench.loss_cycles(events, 44e-9, 120e-9, 9e-9)[0] is None


def test_worst_loss_either_order():
    assert logic_bench.worst_loss([2.5, 6.6]) == 6.6
    assert logic_bench.worst_loss([6.6, 2.5]) == 6.6
    with pytest.raises(ValueError):
        logic_bench.worst_loss([])


def cold_events(tmp_path, last_state, lock_level):
    sequence = [(0.0, "BIAS"), (150e-9, "DIVRST"), (170e-9, "BAND"), (700e-9, "PUMP"), (1.7e-6, "CLOSE"),
                (1.704e-6, "LOCKWAIT"), (2.3e-6, last_state)]
    changes = state_changes(sequence)
    changes.update({"lock": [(2.3e-6, lock_level)], "sel_pll": [(2.3e-6, lock_level)],
                    "cp_en": [(1.7e-6, 1)], "calibrated": [(1.7e-6, 1)]})
    signals = SIGNALS + ["divn2", "divn1", "divn0"]
    changes.update({"divn2": [(1e-9, 1)], "divn1": [(1e-9, 1)], "divn0": [(1e-9, 1)]})
    return model_ctrl.read_vcd(write_vcd(tmp_path / "events.vcd", changes, signals))


def test_cold_case_passes_and_fails(tmp_path):
    case = logic_bench.LogicCase("cold", "power-up", "LOCKED", "typical", Case(n=15, stop=3e-6),
                                 [logic_bench.cold])
    assert logic_bench.judge(case, cold_events(tmp_path, "LOCKED", 1)).failures == 0
    stuck = logic_bench.judge(case, cold_events(tmp_path, "LOCKWAIT", 0))
    assert stuck.failures >= 3
    wrong_n = logic_bench.LogicCase("cold", "power-up", "LOCKED", "typical", Case(n=8, stop=3e-6),
                                    [logic_bench.cold])
    assert logic_bench.judge(wrong_n, cold_events(tmp_path, "LOCKED", 1)).failures == 1


# a short run through d_cosim

@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                    reason="needs Icarus and ngspice")
def test_short_run_leaves_bias(tmp_path):
    params = model_params.load(TYPICAL)
    osdi = model_ctrl.compile_oscillator(tmp_path)
    case = Case(n=15, stop=0.65e-6)
    events, waves = model_ctrl.run_case(params, case, tmp_path / "run", netlist=ROOT / "spice" / "loopfilter.sp",
                                        osdi=osdi)
    entries = model_ctrl.state_entries(*model_ctrl.state_trace(events))
    print(f"short run: states {entries}")
    assert list(entries)[:3] == ["BIAS", "DIVRST", "BAND"]

    # The ring starts with the bias, a few reference edges after the reset release. The flops are
    # unknown until the reset pulse, so edges before it do not count.
    started = model_ctrl.rising_edges(events, "bias_en")
    started = started[started > model_ctrl.RESET_START]
    assert started.size == 1 and case.release < started[0] < case.release + 4 * REF_PERIOD
    divided = model_ctrl.rising_edges(events, "clk_div")
    assert divided[divided > model_ctrl.RESET_START][0] > started[0]
    waited = (entries["DIVRST"] - started[0]) / REF_PERIOD
    print(f"short run: BIAS held for {waited:.2f} reference cycles after bias_en")
    assert 128 <= waited <= 132
    assert model_ctrl.level_at(events, "sel_pll", case.stop) == 0
    assert abs(waves["v(vctrl)"][-1] - params.levels[1]) < 5e-3


def test_reference_keeps_picoseconds_late_in_a_run():
    changes = model_ctrl.reference_levels(2e-9, 12e-6)
    values = [float(item) for item in model_ctrl.reference_pwl(changes, 0.7).split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    late = times[times > 10e-6]
    assert np.diff(late).min() == pytest.approx(model_ctrl.REF_EDGE, rel=1e-3)


def test_lost_reference_edge_found(tmp_path):
    edges = [row for row in reference_changes(2e-9, 80e-9) if not 42e-9 <= row[0] < 46e-9]
    events = model_ctrl.read_vcd(write_vcd(tmp_path / "lost.vcd", {"ref_clk": edges}))
    assert logic_bench.reference_gaps(events, 80e-9) == 1
    cut = {"ref_clk": edges, "cut": [(41e-9, 1), (46e-9, 0)]}
    events = model_ctrl.read_vcd(write_vcd(tmp_path / "cut.vcd", cut))
    assert logic_bench.reference_gaps(events, 80e-9) == 0


def test_crash_on_exit_reruns_once(tmp_path, monkeypatch):
    stops = []

    def deck(params, case, netlist, osdi, raw_name, vcd_name):
        stops.append(case.stop)
        return "* stand-in deck\n", None

    def run(text, folder, name, timeout_minutes):
        folder.mkdir(parents=True, exist_ok=True)
        if len(stops) <= crashes:
            raise model_ctrl.ngspice.SimulationCrash(f"ngspice stopped by signal 11 in {folder}")
        return "cupll_model: 0 reference cuts\n", folder / "model.raw"

    osdi = tmp_path / "vco_bands.osdi"
    osdi.write_text("stand-in")
    (tmp_path / "cupll_model").write_text("stand-in")
    monkeypatch.setattr(model_ctrl, "deck", deck)
    monkeypatch.setattr(model_ctrl.ngspice, "run", run)
    monkeypatch.setattr(model_ctrl, "read_waves", lambda raw: {"raw": raw})
    monkeypatch.setattr(model_ctrl, "read_vcd", lambda path: {"vcd": path})
    params = model_params.load(TYPICAL)

    # One crash: the rerun ends a quarter reference period later, in a folder of its own
    crashes = 1
    events, waves = model_ctrl.run_case(params, Case(n=15, stop=2e-6), tmp_path / "once",
                                        netlist=ROOT / "spice" / "loopfilter.sp", osdi=osdi,
                                        model=tmp_path / "cupll_model")
    assert stops == [2e-6, pytest.approx(2e-6 + REF_PERIOD / 4)]
    assert events["vcd"] == tmp_path / "once" / "exit_rerun" / "events.vcd"
    assert waves["raw"] == tmp_path / "once" / "exit_rerun" / "model.raw"

    # Two crashes fail the case
    stops.clear()
    crashes = 2
    with pytest.raises(model_ctrl.ngspice.SimulationCrash):
        model_ctrl.run_case(params, Case(n=15, stop=2e-6), tmp_path / "twice",
                            netlist=ROOT / "spice" / "loopfilter.sp", osdi=osdi, model=tmp_path / "cupll_model")
    assert len(stops) == 2
