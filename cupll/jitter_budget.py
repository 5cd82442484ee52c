# jitter budget

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cupll import measure, ngspice, vtoi_noise

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.sp"
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# Every density in this module is one-sided: current in A^2/Hz, frequency in Hz^2/Hz and phase
# in rad^2/Hz, each integrated over positive frequencies alone. L(f) is half the phase density.

RING_NODES = tuple(f"o{stage}{side}" for stage in range(1, 6) for side in "pn")
STAGES = 5
F_OUT = 3.75e9
JITTER_BAND = (1e6, 125e6)
PLOT_BAND = (1e4, 1e9)
INTEGRATION_POINTS = 4000
PHASES = 24

# ring transient at the lock point
SETTLE = 3e-9
CYCLE_PERIODS = 3
TRAN_STEP = 2e-12
FREQUENCY_TOLERANCE = 0.01

# held ring .noise sweep
# The held nodes leave no pole under a few GHz, so the white level is read from 10 MHz to 1 GHz and
# the flicker coefficient, S times f, from 1 to 100 kHz.
NOISE_SWEEP = "dec 3 1k 10g 1"
WHITE_SPAN = (10e6, 1e9)
FLICKER_SPAN = (1e3, 100e3)
SUM_TOLERANCE = 0.02

DEVICE_GROUPS = [
    ("tails", "xtail"),
    ("cross", "xcross"),
    ("pairs", "xpair"),
    ("loads", "xload"),
    ("resistors", "rload"),
    ("bank", "nsw"),
]


class BudgetError(RuntimeError):
    pass


@dataclass(frozen=True)
class NodeNoise:
    node: str
    theta: np.ndarray      # rad, the phases of the held runs
    white: np.ndarray      # A^2/Hz, one-sided
    flicker: np.ndarray    # A^2, the one-sided density is flicker / f


def device_group(device):
    """Group of a ring device by the instance name below its stage, 'other' when none matches."""
    parts = device.split(".")
    for name, prefix in DEVICE_GROUPS:
        if any(part.startswith(prefix) for part in parts[1:]):
            return name
    return "other"


# ring transient at the lock point

def transient_deck(vdd, band, vtune, stop):
    """Bias, V-to-I and ring with every tap, vtune held at the lock point, from a differential kick."""
    lines = [
        "* ring at the lock point",
        ngspice.header_and_netlist(),
        f".include {RING}",
        "",
        f"vosc vosc 0 {vdd}",
        f"vaux vaux 0 {vdd}",
        f"vt vtune 0 {vtune:.6f}",
        "Xbias vaux 0 vaux ib ib_cp vswing bias",
        "vcp ib_cp vaux 0",
        "Xvtoi vosc 0 vtune ib vswing vtail vload vtoi",
        "Xring vosc 0 vtail vload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring",
    ]
    lines += [f"vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
    lines += [f"Xtap{stage} vaux 0 o{stage}p o{stage}n cml2cmos_tap" for stage in range(1, 6)]
    lines += [f"Cbetween_{node} {node} 0 {{4*wire_cap}}" for node in RING_NODES]
    lines += ["Cw_vtail vtail 0 {4*wire_cap}", "Cw_vload vload 0 {4*wire_cap}"]
    lines += ["ikick_p 0 o1p pwl(0 0 5p 100u 25p 100u 30p 0)", "ikick_n o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)"]
    saved = " ".join(f"v({node})" for node in RING_NODES + ("vtail", "vload"))
    lines += [".control", f"save {saved} i(vosc)", f"tran 1p {stop:.6e} 0 {TRAN_STEP:.3g}", "write cycle.raw",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_points(t, waves, phases=PHASES, periods=CYCLE_PERIODS):
    """Period and the voltage of every wave at each phase of the last whole period.

    theta = 0 is the rising zero crossing of v(o1p) - v(o1n), and the last periods must agree
    within half a percent.
    """
    t = np.asarray(t, dtype=float)
    difference = np.asarray(waves["o1p"], dtype=float) - np.asarray(waves["o1n"], dtype=float)
    rising = measure.crossings(t, difference, 0.0, "rise")
    if rising.size < periods + 1:
        raise BudgetError(f"the ring gives {max(rising.size - 1, 0)} whole periods, {periods} needed")
    last = np.diff(rising[-(periods + 1):])
    if last.max() - last.min() > 0.005 * last.mean():
        raise BudgetError(f"the ring's last periods still move by {100 * (last.max() - last.min()) / last.mean():.2f}%")
    start, period = rising[-2], rising[-1] - rising[-2]
    theta = 2 * np.pi * np.arange(phases) / phases
    times = start + theta / (2 * np.pi) * period
    points = {name: np.interp(times, t, np.asarray(wave, dtype=float)) for name, wave in waves.items()}
    return float(period), theta, points


def ring_cycle(folder, vdd, band, vtune, phases=PHASES):
    stop = SETTLE + (CYCLE_PERIODS + 1.5) / F_OUT
    ngspice.run(transient_deck(vdd, band, vtune, stop), folder, "cycle", timeout_minutes=10,
                niceness=ngspice.BACKGROUND)
    names = [f"v({node})" for node in RING_NODES + ("vtail", "vload")]
    waves = measure.read_raw(Path(folder) / "cycle.raw", names)
    period, theta, points = cycle_points(waves["time"], {name[2:-1]: waves[name] for name in names}, phases)
    if abs(1 / (period * F_OUT) - 1) > FREQUENCY_TOLERANCE:
        raise BudgetError(f"the ring runs at {1e-9 / period:.4f} GHz at vtune {vtune:.4f} V, "
                          f"over {100 * FREQUENCY_TOLERANCE:g}% from {F_OUT / 1e9:g} GHz")
    last = waves["time"] >= waves["time"][-1] - CYCLE_PERIODS * period
    swing = float(np.ptp(waves["v(o1p)"][last]))
    return period, theta, points, swing


# held ring .noise

def held_deck(vdd, band, points, phase, weights=None):
    """The ring alone with every output, vtail and vload held at one phase, and a .noise of the
    current through each output's source.

    With weights (rad/C for each node) a last run takes the weighted sum of the node currents, so
    that the noise of a device feeding several nodes adds with its correlation.
    """
    lines = [f"* held ring, phase {phase}", ngspice.header_and_netlist(), f".include {RING}", ".options sparse", "",
             f"vosc vosc 0 {vdd}",
             f"vtail_held vtail 0 {points['vtail'][phase]:.6f}",
             f"vload_held vload 0 {points['vload'][phase]:.6f}",
             "Xring vosc 0 vtail vload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring"]
    lines += [f"vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
    for node in RING_NODES:
        lines += [f"vhold_{node} {node} 0 dc {points[node][phase]:.6f} ac 1",
                  f"Hsense_{node} sense_{node} 0 vhold_{node} 1"]
    if weights is not None:
        below = "0"
        for node in RING_NODES:
            lines.append(f"Eweight_{node} weight_{node} {below} sense_{node} 0 {weights[node]:.9e}")
            below = f"weight_{node}"
    lines += [".control", "op"]
    for node in RING_NODES:
        lines += [f"noise v(sense_{node}) vhold_{node} {NOISE_SWEEP}", "setplot previous",
                  f"write {held_name(phase, node)}.raw", "destroy all"]
    if weights is not None:
        lines += [f"noise v(weight_{RING_NODES[-1]}) vhold_{RING_NODES[0]} {NOISE_SWEEP}", "setplot previous",
                  f"write {held_name(phase, 'weighted')}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_name(phase, node):
    return f"held{phase:02d}_{node}"


def node_noise_levels(raw_path):
    """White level (A^2/Hz), flicker coefficient (A^2) and white level by device group of one held run."""
    try:
        freq, total, _, devices = vtoi_noise.read_table(raw_path)
    except (FileNotFoundError, ValueError, KeyError) as error:
        raise BudgetError(str(error)) from None
    flicker = np.zeros_like(freq)
    groups = {}
    for device, (whole, part) in devices.items():
        flick = np.minimum(part ** 2, whole ** 2)
        flicker += flick
        name = device_group(device)
        groups[name] = groups.get(name, 0.0) + whole ** 2 - flick
    white = total ** 2 - flicker
    return span_mean(freq, white, WHITE_SPAN), span_mean(freq, flicker * freq, FLICKER_SPAN), \
        {name: span_mean(freq, power, WHITE_SPAN) for name, power in groups.items()}


def span_mean(freq, values, span):
    low, high = span
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise BudgetError(f"fewer than three noise points between {low:g} and {high:g} Hz")
    return float(np.mean(values[inside]))


def held_noise(folder, vdd, band, theta, points, isfs=None, workers=2):
    """NodeNoise of every ring node, the white level by device group, and with isfs the white level
    of the weighted sum at each phase (rad^2/s^2/Hz), from one held run a phase."""
    folder = Path(folder)

    def one(phase):
        weights = None
        if isfs is not None:
            weights = {node: float(periodic(isfs[node].theta, isfs[node].gamma, theta[phase:phase + 1])[0])
                       / isfs[node].q_max for node in RING_NODES}
        ngspice.run(held_deck(vdd, band, points, phase, weights), folder, f"held{phase:02d}", timeout_minutes=5,
                    niceness=ngspice.BACKGROUND)
        row = {node: node_noise_levels(folder / f"{held_name(phase, node)}.raw") for node in RING_NODES}
        if weights is not None:
            row["weighted"] = node_noise_levels(folder / f"{held_name(phase, 'weighted')}.raw")
        return row

    with ThreadPoolExecutor(max_workers=workers) as pool:
        table = list(pool.map(one, range(theta.size)))
    noise = {node: NodeNoise(node, theta, np.array([row[node][0] for row in table]),
                             np.array([row[node][1] for row in table])) for node in RING_NODES}
    names = sorted({name for row in table for node in RING_NODES for name in row[node][2]})
    groups = {name: {node: np.array([row[node][2].get(name, 0.0) for row in table]) for node in RING_NODES}
              for name in names}
    weighted = np.array([row["weighted"][0] for row in table]) if isfs is not None else None
    return noise, groups, weighted


# cyclostationary combination

def periodic(theta, values, grid):
    """values at theta, linear between points and wrapped over 2 pi, taken at grid."""
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.size < 2 or theta.size != values.size or np.any(np.diff(theta) <= 0) \
            or theta[0] < 0 or theta[-1] >= 2 * np.pi + 1e-9:
        raise BudgetError("a cycle must rise from 0 to under 2 pi, one value a phase")
    return np.interp(np.mod(grid, 2 * np.pi), theta, values, period=2 * np.pi)


def phase_grid(points=720):
    return 2 * np.pi * np.arange(points) / points


def ring_coefficients(noise, isfs, grid=None):
    """White and flicker coefficients of the ring's phase by node.

    white[node] = <(Gamma / q_max)^2 S_white(theta)>, in rad^2/s^2/Hz, so that the phase density is
    white / (2 pi f)^2. flicker[node] = <(Gamma / q_max) sqrt(K(theta))>^2, in rad^2/s^2, so that it
    is flicker / (f (2 pi f)^2). Only the mean of the weighted flicker source turns into phase noise
    near the carrier, so the sign of the ISF counts there.
    """
    grid = phase_grid() if grid is None else grid
    missing = sorted(set(noise) - set(isfs))
    if missing:
        raise BudgetError(f"no ISF for {', '.join(missing)}")
    white, flicker = {}, {}
    for node, entry in noise.items():
        isf = isfs[node]
        if not (math.isfinite(isf.q_max) and isf.q_max > 0):
            raise BudgetError(f"q_max of {node} is {isf.q_max}, not a positive charge")
        if np.any(entry.white < 0) or np.any(entry.flicker < 0):
            raise BudgetError(f"a noise density of {node} is negative")
        weight = periodic(isf.theta, isf.gamma, grid) / isf.q_max
        white[node] = float(np.mean(weight ** 2 * periodic(entry.theta, entry.white, grid)))
        flicker[node] = float(np.mean(weight * np.sqrt(periodic(entry.theta, entry.flicker, grid)))) ** 2
    return white, flicker


def phase_density(white, flicker, f):
    """One-sided phase density of the free-running ring, rad^2/Hz, from the summed coefficients."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    return white / omega ** 2 + flicker / (f * omega ** 2)


def period_jitter(white, period):
    """rms jitter of one period from white frequency noise of one-sided coefficient white."""
    return math.sqrt(white * period / (2 * (2 * np.pi / period) ** 2))


def lei_white_period_jitter(stages, i_ss, c_eff, r_eff, gamma_gm_tail, gamma_gm_pair, kelvin):
    """Period jitter of a differential delay line, Eqn. (4) of 1/f and White Noise in RF MOSFET
    Oscillators under Low-Level Signal Injection (Delay Line Phase Noise Modeling).

    gamma_gm_tail and gamma_gm_pair are the products gamma * g_m of the tail and of one side of the
    pair, which the caller takes from their white drain noise as S / (4 k T).
    """
    for label, value in (("stages", stages), ("i_ss", i_ss), ("c_eff", c_eff), ("r_eff", r_eff),
                         ("gamma_gm_tail", gamma_gm_tail), ("gamma_gm_pair", gamma_gm_pair), ("kelvin", kelvin)):
        if not (math.isfinite(value) and value > 0):
            raise BudgetError(f"{label} is {value}, not positive")
    kt = BOLTZMANN * kelvin
    bracket = (2 * kt / c_eff + 2 * kt * gamma_gm_tail * r_eff / (np.pi * c_eff)
               + 3 * kt * gamma_gm_pair * r_eff / (2 * c_eff))
    return math.sqrt(2 * stages * c_eff ** 2 / i_ss ** 2 * bracket)


# integration

def log_grid(low, high, points=INTEGRATION_POINTS):
    if not 0 < low < high:
        raise BudgetError(f"band {low:g} to {high:g} Hz is not a band")
    return np.geomspace(low, high, points)


def integrate(spectrum, low=JITTER_BAND[0], high=JITTER_BAND[1], points=INTEGRATION_POINTS):
    """Integral of a one-sided density over low to high, on a log grid."""
    f = log_grid(low, high, points)
    values = np.asarray(spectrum(f), dtype=float)
    if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError("a phase density is not finite and non-negative over the band")
    return float(np.trapezoid(values * f, np.log(f)))


def rms_jitter(variance, carrier=F_OUT):
    return math.sqrt(variance) / (2 * np.pi * carrier)


def loglog(freq, density):
    """Density between the points of a table, log-log, and an error outside it."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise BudgetError("a noise table needs rising frequencies and positive densities")

    def at(f):
        f = np.asarray(f, dtype=float)
        if np.any(f < freq[0] * (1 - 1e-9)) or np.any(f > freq[-1] * (1 + 1e-9)):
            raise BudgetError(f"a density is asked for outside {freq[0]:g} to {freq[-1]:g} Hz")
        return np.exp(np.interp(np.log(f), np.log(freq), np.log(density)))

    return at


def shaped_sources(loop, ring_phase, control, pump_current, pfd_phase):
    """Output phase density of each source through the loop, each a function of f.

    ring_phase and control are densities at the ring without the loop (phase in rad^2/Hz and
    frequency in Hz^2/Hz); pump_current is the pump's average current density in A^2/Hz; pfd_phase
    is the PFD's density in reference phase, rad^2/Hz.
    """
    def vco(f):
        return np.abs(loop.vco_transfer(f)) ** 2

    def reference(f):
        return np.abs(loop.closed_loop(f)) ** 2

    sources = {name: (lambda f, density=density: np.asarray(density(f)) * vco(f)) for name, density in ring_phase.items()}
    sources.update({name: (lambda f, density=density: np.asarray(density(f)) / np.asarray(f) ** 2 * vco(f))
                    for name, density in control.items()})
    if pump_current is not None:
        sources["pump"] = lambda f: np.asarray(pump_current(f)) * (2 * np.pi / loop.icp) ** 2 * reference(f)
    if pfd_phase is not None:
        sources["pfd"] = lambda f: np.asarray(pfd_phase(f)) * reference(f)
    return sources


def sampled_phase_density(sigma_t, f_ref):
    """One-sided density in reference phase of a timing error sigma_t, uncorrelated from edge to edge."""
    return 2 * (2 * np.pi * f_ref * sigma_t) ** 2 / f_ref


def budget(sources, low=JITTER_BAND[0], high=JITTER_BAND[1]):
    """rms jitter in seconds of each source and of their sum, and each source's share of the variance."""
    variances = {name: integrate(spectrum, low, high) for name, spectrum in sources.items()}
    total = sum(variances.values())
    if not total > 0:
        raise BudgetError("the sources carry no phase noise over the band")
    return {name: rms_jitter(value) for name, value in variances.items()}, rms_jitter(total), \
        {name: value / total for name, value in variances.items()}


# pump with both halves on

PUMP_SWEEP = "dec 10 1k 1g 1"


def held_pump(netlist_text):
    """The pump's subcircuit again as chargepump_held, with the up bias vbp as a port.

    With up and dn both high the dummy node floats and the servo would run to a rail in an operating
    point, while in the loop it holds its idle bias through a reset pulse of a few tens of ps. The
    noise deck therefore holds vbp at its idle level, and the servo's own noise is left out.
    """
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "chargepump"]]
    if len(starts) != 1:
        raise BudgetError(f"the netlist holds {len(starts)} chargepump subcircuits, not one")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if lines[index].lower().split()[:2] == [".ends", "chargepump"]]
    if not ends:
        raise BudgetError("the chargepump subcircuit has no end")
    body = lines[start + 1:ends[0]]
    if not any(" vbp " in f" {line.lower()} " for line in body):
        raise BudgetError("the chargepump subcircuit has no net vbp")
    header = lines[start].split()
    return "\n".join(["* pump with its up bias held",
                      " ".join([".subckt", "chargepump_held"] + header[2:] + ["vbp"]), *body, ".ends chargepump_held"])


def pump_deck(vdd, code, vctrl, vbp=None):
    """The pump at code and vctrl with the bias block, idle to read vbp, or both halves on with vbp held."""
    bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))
    netlist = Path(ngspice.header_and_netlist().splitlines()[1].split(None, 1)[1]).read_text()
    lines = ["* pump noise", ngspice.header_and_netlist(), held_pump(netlist), ".options sparse", "",
             f"vdd vdd 0 {vdd}",
             "Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias",
             "Nib_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=2 $ the V-to-I's input diode",
             "Vpre ib_pre vdd 0",
             "Cw_ib_cp ib_cp 0 {4*wire_cap}",
             f"Vctrl vctrl 0 dc {vctrl:.5f} ac 1",
             "Hsense sense 0 Vctrl 1"]
    if vbp is None:
        lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
                  f"Xcp vdd 0 up upb dn dnb {bits} vdd ib_cp vctrl ib_pre chargepump",
                  ".control", "op", "let idle_vbp = v(xcp.vbp)", "print idle_vbp", "quit", ".endc", ".end"]
    else:
        lines += [f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
                  f"vbp_held vbp 0 {vbp:.6f}",
                  f"Xcp vdd 0 up upb dn dnb {bits} vdd ib_cp vctrl ib_pre vbp chargepump_held",
                  ".control", "op", "let on_current = i(vctrl)", "print on_current",
                  f"noise v(sense) Vctrl {PUMP_SWEEP}", "setplot previous", "write pump_on.raw", "quit", ".endc",
                  ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(folder, vdd, code, vctrl):
    """Frequency and current density (A^2/Hz) of the pump's output with both halves on."""
    log_text, _ = ngspice.run(pump_deck(vdd, code, vctrl), folder, "pump_idle", timeout_minutes=5,
                              niceness=ngspice.BACKGROUND)
    vbp = ngspice.printed(log_text, ["idle_vbp"])["idle_vbp"]
    log_text, _ = ngspice.run(pump_deck(vdd, code, vctrl, vbp), folder, "pump_on", timeout_minutes=5,
                              niceness=ngspice.BACKGROUND)
    current = ngspice.printed(log_text, ["on_current"])["on_current"]
    try:
        freq, total, _, _ = vtoi_noise.read_table(Path(folder) / "pump_on.raw")
    except (FileNotFoundError, ValueError, KeyError) as error:
        raise BudgetError(str(error)) from None
    return freq, total ** 2, vbp, current


# PFD edge timing

PFD_PATHS = {"up": ("xref_clkb", "xref_ck", "xref_b", "xref_bpass", "up"),
             "dn": ("xdiv_clkb", "xdiv_ck", "xdiv_b", "xdiv_bpass", "dn")}
PFD_PORTS = ("ref", "div", "en", "up", "upb", "dn", "dnb")
PFD_LINE = "Xpfd vdd 0 ref div en up upb dn dnb pfd"
PFD_SWEEP = "lin 3 10meg 1g"


def subcircuits(netlist_text):
    """{name: (ports, body lines)} of the plain subcircuits of a netlist."""
    found, current = {}, None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            found[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.split("$")[0].strip())
    return found


def flatten(cells, name, nets, prefix=""):
    """Device lines of subcircuit name with its ports on nets and its own nets as prefix + net."""
    if name not in cells:
        raise BudgetError(f"the netlist has no subcircuit {name}")
    ports, body = cells[name]
    if len(ports) != len(nets):
        raise BudgetError(f"{name} has {len(ports)} ports, not {len(nets)}")
    mapping = dict(zip(ports, nets))

    def net(local):
        local = local.lower()
        return mapping.get(local, "0" if local == "0" else f"{prefix}{local}")

    lines = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x":
            lines += flatten(cells, fields[-1].lower(), [net(field) for field in fields[1:-1]],
                             f"{prefix}{fields[0].lower()}_")
        elif kind == "n":
            lines.append(" ".join([f"N{prefix}{fields[0][1:]}"] + [net(field) for field in fields[1:5]] + fields[5:]))
        elif kind in "rc":
            lines.append(" ".join([f"{fields[0][0]}{prefix}{fields[0][1:]}"] + [net(field) for field in fields[1:3]]
                                  + fields[3:]))
        else:
            raise BudgetError(f"{name} holds a line that cannot be flattened: {line}")
    return lines


def pfd_nets(lines):
    """Every net of the flattened PFD but the supplies."""
    nets = set()
    for line in lines:
        fields = line.split()
        nets.update(fields[1:5] if fields[0][0] in "Nn" else fields[1:3])
    return sorted(nets - {"0", "vdd"})


def flat_pfd(deck_text, netlist_text):
    """The model bench's PFD deck with the PFD flattened and every node saved, and the PFD's nets."""
    lines = flatten(subcircuits(netlist_text), "pfd", ["vdd", "0", "ref", "div", "en", "up", "upb", "dn", "dnb"])
    if PFD_LINE not in deck_text.splitlines():
        raise BudgetError("the PFD deck no longer holds its PFD instance")
    text = deck_text.replace(PFD_LINE, "\n".join(lines))
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".save"))
    return text + "\n", pfd_nets(lines)


def held_pfd_deck(vdd, lines, values, node):
    """The flattened PFD with every net held at values, and a .noise of the current into node."""
    deck = [f"* pfd held at {node}", ngspice.header_and_netlist(), ".options sparse", "", f"vdd vdd 0 {vdd}", *lines]
    for net, value in values.items():
        extra = " ac 1" if net == node else ""
        deck.append(f"vhold_{net} {net} 0 dc {value:.6f}{extra}")
    deck += [f"Hsense sense 0 vhold_{node} 1", ".control", "op", f"let node_current = i(vhold_{node})",
             "print node_current", f"noise v(sense) vhold_{node} {PFD_SWEEP}", "setplot previous",
             "let node_white = onoise_spectrum[1]", "print node_white", "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def edge_timing(t, wave, edge, vdd, span):
    """Time of a node's first mid-supply crossing after edge, and the time it took from 10% of its swing."""
    found = []
    for direction, start_level in (("rise", 0.1 * vdd), ("fall", 0.9 * vdd)):
        mids = measure.crossings(t, wave, vdd / 2, direction)
        mids = mids[(mids > edge) & (mids < edge + span)]
        if mids.size:
            starts = measure.crossings(t, wave, start_level, direction)
            starts = starts[starts < mids[0]]
            if not starts.size or starts[-1] < edge - span:
                raise BudgetError(f"a node crosses mid-supply at {mids[0] * 1e9:.4f} ns without leaving its rail")
            found.append((float(mids[0]), float(mids[0] - starts[-1])))
    if not found:
        raise BudgetError(f"a node does not switch within {span * 1e12:.0f} ps of the edge at {edge * 1e9:.3f} ns")
    return min(found)


def node_jitter(white, current, duration):
    """rms timing error of a node charged by current, with white noise white (A^2/Hz) over duration."""
    if not (current > 0 and white >= 0 and duration > 0):
        raise BudgetError(f"a node's current {current:g} A or its time {duration:g} s is not positive")
    return math.sqrt(white * duration / 2) / current


def pfd_timing(folder, vdd, deck):
    """rms timing noise of one comparison, up path and dn path together, and each node's part."""
    folder = Path(folder)
    deck_text, edges = deck
    netlist = Path(ngspice.header_and_netlist().splitlines()[1].split(None, 1)[1]).read_text()
    lines = flatten(subcircuits(netlist), "pfd", ["vdd", "0", "ref", "div", "en", "up", "upb", "dn", "dnb"])
    text, nets = flat_pfd(deck_text, netlist)
    _, raw = ngspice.run(text, folder, "pfd_edges", timeout_minutes=5, niceness=ngspice.BACKGROUND)
    waves = measure.read_raw(raw, [f"v({net})" for net in nets])
    t = waves["time"]
    edge = edges[1]
    parts = {}
    for path, nodes in PFD_PATHS.items():
        for node in nodes:
            when, duration = edge_timing(t, waves[f"v({node})"], edge, vdd, 0.25 / 1e9)
            values = {net: float(np.interp(when, t, waves[f"v({net})"])) for net in nets}
            log_text, _ = ngspice.run(held_pfd_deck(vdd, lines, values, node), folder, f"pfd_{node}",
                                      timeout_minutes=5, niceness=ngspice.BACKGROUND)
            found = ngspice.printed(log_text, ["node_current", "node_white"])
            parts[node] = node_jitter(found["node_white"] ** 2, abs(found["node_current"]), duration)
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


# one cell at balance for the closed form

def cell_op_deck(vdd, band, level_in, level_out, vtail, vload):
    """One stage with both inputs at the ring's crossing level and both outputs held at it."""
    lines = ["* cell at balance", ngspice.header_and_netlist(), f".include {RING}", "",
             f"vdd vdd 0 {vdd}", f"vtail_held vtail 0 {vtail:.6f}", f"vload_held vload 0 {vload:.6f}",
             f"vin in 0 {level_in:.6f}", f"voutp outp 0 {level_out:.6f}", f"voutn outn 0 {level_out:.6f}",
             "Xstage vdd 0 in in outp outn vtail vload b0 b1 b2 ring_stage"]
    lines += [f"vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
    lines += [".control", "op", "let cell_s = v(xstage.s)", "let cell_tail = @n.xstage.xtail1.ntail[ids]",
              "let cell_pair = @n.xstage.xpair_p1.npair[ids]", "print cell_s cell_tail cell_pair", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def unit_noise_deck(vdd, vtail, node_s, level_in, level_out):
    """A tail unit and a pair unit with every terminal held, and the white noise of each drain current."""
    lines = ["* units at balance", ngspice.header_and_netlist(), f".include {RING}", ".options sparse", "",
             f"vdd vdd 0 {vdd}", f"vtail_held vtail 0 {vtail:.6f}",
             f"vs_tail s_tail 0 dc {node_s:.6f} ac 1", "Hs_tail sense_tail 0 vs_tail 1",
             "Xtail vdd vtail s_tail ring_tail_unit",
             f"vs_pair s_pair 0 {node_s:.6f}", f"vg_pair g_pair 0 {level_in:.6f}",
             f"vd_pair d_pair 0 dc {level_out:.6f} ac 1", "Hs_pair sense_pair 0 vd_pair 1",
             "Xpair vdd s_pair g_pair d_pair ring_pair_unit",
             ".control", "op",
             "noise v(sense_tail) vs_tail lin 3 10meg 1g", "setplot previous", "let tail_white = onoise_spectrum[2]",
             "print tail_white",
             "noise v(sense_pair) vd_pair lin 3 10meg 1g", "setplot previous", "let pair_white = onoise_spectrum[2]",
             "print pair_white",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperature(header_text):
    for line in header_text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1]) + CELSIUS
    raise BudgetError("the header sets no .temp")


def cell_figures(folder, vdd, band, points, swing, period, kelvin):
    """I_SS, C_eff, R_eff and gamma g_m of tail and pair side at balance, and Eqn. (4)'s period jitter."""
    level = float(points["o1p"][0])
    vtail, vload = float(np.mean(points["vtail"])), float(np.mean(points["vload"]))
    log_text, _ = ngspice.run(cell_op_deck(vdd, band, level, level, vtail, vload), folder, "cell_op",
                              timeout_minutes=5, niceness=ngspice.BACKGROUND)
    values = ngspice.printed(log_text, ["cell_s", "cell_tail", "cell_pair"])
    log_text, _ = ngspice.run(unit_noise_deck(vdd, vtail, values["cell_s"], level, level), folder, "cell_noise",
                              timeout_minutes=5, niceness=ngspice.BACKGROUND)
    white = ngspice.printed(log_text, ["tail_white", "pair_white"])
    four_kt = 4 * BOLTZMANN * kelvin
    cell = {
        "i_ss": 8 * abs(values["cell_tail"]),
        "pair_share": 8 * abs(values["cell_pair"]) / (8 * abs(values["cell_tail"])),
        "gamma_gm_tail": 8 * white["tail_white"] ** 2 / four_kt,
        "gamma_gm_pair": 4 * white["pair_white"] ** 2 / four_kt,
        "swing": swing,
    }
    delay = period / (2 * STAGES)
    cell["r_eff"] = swing / cell["i_ss"]
    cell["c_eff"] = delay / cell["r_eff"]
    cell["sigma_t"] = lei_white_period_jitter(STAGES, cell["i_ss"], cell["c_eff"], cell["r_eff"],
                                              cell["gamma_gm_tail"], cell["gamma_gm_pair"], kelvin)
    return cell


# control path

CONTROL_SOURCES = {
    "control": ["bias", "vtoi_input", "vtoi_swing", "vtoi_fixed", "preset", "other"],
    "switch": ["switch"],
    "r1": ["r1"],
}


def control_noise(folder, band):
    """Frequency noise densities (Hz^2/Hz) of the control path's sources at the ring, from the
    control path bench's own runs, and its figures."""
    folder = Path(folder)
    ring = vtoi_noise.measure_gains(folder)
    ngspice.run(vtoi_noise.noise_deck(ring), folder, vtoi_noise.NOISE_NAME, timeout_minutes=10,
                niceness=ngspice.BACKGROUND)
    figures = vtoi_noise.report(folder, ring)
    try:
        freq, _, _, devices = vtoi_noise.read_table(folder / vtoi_noise.RAW_NAMES["both"])
    except (FileNotFoundError, ValueError, KeyError) as error:
        raise BudgetError(str(error)) from None
    groups = vtoi_noise.grouped(devices)
    spectra = {name: vtoi_noise.group_power(groups, members, freq) for name, members in CONTROL_SOURCES.items()}
    return freq, spectra, ring, figures


def r1_frequency_noise(loop, kelvin, f):
    """White frequency noise of R1 through the filter and K_VCO, Hz^2/Hz, with vctrl driven by the pump."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    divider = (1 / (s * loop.c2)) / (loop.r1 + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    return 4 * BOLTZMANN * kelvin * loop.r1 * np.abs(divider) ** 2 * loop.kvco ** 2


# bench

SPECTRA_NAME = "phase_noise.csv"
PLOT_POINTS = 121
SOURCE_LABELS = {
    "ring_white": "ring devices, white",
    "ring_flicker": "ring devices, flicker",
    "control": "bias, V-to-I and preset",
    "switch": "preset switch",
    "r1": "filter resistor R1",
    "pump": "pump, both halves on",
    "pfd": "PFD edges",
}


def write_spectra(path, sources, run):
    """Output phase density of each source and the total, as L(f) in dBc/Hz, from 10 kHz to 1 GHz."""
    f = log_grid(*PLOT_BAND, PLOT_POINTS)
    columns = {name: np.asarray(spectrum(f), dtype=float) for name, spectrum in sources.items()}
    columns["total"] = sum(columns.values())
    with open(path, "w") as table:
        table.write(f"# estimate, {run}\n")
        table.write(",".join(["freq_hz"] + [f"{name}_dbc_per_hz" for name in columns]) + "\n")
        for index, value in enumerate(f):
            cells = [f"{value:.6e}"] + [f"{10 * np.log10(columns[name][index] / 2):.3f}" for name in columns]
            table.write(",".join(cells) + "\n")


def read_spectra(path):
    """Run line, frequencies and {source: L(f)} of a spectra table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"phase noise table {path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("# estimate, ") or not lines[1].startswith("freq_hz,"):
        raise ValueError(f"{path} is not a phase noise table")
    names = [name[:-len("_dbc_per_hz")] for name in lines[1].split(",")[1:]]
    if "total" not in names or any(not name for name in names):
        raise ValueError(f"{path} has no total column")
    try:
        rows = np.array([[float(cell) for cell in line.split(",")] for line in lines[2:]])
    except ValueError:
        raise ValueError(f"{path} holds a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) + 1 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds rows of the wrong width")
    return lines[0][len("# estimate, "):], rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(names)}


def plot(folder, image_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, freq, columns = read_spectra(Path(folder) / SPECTRA_NAME)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name, values in columns.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        axes.semilogx(freq, values, label=SOURCE_LABELS.get(name, name), **style)
    axes.axvspan(*JITTER_BAND, color="0.92", zorder=0)
    axes.set_xlabel("offset from 3.75 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.set_title(f"Phase noise at 3.75 GHz in lock, estimate (schematic noise, model loop)\n{run}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image_path, dpi=120)
    plt.close(figure)


def estimate(folder, vdd, band, code, v_lock, loop, reset_delay, pfd_deck, run, workers=2):
    """Jitter figures at the lock point, each an estimate, and the CPU minutes of every part."""
    from cupll import isf

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kelvin = temperature(Path(ngspice.header_and_netlist().splitlines()[0].split(None, 1)[1]).read_text())
    cpu = {}

    def timed(label, job):
        start = ngspice.cpu_minutes()
        value = job()
        cpu[label] = ngspice.cpu_minutes() - start
        return value

    # Sample the ring's own cycle at the lock point
    period, theta, points, swing = timed("cycle", lambda: ring_cycle(folder / "cycle", vdd, band, v_lock))
    print(f"  ring at vtune {v_lock:.4f} V, band {band}: {1e-9 / period:.4f} GHz, swing {swing:.3f} V, "
          f"{theta.size} phases", flush=True)

    # Find the ISF of every node and the noise into it along the cycle
    isfs, isf_period = timed("isf", lambda: isf.ring_isf(folder / "isf", band, v_lock, workers=workers))
    if abs(isf_period / period - 1) > FREQUENCY_TOLERANCE:
        raise BudgetError(f"the ISF run's period {isf_period * 1e12:.2f} ps is not the cycle's {period * 1e12:.2f} ps")
    noise, groups, weighted = timed("held", lambda: held_noise(folder / "held", vdd, band, theta, points, isfs,
                                                              workers))
    white, flicker = ring_coefficients(noise, isfs)
    correlation = float(np.mean(weighted)) / sum(ring_coefficients(noise, isfs, theta)[0].values())
    white_total, flicker_total = sum(white.values()), sum(flicker.values())
    shares = {name: sum(ring_coefficients({node: NodeNoise(node, theta, levels[node], np.zeros_like(theta))
                                           for node in RING_NODES}, isfs)[0].values()) / white_total
              for name, levels in groups.items()}
    print(f"  ring white noise with each device's correlation over the nodes: {correlation:.3f} of the node-by-node sum "
          f"on the same phases", flush=True)
    print("  ring white noise by group: " + ", ".join(f"{name} {100 * share:.1f}%"
                                                      for name, share in sorted(shares.items(), key=lambda item: -item[1])),
          flush=True)

    # Compare the period jitter with the closed form of one cell
    cell = timed("cell", lambda: cell_figures(folder / "cell", vdd, band, points, swing, period, kelvin))
    sigma_ring = period_jitter(white_total, period)
    print(f"  cell at balance: I_SS {cell['i_ss'] * 1e6:.1f} uA, R_eff {cell['r_eff']:.0f} ohm, C_eff "
          f"{cell['c_eff'] * 1e15:.1f} fF, gamma gm of tail {cell['gamma_gm_tail'] * 1e3:.3f} mS and of a pair side "
          f"{cell['gamma_gm_pair'] * 1e3:.3f} mS", flush=True)

    # Measure the control path and the pump with both halves on
    freq, control, ring, control_figures = timed("control", lambda: control_noise(folder / "control", band))
    closed_r1 = r1_frequency_noise(loop, kelvin, 1e6) * (ring["ring_kvco"] / loop.kvco) ** 2
    print(f"  R1 at 1 MHz: {np.sqrt(np.interp(1e6, freq, control['r1'])):.2f} Hz/sqrt(Hz) in the noise run, "
          f"{np.sqrt(closed_r1):.2f} from 4kTR1 through the filter", flush=True)
    pump_freq, pump_density, vbp, net = timed("pump", lambda: pump_noise(folder / "pump", vdd, code, v_lock))
    duty = reset_delay * loop.f_ref
    print(f"  pump both on: {np.sqrt(np.interp(1e6, pump_freq, pump_density)) * 1e12:.2f} pA/sqrt(Hz) at 1 MHz, "
          f"net {net * 1e9:+.2f} nA, scaled by the reset pulse's share {100 * duty:.3f}%", flush=True)

    sigma_pfd, pfd_parts = timed("pfd", lambda: pfd_timing(folder / "pfd", vdd, pfd_deck))
    print(f"  PFD timing noise {sigma_pfd * 1e15:.0f} fs rms a comparison, up and dn paths: "
          + ", ".join(f"{node} {value * 1e15:.0f}" for node, value in pfd_parts.items()) + " fs", flush=True)

    # Shape every source through the loop and integrate
    ring_phase = {"ring_white": lambda f: phase_density(white_total, 0.0, f),
                  "ring_flicker": lambda f: phase_density(0.0, flicker_total, f)}
    control_density = {name: loglog(freq, values) for name, values in control.items()}
    pump_density_at = loglog(pump_freq, pump_density * duty)
    sources = shaped_sources(loop, ring_phase, control_density, pump_density_at,
                             lambda f: np.full_like(np.asarray(f, dtype=float), sampled_phase_density(sigma_pfd, loop.f_ref)))
    jitters, total, parts = budget(sources)
    write_spectra(folder.parent / SPECTRA_NAME, sources, run)

    figures = {"jitter_ps": total * 1e12}
    figures.update({f"jitter_estimate_{name}_ps": value * 1e12 for name, value in jitters.items()})
    figures.update({f"share_estimate_{name}_pct": 100 * value for name, value in parts.items()})
    figures.update({
        "period_jitter_estimate_fs": sigma_ring * 1e15,
        "period_jitter_closed_form_fs": cell["sigma_t"] * 1e15,
        "period_jitter_ratio": sigma_ring / cell["sigma_t"],
        "ring_correlation_ratio_estimate": correlation,
        "ring_white_estimate_dbc_1mhz": float(10 * np.log10(phase_density(white_total, 0.0, 1e6) / 2)),
        "ring_flicker_corner_estimate_khz": flicker_total / white_total / 1e3,
        "control_white_estimate_hz": control_figures["control_white_hz"],
        "pfd_timing_estimate_fs": sigma_pfd * 1e15,
    })
    return figures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupll.jitter_budget")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("plot", help="draw the phase noise of a typical model bench run")
    drawing.add_argument("folder", help="the run folder, which holds phase_noise.csv")
    drawing.add_argument("image")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.folder, arguments.image)
    except (OSError, ValueError) as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
