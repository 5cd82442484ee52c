# Controller reset test

import argparse
import re
import resource
import sys
from pathlib import Path

from cupll import icarus

BENCH = icarus.BENCHES / "logic_reset_tb.sv"
PHASES = ("running", "ref_stopped_high", "ref_stopped_low")
STAGES = ("in_reset", "released")

CHECK = re.compile(r"^check (\S+) (\S+) ([01xzXZ]+)$")
PHASE = re.compile(r"^phase (\S+)$")
DONE = re.compile(r"^done (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
OUTPUT = re.compile(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def output_ports(top):
    """Output names of the top module, read from its source."""
    names = OUTPUT.findall(Path(top).read_text())
    if not names:
        raise ResetTestError(f"no outputs found in {top}")
    return names


def count_unknowns(lines, outputs):
    """Outputs that read X or Z in any check; every output must be checked in every phase."""
    unknown, seen, checks, done = set(), set(), 0, None
    for line in lines:
        line = line.strip()
        if not line or PHASE.match(line) or FINISH.match(line):
            continue
        match = CHECK.match(line)
        if match:
            phase, port, value = match.groups()
            port = port.split("@")[0]
            seen.add((phase, port))
            checks += 1
            if re.search(r"[xzXZ]", value):
                unknown.add(port)
            continue
        match = DONE.match(line)
        if match and done is None:
            done = int(match.group(1))
            continue
        raise ResetTestError(f"unparsed line in the reset test log: {line!r}")

    # A log cut short or a bench that skips a port fails
    if done is None:
        raise ResetTestError("the reset test log has no closing 'done' line")
    if done != checks:
        raise ResetTestError(f"the reset test printed {checks} checks but reported {done}")
    missing = [f"{phase}_{stage} {port}" for phase in PHASES for stage in STAGES for port in outputs
               if (f"{phase}_{stage}", port) not in seen]
    if missing:
        raise ResetTestError(f"outputs not checked: {', '.join(missing[:6])}")
    return len(unknown), sorted(unknown)


def reset_unknowns(folder, rtl=icarus.RTL):
    """Run the Icarus reset test in folder; the number of outputs left X or Z after reset."""
    sources = icarus.rtl_sources(rtl)
    outputs = output_ports(Path(rtl) / "cupll_ctrl.sv")
    print(f"reset test: {len(outputs)} outputs of cupll_ctrl, reset with both clocks running, "
          f"then with ref_clk stopped high and low", flush=True)
    try:
        lines = icarus.run([BENCH] + sources, "logic_reset_tb", folder, "logic_reset")
    except icarus.IcarusError as error:
        raise ResetTestError(str(error)) from None
    count, names = count_unknowns(lines, outputs)
    print(f"reset test: {count} outputs unknown{': ' + ', '.join(names) if names else ''}", flush=True)
    return count


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of the controller")
    parser.add_argument("--folder", default="build/logic_reset")
    arguments = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    count = reset_unknowns(arguments.folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset_unknowns = {count}")
    print(f"cpu_minutes = {(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (ResetTestError, OSError) as error:
        print(f"logic_reset failed: {error}", file=sys.stderr)
        sys.exit(1)
