# behavioural loop with the controller

import os
import re
import shutil
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from cupll import icarus, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WRAPPER = ROOT / "model" / "cupll_model.sv"
OSCILLATOR = ROOT / "build" / "model" / "vco_bands.osdi"
COSIM = "cupll_model"

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
REF_FIRST = 2e-9
RESET_START = 3e-9
RELEASE = 9e-9
WRITE_WAIT = 4
WIRE_CAP = 1.5e-16
SETTLE_BAND = 10e-12
SETTLE_TAIL = 8
STOP = 7e-6

# The ring bench measures the bands from 0.2 V to 50 mV above v_hi, and the model holds its
# frequency at the ends of that range, as the V-to-I does near the rails.
TUNE_LOW = 0.2
TUNE_ABOVE = 0.05

# gate, bridge and cosim delays, every one set because XSPICE defaults to 1 ns
GATE = 1e-12

# watch clock, the ring divided in the macro
WATCH_DIVIDE = 2

# Every cosim output leaves this late, and the PFD's reference is delayed alike, so the PFD sees no
# skew. An output that Icarus makes further back than the delay truncates the step, and d_cosim
# then drops the inputs queued after it. The oscillator refines only the edges that fine flags,
# and fine comes through the same delay, so the wrapper raises it three ring edges ahead (733 ps at
# 3.75 GHz). A case that still loses an edge is rerun once with RETRY_STEP.
COSIM_DELAY = 400e-12
MAX_STEP = 50e-12
RETRY_STEP = 40e-12
EXIT_SHIFT = REF_PERIOD / 4
BRIDGE = 1e-12
RAMP = 2e-12

# vtune follows the preset select with this time constant, inside the 1.9 ns of the preset at ss
PRESET_OHM = 1e3
PRESET_CAP = 300e-15
# precharge path of vctrl, about 140 ns through R1 and C1
PRECHARGE_OHM = 40

STATES = {"BIAS": 0, "DIVRST": 1, "BAND": 2, "PUMP": 3, "CLOSE": 4, "LOCKWAIT": 5, "LOCKED": 6,
          "NOBAND": 7, "NOREF": 8}
STATE_NAMES = {code: name for name, code in STATES.items()}

REGISTERS = {"CTRL": 0, "DIVN": 1, "BAND": 2, "CODE": 3, "STATUS": 4}
ENABLE, MANUAL, BYPASS = 1, 2, 4

# controller ports in the wrapper's order
INPUTS = ["rst_n", "ref_source", "ring", "clk_watch", "dn", "cfg_we", "cfg_addr2", "cfg_addr1", "cfg_addr0",
          *[f"cfg_wdata{bit}" for bit in range(7, -1, -1)]]
CONTROLLER_OUTPUTS = [*[f"cfg_rdata{bit}" for bit in range(7, -1, -1)], "bias_en",
                      "band2", "band1", "band0", "code2", "code1", "code0", "cp_en",
                      "sel_lo", "sel_mid", "sel_hi", "sel_loop", "pre_en", "div_rst", "divn2", "divn1", "divn0",
                      "sel_pll", "sel_ref", "dead_pll", "dead_ref", "lock", "lol", "lor", "noband", "calibrated",
                      "error", "state3", "state2", "state1", "state0"]
OUTPUTS = ["clk_div_core", "fine", "hold_high", "hold_low", "cut", *CONTROLLER_OUTPUTS]
EVENTS = ["ref_clk", "cut", "clk_div", "rst_n", "up", "dn", "cfg_we", *CONTROLLER_OUTPUTS]


class ModelError(RuntimeError):
    pass


@dataclass
class Cut:
    """Reference held at level for cycles, after cycles of after in state (None for at once)."""
    state: str = None
    after: int = 0
    cycles: int = 16
    level: int = 0


@dataclass
class Case:
    n: int = 15
    stop: float = STOP
    cuts: list = field(default_factory=list)
    writes: list = None
    release: float = RELEASE
    phase: float = 0.0
    scale: float = 1.0
    hold: float = 0.0
    step: float = MAX_STEP
    precharge_offset: float = 0.0


def cold_writes(n, control=ENABLE):
    """Register writes of a cold start, as (reference cycle, register, data). The first comes a few
    cycles after the reset release, which the register block synchronises to ref_clk."""
    first = int(np.ceil((RELEASE - REF_FIRST) / REF_PERIOD)) + WRITE_WAIT
    return [(first, "DIVN", n - 8), (first + 2, "CTRL", control)]


# stimuli

def reference_levels(first, stop, period=REF_PERIOD):
    """Level changes (time, level) of a square reference."""
    changes = []
    time = first
    while time < stop:
        changes.append((time, 1))
        changes.append((time + period / 2, 0))
        time += period
    return changes


def reference_pwl(changes, vdd, edge=REF_EDGE):
    points = [(0.0, 0.0)]
    level = 0
    for time, new in changes:
        if new == level:
            continue
        points.append((time, level * vdd))
        points.append((time + edge, new * vdd))
        level = new
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


def cut_lines(cuts):
    """Rows of cuts.txt for the wrapper: state code (15 for any), cycles after, cycles held, level."""
    lines = []
    for cut in cuts:
        if cut.state is not None and cut.state not in STATES:
            raise ValueError(f"no state {cut.state!r}")
        if cut.level not in (0, 1) or cut.after < 0 or cut.cycles < 1:
            raise ValueError(f"bad reference cut {cut}")
        code = 15 if cut.state is None else STATES[cut.state]
        lines.append(f"{code} {cut.after} {cut.cycles} {cut.level}")
    return lines


def source_lines(case):
    """d_source rows for rst_n and the register port: reset release, then each write for a cycle.
    A write with data None puts the register on the read port and leaves it there."""
    writes = cold_writes(case.n) if case.writes is None else case.writes
    rows = [(0.0, 1, 0, 0, 0), (RESET_START, 0, 0, 0, 0), (case.release, 1, 0, 0, 0)]
    for cycle, register, data in sorted(writes, key=lambda write: write[0]):
        if register not in REGISTERS or not (data is None or 0 <= data <= 255):
            raise ValueError(f"bad register access {register} {data}")

        # Change the port in the middle of the low half, so the write is taken on the next edge.
        start = REF_FIRST + (cycle - 1) * REF_PERIOD + 0.75 * REF_PERIOD
        if start <= case.release or start - rows[-1][0] < REF_PERIOD * 0.99:
            raise ValueError(f"access to {register} at cycle {cycle} is too early or too close to the last")
        if data is None:
            rows.append((start, 1, 0, REGISTERS[register], 0))
        else:
            rows.append((start, 1, 1, REGISTERS[register], data))
            rows.append((start + REF_PERIOD, 1, 0, 0, 0))
    lines = []
    for time, reset, strobe, address, data in rows:
        bits = [reset, strobe, *[(address >> bit) & 1 for bit in (2, 1, 0)],
                *[(data >> bit) & 1 for bit in range(7, -1, -1)]]
        lines.append(f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits))
    return lines


# deck

def filter_subckt(netlist):
    """The loopfilter subcircuit as written in a netlist, and its R1, C1 and C2 at unit scale."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+loopfilter\b.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{netlist} holds no loopfilter subcircuit")
    block = match.group(0)
    values = {}
    for name, scale in (("R1", "res_scale"), ("C1", "cap_scale"), ("C2", "cap_scale")):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.eE+-]+)([pnuf]?)\s*\*\s*{scale}\s*\}}", block,
                         re.MULTILINE)
        if not line:
            raise ModelError(f"{name} of the loopfilter in {netlist} is not value*{{{scale}}}")
        values[name] = float(line.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[line.group(2)]
    return block, values


def filter_scales(params, values):
    """res_scale and cap_scale that give the parameter set's filter from the netlist's."""
    res_scale = params.r1 / values["R1"]
    cap_scale = params.c1 / values["C1"]
    if abs(params.c2 / values["C2"] / cap_scale - 1) > 0.01:
        raise ModelError(f"C2 of the parameters ({params.c2:.3g}) does not scale with C1 from the netlist's")
    return res_scale, cap_scale


def oscillator_model(params, scale=1.0, hold=0.0, step=MAX_STEP):
    v_lo, v_mid, v_hi = params.levels
    values = [f"v_lo={v_lo:.6g} v_mid={v_mid:.6g} v_hi={v_hi:.6g} v_min={TUNE_LOW:.4g} v_max={v_hi + TUNE_ABOVE:.6g}"]
    for band, (f_lo, f_mid, f_hi) in enumerate(params.bands):
        values.append(f"f_lo{band}={f_lo:.6g} f_mid{band}={f_mid:.6g} f_hi{band}={f_hi:.6g}")
    values.append(f"scale={scale:.6g} f_hold={hold:.6g} threshold={params.vdd / 2:.4g} step_max={step:.3g}")
    return ".model ring_model vco_bands " + "\n+ ".join(values)


def deck(params, case, netlist, osdi, raw_name, vcd_name):
    vdd = params.vdd
    v_lo, v_mid, v_hi = params.levels
    block, values = filter_subckt(netlist)
    res_scale, cap_scale = filter_scales(params, values)
    changes = reference_levels(REF_FIRST, case.stop)
    pump = ", ".join(f"{code}, {current:.6g}" for code, current in enumerate(params.pump_up))
    sink = ", ".join(f"{code}, {current:.6g}" for code, current in enumerate(params.pump_down))
    bridge = f"rise_delay={BRIDGE:.3g} fall_delay={BRIDGE:.3g}"
    dac = f"out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={RAMP:.3g} t_fall={RAMP:.3g}"
    half = vdd / 2
    lines = [
        "* cupll behavioural loop with the controller",
        f".param res_scale={res_scale:.6g} cap_scale={cap_scale:.6g} wire_cap={WIRE_CAP:.3g}",
        block,
        "",
        "* reference through its source resistance",
    ]
    lines += [
        f"Vref ref_src 0 PWL({reference_pwl(changes, vdd)})",
        "Rref ref_src ref_pin 100",
        "Cref ref_pin 0 {10*wire_cap}",
        "Aref [ref_pin] [ref_source] ref_bridge",
        f".model ref_bridge adc_bridge(in_low={half:.4g} in_high={half:.4g} {bridge})",
        "",
        "* reference at the PFD, held high or low by the wrapper's cuts",
        "* The delayed edge passes two gates and meets the hold flags, which change on the same",
        "* source edge, 2 ps ahead of them, so a cut or a restore leaves no glitch.",
        "Aref_delay ref_source ref_late ref_delay",
        f".model ref_delay d_buffer(rise_delay={COSIM_DELAY - 2 * GATE:.4g} fall_delay={COSIM_DELAY - 2 * GATE:.4g})",
        "Aref_high [ref_late hold_high] ref_held ref_or",
        f".model ref_or d_or(rise_delay={GATE:.3g} fall_delay={GATE:.3g})",
        "Aref_low [ref_held ~hold_low] ref_clk ref_and",
        f".model ref_and d_and(rise_delay={GATE:.3g} fall_delay={GATE:.3g})",
        "",
        "* reset and register writes",
        "Aport [" + " ".join(INPUTS[:1] + INPUTS[5:]) + "] port_source",
        ".model port_source d_source(input_file=\"port.txt\")",
        "",
        "* controller and divider",
        "Actrl [" + " ".join(INPUTS) + "] [" + " ".join(OUTPUTS) + "] controller",
        f".model controller d_cosim(simulation=\"ivlng\" sim_args=[\"{COSIM}\"] delay={COSIM_DELAY:.3g})",
        "Adivider clk_div_core clk_div divider_delay",
        f".model divider_delay d_buffer(rise_delay={max(params.divider_delay - BRIDGE, GATE):.4g} "
        f"fall_delay={max(params.divider_delay - BRIDGE, GATE):.4g})",
        "Awatch ring clk_watch watch_divider",
        f".model watch_divider d_fdiv(div_factor={WATCH_DIVIDE} high_cycles={WATCH_DIVIDE // 2} i_count=0 "
        f"rise_delay={GATE:.3g} fall_delay={GATE:.3g})",
        "",
        "* oscillator",
        "Aband [band0 band1 band2 fine] [b0 b1 b2 fine_a] band_bridge",
        f".model band_bridge dac_bridge({dac})",
        "Nring vtune b0 b1 b2 fine_a ring_out ring_model",
        oscillator_model(params, case.scale, case.hold, case.step),
        "Aring [ring_out] [ring] ring_bridge",
        f".model ring_bridge adc_bridge(in_low=0 in_high=0 {bridge})",
        "",
        "* phase frequency detector",
        "Ahigh high pullup",
        ".model pullup d_pullup(load=0)",
        *phase_lines(case.phase),
        "Aup high ref_pfd null reset up up_bar flop",
        "Adn high div_pfd null reset dn dn_bar flop",
        f".model flop d_dff(clk_delay={GATE:.3g} set_delay={GATE:.3g} reset_delay={GATE:.3g} "
        f"rise_delay={GATE:.3g} fall_delay={GATE:.3g} ic=0)",
        "Areset [up dn] reset reset_gate",
        f".model reset_gate d_and(rise_delay={max(params.reset_delay - 2 * GATE, GATE):.4g} fall_delay={GATE:.3g})",
        "",
        "* charge pump by code",
        "Apump [up dn cp_en code0 code1 code2] [up_a dn_a en_a c0 c1 c2] pump_bridge",
        f".model pump_bridge dac_bridge({dac})",
        f"Bcode code 0 V = (v(c0) + 2*v(c1) + 4*v(c2))/{vdd:.4g}",
        f"Bpump 0 vctrl I = v(en_a)/{vdd:.4g}*(pwl(v(code), {pump})*v(up_a) - pwl(v(code), {sink})*v(dn_a))/{vdd:.4g}",
        "xfilter vctrl 0 loopfilter",
        "Cvctrl vctrl 0 {4*wire_cap}",
        "",
        "* preset levels, select and precharge",
        "Apreset [sel_lo sel_mid sel_hi sel_loop pre_en] [s_lo s_mid s_hi s_loop s_pre] preset_bridge",
        f".model preset_bridge dac_bridge({dac})",
        f"Bselect vtune_in 0 V = (v(s_lo)*{v_lo:.6g} + v(s_mid)*{v_mid:.6g} + v(s_hi)*{v_hi:.6g} "
        f"+ v(s_loop)*v(vctrl))/{vdd:.4g}",
        f"Rpreset vtune_in vtune {{{PRESET_OHM:.6g}*res_scale}}",
        f"Cpreset vtune 0 {{{PRESET_CAP:.6g}*cap_scale}}",
        f"Bprecharge vctrl 0 I = v(s_pre)/{vdd:.4g}*(v(vctrl) - {v_mid + case.precharge_offset:.6g})/{PRECHARGE_OHM}",
        "",
        f".ic v(vctrl)={v_mid:.6f} v(xfilter.mid)={v_mid:.6f} v(vtune)={v_mid:.6f}",
        ".options method=trap interp",
        ".control",
        f"pre_osdi {osdi}",
        "save v(vctrl) v(vtune)",
        f"tran 0.5n {case.stop:.6g} 0 {case.step:.3g} uic",
        f"write {raw_name}",
        "eprvcd " + " ".join(EVENTS) + f" > {vcd_name}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", changes


def phase_lines(phase):
    """Delay the reference into the PFD by phase, or the divided clock when phase is negative, so
    the loop locks with clk_div that far from ref_clk at the controller."""
    lead, lag = (phase, 0.0) if phase >= 0 else (0.0, -phase)
    return ["Aref_pfd ref_clk ref_pfd pfd_ref_delay",
            f".model pfd_ref_delay d_buffer(rise_delay={max(lead, GATE):.4g} fall_delay={max(lead, GATE):.4g})",
            "Adiv_pfd clk_div div_pfd pfd_div_delay",
            f".model pfd_div_delay d_buffer(rise_delay={max(lag, GATE):.4g} fall_delay={max(lag, GATE):.4g})"]


# waveforms

def read_vcd(path):
    """Events of a VCD file as {signal: (times in s, values)}; x and z read as -1."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"event file {path} does not exist")
    text = path.read_text()
    match = re.search(r"\$timescale\s+1\s*(fs|ps|ns)\s+\$end", text)
    if not match or "$enddefinitions" not in text:
        raise ValueError(f"{path} is not a VCD file with a timescale")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[match.group(1)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name
    if not codes:
        raise ValueError(f"{path} declares no signals")
    events = {name: ([], []) for name in codes.values()}
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    time = 0.0
    for line in body.split():
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * unit
            except ValueError:
                raise ValueError(f"{path}: bad time {line!r}") from None
            continue
        value, code = line[0], line[1:]
        if value not in "01xzXZ" or code not in codes:
            raise ValueError(f"{path}: unparsed line {line!r}")
        times, values = events[codes[code]]
        times.append(time)
        values.append(int(value) if value in "01" else -1)
    return {name: (np.array(times), np.array(values)) for name, (times, values) in events.items()}


def level_at(events, name, time):
    times, values = events[name]
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise ValueError(f"{name} has no value at {time}")
    return int(values[index])


def rising_edges(events, name):
    times, values = events[name]
    previous = np.concatenate(([0], values[:-1]))
    return times[(values == 1) & (previous != 1)]


def state_trace(events):
    """(times, state codes) from the four state bits, -1 where any bit is unknown."""
    names = [f"state{bit}" for bit in (3, 2, 1, 0)]
    missing = [name for name in names if name not in events]
    if missing:
        raise ValueError(f"state bits {missing} are not in the events")
    times = np.unique(np.concatenate([events[name][0] for name in names]))
    codes = []
    for time in times:
        bits = [level_at(events, name, time) for name in names]
        codes.append(-1 if min(bits) < 0 else sum(bit << (3 - index) for index, bit in enumerate(bits)))
    codes = np.array(codes)
    keep = np.concatenate(([True], codes[1:] != codes[:-1]))
    return times[keep], codes[keep]


def state_entries(times, codes):
    """First entry time of every state that the trace visits, by name."""
    entries = {}
    for time, code in zip(times, codes):
        if code < 0:
            continue
        if code not in STATE_NAMES:
            raise ValueError(f"state code {code} is not a state")
        entries.setdefault(STATE_NAMES[code], float(time))
    return entries


def phase_errors(ref_edges, div_edges):
    """(reference edge, divided edge less reference edge) for each reference edge with a divided
    edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise ValueError("phase error needs reference and divided edges")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    nearest = np.where(np.abs(div_edges[index] - ref_edges) < np.abs(div_edges[index - 1] - ref_edges),
                       div_edges[index], div_edges[index - 1])
    error = nearest - ref_edges
    keep = np.abs(error) < REF_PERIOD / 2
    return ref_edges[keep], error[keep]


def settle_time(times, errors, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Time of the first edge from which every error stays within band of the final error (mean
    of the last tail edges), or None when the last edges are not within band."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < tail:
        raise ValueError(f"settling needs at least {tail} edges")
    final = errors[-tail:].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] >= times.size - tail:
        return None
    return float(times[outside[-1] + 1])


# runs

def compile_oscillator(folder):
    try:
        return ngspice.compile_verilog_a(ROOT / "model" / "vco_bands.va", folder)
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None


def compile_model(folder, rtl=RTL):
    sources = sorted(Path(rtl).glob("*.sv")) + sorted(Path(rtl).glob("*.v"))
    if not sources:
        raise ModelError(f"{rtl} holds no RTL")
    try:
        return icarus.compile_sources([WRAPPER, *sources], "cupll_model", folder, COSIM)
    except icarus.IcarusError as error:
        raise ModelError(str(error)) from None


def read_waves(raw):
    """vctrl and vtune of a run; a raw file that is missing or cannot be read fails."""
    try:
        return measure.read_raw(raw, ["v(vctrl)", "v(vtune)"])
    except Exception as error:
        raise ModelError(f"raw file {raw} cannot be read: {error}") from None


def netlist_path(netlist=None):
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ModelError("no netlist: set SIGNOFF_NETLIST (signoff sim sets it) or pass netlist")
    return Path(netlist)


def run_case(params, case, folder, netlist=None, rtl=RTL, osdi=OSCILLATOR, model=None, rerun=True):
    """Run one case in its own folder and return (events, waves)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing; run make model")
    if model is None:
        compile_model(folder, rtl)
    elif Path(model).resolve() != (folder / COSIM).resolve():
        shutil.copy(model, folder / COSIM)
    (folder / "port.txt").write_text("\n".join(source_lines(case)) + "\n")
    (folder / "cuts.txt").write_text("".join(line + "\n" for line in cut_lines(case.cuts)))
    text, _ = deck(params, case, netlist_path(netlist), Path(osdi).resolve(), "model.raw", "events.vcd")
    try:
        log, raw = ngspice.run(text, folder, "model", timeout_minutes=20)
    except ngspice.SimulationCrash as error:
        if not rerun:
            raise

        # Rerun once, ending a quarter reference period later. Icarus's shim can crash while ngspice
        # exits, when an output event is still queued in vvp, and the queue at the end follows the
        # stop time.
        print(f"{folder.name}: {error}; rerun ending {EXIT_SHIFT * 1e9:.1f} ns later", flush=True)
        return run_case(params, replace(case, stop=case.stop + EXIT_SHIFT), folder / "exit_rerun", netlist,
                        rtl, osdi, model=folder / COSIM, rerun=False)
    if "Unable to open input file" in log or f"cupll_model: {len(case.cuts)} reference cuts" not in log:
        raise ModelError(f"the cosim did not start as set (log in {folder / 'model.log'})")
    waves = read_waves(raw)
    events = read_vcd(folder / "events.vcd")
    return events, waves


def lock_time(events):
    """Time the lock flag last rose and stayed high to the end, or None."""
    times, values = events["lock"]
    if values.size == 0 or values[-1] != 1:
        return None
    falls = np.nonzero(values != 1)[0]
    return float(times[falls[-1] + 1]) if falls.size else float(times[0])


def cold_start(params, n, folder, netlist=None, rtl=RTL, osdi=OSCILLATOR, stop=STOP, phase=0.0, offset=0.0):
    """Cold start at N from power-up: state entry times, lock flag time, phase settle time and
    lock_us (the later of the two), all in s from power-up except lock_us. offset is the error of
    the vctrl precharge, which the loop must pull in after CLOSE."""
    case = Case(n=n, stop=stop, phase=phase, precharge_offset=offset)
    events, _ = run_case(params, case, folder, netlist, rtl, osdi)
    times, codes = state_trace(events)
    entries = state_entries(times, codes)
    lock = lock_time(events)
    ref_times, errors = phase_errors(rising_edges(events, "ref_clk"), rising_edges(events, "clk_div"))
    closed = entries.get("CLOSE")
    settled = None
    if closed is not None:
        after = ref_times > closed
        if np.count_nonzero(after) >= SETTLE_TAIL:
            settled = settle_time(ref_times[after], errors[after])
    if lock is None or settled is None:
        lock_us = None
    else:
        lock_us = max(lock, settled) * 1e6
    return {"states": entries, "lock": lock, "settled": settled, "lock_us": lock_us,
            "final_error": float(errors[-SETTLE_TAIL:].mean()) if errors.size >= SETTLE_TAIL else None}
