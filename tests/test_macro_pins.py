# controller ports on the macro's pins

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "rtl" / "cupll_ctrl.sv"
MACRO = ROOT / "spice" / "cupll.sp"

FACING = ["clk_div", "clk_watch", "dn", "ref_clk", "bias_en", "band", "code", "cp_en", "sel_lo", "sel_mid",
          "sel_hi", "sel_loop", "pre_en", "div_rst", "divn", "sel_pll", "sel_ref", "dead_pll", "dead_ref"]

# The divider's modulus bits are p0 to p2 on the macro
PIN_STEMS = {"divn": "p"}

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*$", re.MULTILINE)
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")


def controller_ports(text):
    """{port: width} of the module ports in the top's source."""
    ports = {name: int(high) + 1 if high else 1 for _, high, name in PORT.findall(text)}
    if not ports:
        raise ValueError("no ports found in the controller's top")
    return ports


def subckt_pins(text, name="cupll"):
    """Pins of a subcircuit, continuation lines included; the subcircuit must be closed by .ends."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            pins = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                pins += following[1:].split()
            break
    else:
        raise ValueError(f"no subcircuit {name}")
    if not re.search(rf"^\.ends(\s+{name})?\s*$", "\n".join(lines[index + 1:]), re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"subcircuit {name} is not closed by .ends")
    bad = [pin for pin in pins if not NAME.match(pin.lower())]
    if not pins or bad:
        raise ValueError(f"subcircuit {name} has garbled pins {bad or pins}")
    return [pin.lower() for pin in pins]


def missing_pins(ports, pins, facing=FACING):
    """Pins that the ports facing the macro need and the subcircuit lacks."""
    missing = []
    for port in facing:
        if port not in ports:
            raise ValueError(f"the controller has no port {port}")
        stem = PIN_STEMS.get(port, port)
        wanted = [stem] if ports[port] == 1 else [f"{stem}{bit}" for bit in range(ports[port])]
        missing += [pin for pin in wanted if pin not in pins]
    return missing


def test_every_facing_port_has_its_pins():
    ports = controller_ports(TOP.read_text())
    pins = subckt_pins(MACRO.read_text())
    print(f"cupll: {len(pins)} pins, controller: {len(ports)} ports")
    assert ports["band"] == ports["code"] == ports["divn"] == 3
    assert missing_pins(ports, pins) == []


def test_a_missing_pin_is_named():
    ports = controller_ports(TOP.read_text())
    text = MACRO.read_text().replace(" dn clk_watch\n", " clk_watch\n", 1)
    assert missing_pins(ports, subckt_pins(text)) == ["dn"]
    text = MACRO.read_text().replace(" p0 p1 p2 ", " p0 p2 ", 1)
    assert missing_pins(ports, subckt_pins(text)) == ["p1"]


def test_garbled_or_missing_netlist_fails(tmp_path):
    text = MACRO.read_text()
    garbled = {
        "no subcircuit": text.replace(".subckt cupll", ".subckt cupl", 1),
        "no .ends": re.sub(r"^\.ends.*$", "", text, flags=re.MULTILINE),
        "garbled pin": text.replace(" dn clk_watch", " dn clk-watch", 1),
        "empty": "",
    }
    for reason, broken in garbled.items():
        with pytest.raises(ValueError):
            subckt_pins(broken)
        print(f"{reason}: rejected")
    with pytest.raises(FileNotFoundError):
        subckt_pins((tmp_path / "cupll.sp").read_text())
    with pytest.raises(ValueError):
        controller_ports("module cupll_ctrl; endmodule")
