# controller sequence around an ideal loop in Icarus

import re
from dataclasses import dataclass, field

import pytest

from cupll import calibration, icarus

BIAS, DIVRST, BAND, PUMP, CLOSE, LOCKWAIT, LOCKED, NOBAND, NOREF = range(9)
REF_PS = 4000.0
TIMEOUT_CYCLES = 512
END_FIELDS = ("state", "band", "code", "lock", "lol", "lor", "noband", "calibrated", "error",
              "sel_pll", "sel_ref", "cp_en")

# Typical ring bench in the testbench, GHz at v_lo, v_mid and v_hi
TYPICAL = {0: (3.435, 4.513, 5.567), 1: (2.746, 3.660, 4.575), 2: (2.181, 2.924, 3.677),
           3: (1.861, 2.501, 3.152), 4: (1.494, 2.010, 2.535), 5: (1.334, 1.795, 2.265),
           6: (1.178, 1.586, 2.002), 7: (1.075, 1.448, 1.827)}


@dataclass
class Run:
    states: list = field(default_factory=list)
    flags: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    restarts: list = field(default_factory=list)
    mux: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    starts: dict = field(default_factory=dict)
    end: dict = field(default_factory=dict)
    status: str = ""

    def order(self):
        """States in the order entered, repeats of one state merged."""
        return [state for index, (_, state) in enumerate(self.states)
                if index == 0 or self.states[index - 1][1] != state]

    def entered(self, state, after=0.0):
        return next(time for time, seen in self.states if seen == state and time >= after)

    def rises(self, name):
        return [(time, extra) for time, flag, value, extra in self.flags if flag == name and value == 1]

    def falls(self, name):
        return [time for time, flag, value, _ in self.flags if flag == name and value == 0]


def parse(lines):
    run = Run()
    for line in lines:
        try:
            parse_line(run, line)
        except ValueError:
            raise AssertionError(f"unparsed line from the sequence testbench: {line!r}") from None
    assert run.end, "the sequence testbench printed no end line"
    return run


def parse_line(run, line):
    fields = line.split() or [""]
    kind = fields[0]
    if kind == "state" and len(fields) == 3:
        run.states.append((float(fields[1]), int(fields[2])))
    elif kind == "flag" and len(fields) in (4, 5) and fields[3] in ("0", "1", "x"):
        extra = float(fields[4]) if len(fields) == 5 else None
        value = int(fields[3]) if fields[3] != "x" else None
        run.flags.append((float(fields[1]), fields[2], value, extra))
    elif kind == "stop" and len(fields) == 3:
        run.stops.append((float(fields[1]), float(fields[2])))
    elif kind == "restart" and len(fields) == 2:
        run.restarts.append(float(fields[1]))
    elif kind == "mux" and len(fields) == 4 and fields[2] in ("0", "1", "x") and fields[3] in ("0", "1", "x"):
        run.mux.append((float(fields[1]), fields[2], fields[3]))
    elif kind == "start" and len(fields) == 3:
        run.starts[int(fields[1])] = int(fields[2])
    elif kind == "read":
        run.reads.append(line)
    elif kind == "end" and len(fields) == 14:
        run.end = dict(zip(END_FIELDS, (int(value) for value in fields[1:13])))
        run.status = fields[13]
    elif not re.match(r"^\S+:\d+: \$finish called at", line):
        raise ValueError(line)


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence")
    sources = [icarus.BENCHES / "ctrl_sequence_tb.sv"] + icarus.rtl_sources()
    icarus.run(sources, "ctrl_sequence_tb", folder, "compile_only", ["+scenario=none", "+run=0"])
    runs = {"count": 0}

    def run(**settings):
        runs["count"] += 1
        arguments = [f"+{key}={value}" for key, value in settings.items()]
        print("sequence:", " ".join(arguments), flush=True)
        lines = icarus.run(sources, "ctrl_sequence_tb", folder, f"run{runs['count']}", arguments)
        return parse(lines)
    return run


@pytest.mark.parametrize("n", [8, 11, 15])
def test_cold_start_locks(simulate, n):
    run = simulate(n=n, run=4000000)
    assert run.order() == [BIAS, DIVRST, BAND, PUMP, CLOSE, LOCKWAIT, LOCKED]
    assert run.end["lock"] == run.end["sel_pll"] == run.end["calibrated"] == run.end["cp_en"] == 1
    assert run.end["lol"] == run.end["lor"] == 0

    # The band is the calibration function's on the same ring
    mid = lambda band: calibration.count_edges(TYPICAL[band][1] * 1e9, n, 64)
    pump = lambda band: tuple(calibration.count_edges(TYPICAL[band][index] * 1e9, n, 128) for index in (0, 2))
    expected = calibration.calibrate_counts(n, mid, pump)
    assert run.end["band"] == expected.band
    assert abs(run.end["code"] - expected.code) <= 1


def test_start_band_table(simulate):
    run = simulate(scenario="table", run=0)
    assert run.starts == calibration.START_BAND


@pytest.mark.parametrize("phase", [100, 1500, 3000])
def test_lock_at_fixed_phase(simulate, phase):
    run = simulate(n=12, phase=phase, run=4000000)
    assert run.end["state"] == LOCKED and run.end["lock"] == 1
    assert not run.rises("lol")


# The divider reset stops clk_div, so NOREF follows DIVRST's fallback release
# PUMP at v_lo for N = 8 gives the slowest watch clock of the cases, 1.49 GHz of ring
@pytest.mark.parametrize("n, state, delay, level, most, noref", [
    (15, BIAS, 50000, 0, 8, 4), (15, DIVRST, 0, 0, 8, 16), (15, BAND, 100000, 1, 8, 4),
    (15, PUMP, 300000, 0, 8, 4), (8, PUMP, 100000, 1, 8, 4), (15, LOCKWAIT, 50000, 1, 8, 4),
    (15, LOCKED, 500000, 0, 3, 4), (15, LOCKED, 500000, 1, 3, 4)])
def test_reference_loss_and_return(simulate, n, state, delay, level, most, noref):
    run = simulate(n=n, stop_state=state, stop_delay=delay, level=level, run=8000000)
    (stopped, last_edge), = run.stops
    rises = [(time, extra) for time, extra in run.rises("lor") if time > stopped - REF_PS]
    assert rises, "lor never rose"
    cycles = (rises[0][0] - last_edge) / REF_PS
    print(f"N = {n}, lost in state {state}: lor {cycles:.2f} reference cycles after the last edge")
    assert 0 < cycles <= most
    assert run.entered(NOREF, stopped) - rises[0][0] < noref * REF_PS
    assert run.end["state"] == LOCKED and run.end["lor"] == 0


# With no reference the bias stays off, so no ring clock runs and the sequencer stays in reset
def test_dead_reference_at_power_up(simulate):
    run = simulate(scenario="dead_start", run=5000000)
    (restart,) = run.restarts
    assert run.rises("lor")[0][0] < REF_PS
    assert not [time for time in run.falls("lor") if time < restart]
    assert not [time for time, _ in run.rises("bias_en") if time < restart]
    assert not [time for time, _ in run.states if time < restart and _ != BIAS]
    assert all((pll, ref) == ("0", "0") for time, pll, ref in run.mux if time < restart)

    # The bias starts on the third edge, and lor falls with it
    (started, _), = run.rises("bias_en")
    assert restart < started < restart + 4 * REF_PS
    assert min(time for time in run.falls("lor") if time > restart) == pytest.approx(started, abs=1)
    assert run.order() == [BIAS, DIVRST, BAND, PUMP, CLOSE, LOCKWAIT, LOCKED]
    assert run.end["state"] == LOCKED and run.end["lor"] == 0


def test_bypass_selects_reference_and_parks_on_loss(simulate):
    run = simulate(scenario="bypass", stop_state=BIAS, stop_delay=300000, run=1000000)
    assert run.end["state"] == BIAS and run.end["sel_ref"] == 1 and run.end["sel_pll"] == 0
    assert NOREF in run.order()


def test_two_percent_off_never_locks(simulate):
    run = simulate(n=15, offset=0.02, run=6000000)
    assert not run.rises("lock") and run.end["lol"] == 1
    waited = run.entered(BIAS, run.entered(LOCKWAIT)) - run.entered(LOCKWAIT)
    assert waited == pytest.approx(TIMEOUT_CYCLES * REF_PS, abs=3 * REF_PS)


def test_manual_timeout_sets_error(simulate):
    run = simulate(scenario="manual", offset=0.02, run=3000000)
    assert run.order() == [BIAS, DIVRST, CLOSE, LOCKWAIT]
    assert run.end["error"] == 1 and run.end["lol"] == 1 and run.end["calibrated"] == 0
    assert (run.end["band"], run.end["code"]) == (1, 3)


def test_no_band_parks(simulate):
    run = simulate(n=15, scale=0.5, run=3000000)
    assert run.end["state"] == NOBAND and run.end["noband"] == 1
    assert run.end["sel_pll"] == run.end["cp_en"] == 0


def test_refused_write_is_flagged(simulate):
    run = simulate(scenario="refused", run=100000)
    assert re.search(r"status 01000000 divn 7$", run.reads[0])
    assert run.reads[1].endswith("status 00000000")


def test_garbled_line_fails():
    with pytest.raises(AssertionError, match="unparsed"):
        parse(["state 100 0", "state 2OO 1", "end 0 1 0 0 0 0 0 0 0 0 0 0 00000000"])
    with pytest.raises(AssertionError, match="no end"):
        parse(["state 100 0"])
