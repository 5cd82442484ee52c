# logic bench

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from cupll import model_ctrl, model_params, ngspice
from cupll.loopgain import PRECHARGE_OFFSET
from cupll.model_ctrl import BYPASS, ENABLE, MANUAL, REF_PERIOD, Case, Cut

ROOT = Path(__file__).resolve().parent.parent
SETS = {name: ROOT / "tests" / "cases" / f"model_{name}.toml" for name in ("typical", "slow", "fast")}
SET_CORNERS = {"typical": "tt_0v70_25c", "slow": "ss_0v665_125c", "fast": "ff_0v735_m40c"}
WORKERS = 2
LOSS_LIMIT = 8
IGNORED_BIT = 6
TARGET_OFF = 1.02


@dataclass
class LogicCase:
    name: str
    start: str
    end: str
    params: str
    case: Case
    checks: list = field(default_factory=list)
    losses: list = field(default_factory=list)


class Result:
    """Checks of one case, each a (label, passed, seen) row."""

    def __init__(self, name):
        self.name = name
        self.rows = []

    def check(self, label, passed, seen=""):
        self.rows.append((label, bool(passed), seen))
        return passed

    @property
    def failures(self):
        return sum(not passed for _, passed, _ in self.rows)


# reading the events

def value(events, name, at):
    return model_ctrl.level_at(events, name, at)


def bits(events, stem, width, at):
    levels = [value(events, f"{stem}{bit}", at) for bit in range(width - 1, -1, -1)]
    if min(levels) < 0:
        return -1
    return sum(level << (width - 1 - index) for index, level in enumerate(levels))


def state_at(events, at):
    code = bits(events, "state", 4, at)
    return model_ctrl.STATE_NAMES.get(code, f"unknown ({code})")


def outputs_at(events, at):
    names = ["lock", "lol", "lor", "noband", "calibrated", "error", "sel_pll", "sel_ref", "cp_en"]
    return {name: value(events, name, at) for name in names}


def describe(events, at):
    flags = outputs_at(events, at)
    raised = [name for name in ("lock", "lol", "lor", "noband", "calibrated", "error") if flags[name] == 1]
    unknown = [name for name, level in flags.items() if level < 0]
    mux = "pll" if flags["sel_pll"] == 1 else "ref" if flags["sel_ref"] == 1 else "parked"
    text = f"{state_at(events, at)}, {'+'.join(raised) or 'no flag'}, mux {mux}"
    return text + (f", unknown {'+'.join(unknown)}" if unknown else "")


def expect_end(result, events, at, state, **levels):
    seen = state_at(events, at)
    result.check(f"ends in {state}", seen == state, seen)
    flags = outputs_at(events, at)
    for name, level in levels.items():
        result.check(f"{name} = {level} at the end", flags[name] == level, str(flags[name]))


def rose_between(events, name, start, stop):
    """First time name goes high within (start, stop], or None."""
    times, values = events[name]
    for when, level in zip(times, values):
        if start < when <= stop and level == 1:
            return float(when)
    return None


def cut_windows(events):
    """(start, end) of every reference cut; end is None for a cut that lasts to the end."""
    times, values = events["cut"]
    windows, start = [], None
    for when, level in zip(times, values):
        if level == 1 and start is None:
            start = float(when)
        elif level != 1 and start is not None:
            windows.append((start, float(when)))
            start = None
    if start is not None:
        windows.append((start, None))
    return windows


def loss_cycles(events, start, stop, release):
    """Reference cycles from the last reference edge at or before the cut to lor, or None when lor
    does not rise. A reference dead from power-up counts from the reset release instead, and the
    second value says which."""
    edges = model_ctrl.rising_edges(events, "ref_clk")
    before = edges[edges <= start + 1e-12]
    last = before[-1] if before.size else release
    if not before.size and value(events, "lor", release) == 1:
        raised = release
    else:
        raised = rose_between(events, "lor", last, stop)
    if raised is None:
        return None, bool(before.size)
    return (raised - last) / REF_PERIOD, bool(before.size)


# checks

def check_losses(result, events, losses, stop, release):
    """Each loss: the state it cut, lor within LOSS_LIMIT cycles, NOREF with the mux parked and the
    pump off before the reference returns. A reference dead from power-up must instead leave the
    bias off, no ring clock, the sequencer in BIAS, lor set, the mux parked and the pump off.
    Returns (label, cycles) for every loss timed from a reference edge."""
    windows = cut_windows(events)
    figures = []
    for index, (label, state) in enumerate(losses):
        if index >= len(windows):
            result.check(f"{label}: reference cut", False, "never cut")
            continue
        start, end = windows[index]
        end = stop if end is None else end
        if state is not None:
            seen = state_at(events, start - 1e-12)
            result.check(f"{label}: cut in {state}", seen == state, seen)
        cycles, from_edge = loss_cycles(events, start, end, release)
        result.check(f"{label}: lor within {LOSS_LIMIT} cycles", cycles is not None and cycles <= LOSS_LIMIT,
                     "never" if cycles is None else f"{cycles:.2f} cycles")
        if cycles is not None and from_edge:
            figures.append((label, cycles))

        # Judge the outputs just before the reference returns
        at = end - 2e-12
        parked = value(events, "sel_pll", at) == 0 and value(events, "sel_ref", at) == 0 \
            and value(events, "cp_en", at) == 0
        if state is None:
            divided = model_ctrl.rising_edges(events, "clk_div")
            ring_edges = int(np.count_nonzero((divided > release) & (divided < end)))
            seen = f"{describe(events, at)}, bias_en {value(events, 'bias_en', at)}, {ring_edges} clk_div edges"
            result.check(f"{label}: BIAS with the bias off, no ring clock, lor, mux parked, pump off",
                         state_at(events, at) == "BIAS" and value(events, "bias_en", at) == 0
                         and value(events, "lor", at) == 1 and parked and ring_edges == 0, seen)
        else:
            result.check(f"{label}: NOREF, mux parked, pump off", state_at(events, at) == "NOREF" and parked,
                         describe(events, at))
    return figures


def check_locked(result, events, stop, once=True):
    expect_end(result, events, stop, "LOCKED", lock=1, lol=0, lor=0, noband=0, error=0, sel_pll=1, sel_ref=0,
               cp_en=1)
    if not once:
        return
    times, values = events["lock"]
    result.check("lock raised once and held", int(np.count_nonzero(values == 1)) == 1,
                 f"{int(np.count_nonzero(values == 1))} rises")


def check_order(result, events):
    times, codes = model_ctrl.state_trace(events)
    seen = [model_ctrl.STATE_NAMES.get(code, "?") for code in codes]
    wanted = ["BIAS", "DIVRST", "BAND", "PUMP", "CLOSE", "LOCKWAIT", "LOCKED"]
    result.check("states in order", seen == wanted, " ".join(seen))


def cold(result, events, stop, case):
    check_order(result, events)
    check_locked(result, events, stop)
    result.check("divn holds N - 8", bits(events, "divn", 3, stop) == case.n - 8, str(bits(events, "divn", 3, stop)))


def writes_ignored(result, events, stop, case):
    """Cold start, then writes to DIVN, BAND, CODE and the manual bit while enabled."""
    cold(result, events, stop, case)
    status = bits(events, "cfg_rdata", 8, stop)
    result.check("STATUS flags the ignored writes", status >= 0 and (status >> IGNORED_BIT) & 1 == 1,
                 f"0x{status:02x}" if status >= 0 else "unknown")


def noband(result, events, stop, case):
    expect_end(result, events, stop, "NOBAND", noband=1, lock=0, sel_pll=0, sel_ref=0, cp_en=0)


def off_target(result, events, stop, case):
    times, values = events["lock"]
    result.check("lock never raised", not np.any(values == 1), f"{int(np.count_nonzero(values == 1))} rises")
    result.check("still waiting for lock", state_at(events, stop) == "LOCKWAIT", state_at(events, stop))


def timeout(result, events, stop, case):
    expect_end(result, events, stop, "LOCKWAIT", lock=0, lol=1, error=1, sel_pll=0)


def bypass(result, events, stop, case):
    windows = cut_windows(events)
    if not windows or windows[0][1] is None:
        result.check("reference cut and restored", False, "no cut")
        return
    start, end = windows[0]
    result.check("reference selected before the loss", value(events, "sel_ref", start - 1e-12) == 1,
                 describe(events, start - 1e-12))
    result.check("mux parked and lor raised in the loss", value(events, "sel_ref", end - 2e-12) == 0
                 and value(events, "sel_pll", end - 2e-12) == 0 and value(events, "lor", end - 2e-12) == 1,
                 describe(events, end - 2e-12))
    expect_end(result, events, stop, "BIAS", sel_ref=1, sel_pll=0, lor=0)


def chain(result, events, stop, case):
    check_locked(result, events, stop, once=False)


# cases

def cold_case(n, phase, stop):
    return Case(n=n, stop=stop, phase=phase)


def build_cases():
    cases = []
    for n, phase in ((8, 1e-9), (11, 0.0), (15, -1e-9)):
        name = f"cold_n{n}"
        case = cold_case(n, phase, 4.0e-6)
        check = cold
        start = f"power-up, N = {n}, lock {phase * 1e9:+.0f} ns from the reference"
        if n == 11:
            # Writes while enabled, after lock
            case.writes = model_ctrl.cold_writes(n) + [(900, "DIVN", 0), (902, "BAND", 5), (904, "CODE", 6),
                                                       (906, "CTRL", ENABLE | MANUAL), (908, "STATUS", None)]
            check = writes_ignored
            start += ", then DIVN, BAND, CODE and manual written in LOCKED"
        cases.append(LogicCase(name, start, "LOCKED, lock, mux on the PLL", "typical", case, [check]))

    # Cold start with the fast set, whose band search at N = 8 runs to the end of the bank
    cases.append(LogicCase("cold_n8_fast", "power-up, N = 8, fast set", "LOCKED, lock, mux on the PLL", "fast",
                           cold_case(8, 0.0, 4.0e-6), [cold]))

    cases.append(LogicCase("noband", "power-up, N = 15, every band at half frequency", "NOBAND, noband, mux parked",
                           "typical", Case(n=15, stop=2.7e-6, scale=0.5), [noband]))

    manual = [(6, "BAND", 1), (8, "CODE", 3), (10, "DIVN", 7), (12, "CTRL", ENABLE | MANUAL)]
    cases.append(LogicCase("off_target", "manual, ring held 2% above N * f_ref", "LOCKWAIT, no lock",
                           "typical", Case(n=15, stop=2.0e-6, writes=manual, hold=TARGET_OFF * 15 / REF_PERIOD),
                           [off_target]))
    manual_slow = [(6, "BAND", 7), (8, "CODE", 0), (10, "DIVN", 7), (12, "CTRL", ENABLE | MANUAL)]
    cases.append(LogicCase("lockwait_timeout", "manual, band 7 at N = 15, which cannot reach 3.75 GHz",
                           "LOCKWAIT, lol, error", "typical", Case(n=15, stop=3.0e-6, writes=manual_slow), [timeout]))

    for params, n, level in (("typical", 15, 0), ("slow", 8, 1)):
        writes = [(6, "DIVN", n - 8), (8, "CTRL", ENABLE | BYPASS)]
        cases.append(LogicCase(f"loss_bypass_{params}", "bypass, reference cut for 16 cycles in BIAS",
                               "BIAS, mux on the reference", params,
                               Case(n=n, stop=0.5e-6, writes=writes, cuts=[Cut("BIAS", 40, 16, level)]), [bypass],
                               [("bypass", "BIAS")]))

        # One run loses the reference at power-up and then in each state in turn, and locks at the end.
        losses = [("dead at power-up", None), ("BIAS", "BIAS"), ("DIVRST", "DIVRST"), ("BAND", "BAND"),
                  ("PUMP", "PUMP"), ("LOCKWAIT", "LOCKWAIT"), ("LOCKED", "LOCKED")]
        cuts = [Cut(None, 0, 20, 0), Cut("BIAS", 8, 16, level), Cut("DIVRST", 0, 16, 1 - level),
                Cut("BAND", 40, 16, level), Cut("PUMP", 60, 16, 1 - level), Cut("LOCKWAIT", 40, 16, level),
                Cut("LOCKED", 30, 16, 1 - level)]
        writes = [(24, "DIVN", n - 8), (26, "CTRL", ENABLE)]
        cases.append(LogicCase(f"loss_{params}", f"reference dead at power-up, then cut for 16 cycles in each state, "
                               f"N = {n}", "LOCKED after the last restore", params,
                               Case(n=n, stop=13.4e-6, writes=writes, cuts=cuts), [chain], losses))

    # At N = 8 the ring runs slowest in PUMP at v_lo, and at the start of LOCKWAIT from the precharge
    # buffer's -3 sigma offset, where the pump also drains vctrl while dn sticks high.
    for params in ("typical", "slow", "fast"):
        losses = [("PUMP v_lo, high", "PUMP"), ("PUMP v_lo, low", "PUMP"), ("LOCKWAIT, high", "LOCKWAIT"),
                  ("LOCKWAIT, low", "LOCKWAIT")]
        cuts = [Cut("PUMP", 40, 16, 1), Cut("PUMP", 40, 16, 0), Cut("LOCKWAIT", 0, 16, 1), Cut("LOCKWAIT", 0, 16, 0)]
        offset = -PRECHARGE_OFFSET[SET_CORNERS[params]]
        cases.append(LogicCase(f"loss_n8_{params}", f"N = 8, vctrl precharged {offset * 1e3:.1f} mV off v_mid, "
                               "reference cut for 16 cycles high and low in the v_lo count of PUMP and at the start "
                               "of LOCKWAIT", "LOCKED after the last restore", params,
                               Case(n=8, stop=13.6e-6, cuts=cuts, precharge_offset=offset), [chain], losses))
    return cases


# runs

def reference_gaps(events, stop):
    """Reference edges missing at the controller outside the cuts, which only a model fault drops."""
    edges = model_ctrl.rising_edges(events, "ref_clk")
    windows = [(start, stop if end is None else end) for start, end in cut_windows(events)]
    missing = 0
    for earlier, later in zip(edges[:-1], edges[1:]):
        if later - earlier > 1.5 * REF_PERIOD and not any(start <= later and earlier <= end for start, end in windows):
            missing += int(round((later - earlier) / REF_PERIOD)) - 1
    return missing


def judge(logic_case, events):
    """Every check of a case on its events."""
    result = Result(logic_case.name)
    result.crashed = False
    stop = logic_case.case.stop
    missing = reference_gaps(events, stop)
    result.check("no reference edge lost by the model", missing == 0, f"{missing} lost")
    for check in logic_case.checks:
        try:
            check(result, events, stop, logic_case.case)
        except (ValueError, KeyError, IndexError) as error:
            result.check(check.__name__, False, f"unreadable: {error}")
    result.losses = []
    if logic_case.losses:
        result.losses = check_losses(result, events, logic_case.losses, stop, logic_case.case.release)
    result.figures = [cycles for _, cycles in result.losses]
    result.end = describe(events, stop)
    return result


def run_one(logic_case, folder, model, osdi, netlist, params):
    started = time.time()
    try:
        events, _ = model_ctrl.run_case(params[logic_case.params], logic_case.case, folder / logic_case.name,
                                        netlist=netlist, osdi=osdi, model=model)

        # Rerun once with a shorter step when the cosim dropped a reference edge
        missing = reference_gaps(events, logic_case.case.stop)
        if missing:
            print(f"  {logic_case.name}: {missing} reference edges dropped by the cosim, rerun with a "
                  f"{model_ctrl.RETRY_STEP * 1e12:.0f} ps step", flush=True)
            logic_case = replace(logic_case, case=replace(logic_case.case, step=model_ctrl.RETRY_STEP))
            events, _ = model_ctrl.run_case(params[logic_case.params], logic_case.case,
                                            folder / f"{logic_case.name}_rerun", netlist=netlist, osdi=osdi,
                                            model=model)
    except (ngspice.SimulationError, model_ctrl.ModelError, ValueError, OSError, KeyError) as error:
        result = Result(logic_case.name)
        result.check("simulation", False, str(error))
        result.end, result.figures, result.losses, result.crashed = "no run", [], [], True
        print(f"  {logic_case.name}: simulation failed: {error}", flush=True)
        return result
    result = judge(logic_case, events)
    print(f"  {logic_case.name}: {result.end}, {result.failures} failed checks, "
          f"{time.time() - started:.0f} s", flush=True)
    return result


def worst_loss(figures):
    """Largest loss figure in reference cycles; no figure at all fails."""
    if not figures:
        raise ValueError("no reference loss was measured")
    return max(figures)


def write_table(path, cases, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "start", "expected end", "seen end", "pass", "lor after the last edge (cycles)",
                         "failed checks"])
        for logic_case, result in zip(cases, results):
            failed = "; ".join(f"{label} ({seen})" for label, passed, seen in result.rows if not passed)
            losses = "; ".join(f"{label} {cycles:.2f}" for label, cycles in result.losses)
            writer.writerow([logic_case.name, logic_case.start, logic_case.end, result.end,
                             "yes" if result.failures == 0 else "no", losses, failed])


def reset_test(folder):
    try:
        from cupll.logic_reset import reset_unknowns
    except ImportError as error:
        raise RuntimeError(f"the Icarus reset test cupll.logic_reset is missing: {error}") from None
    return reset_unknowns(folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = model_ctrl.netlist_path()
    params = {name: model_params.load(path) for name, path in SETS.items()}
    workers = int(os.environ.get("CUPLL_WORKERS", WORKERS))
    print(f"logic bench: model with the controller from {model_ctrl.RTL}, {workers} runs at a time", flush=True)

    # Compile the controller and the oscillator once
    model = model_ctrl.compile_model(folder / "cosim")
    osdi = model_ctrl.compile_oscillator(folder / "cosim")

    # Reset test
    unknowns = reset_test(folder / "reset")
    print(f"  reset test: {unknowns} outputs unknown after reset", flush=True)

    # Cases, two at a time
    cases = build_cases()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: run_one(item, folder, model, osdi, netlist, params), cases))
    write_table(folder / "logic_cases.csv", cases, results)

    failures = sum(result.failures for result in results)
    figures = [cycles for result in results for cycles in result.figures]
    for logic_case, result in zip(cases, results):
        for label, cycles in result.losses:
            print(f"  loss {logic_case.name}, {label}: lor {cycles:.2f} cycles after the last edge")
    for logic_case, result in zip(cases, results):
        for label, passed, seen in result.rows:
            if not passed:
                print(f"  FAIL {logic_case.name}: {label} ({seen})")
    print(f"failures = {failures}")
    if figures:
        print(f"ref_loss_cycles = {worst_loss(figures):.3f}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic bench CPU: {ngspice.cpu_minutes():.2f} min")
    if any(result.crashed for result in results) or not figures:
        sys.exit(1)


if __name__ == "__main__":
    main()
