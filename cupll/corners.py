# corners of the specification

import os
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "asap7"
OSDI_MODEL = KIT / "models/osdi/bsimcmg.osdi"


def _corner(process, vdd, temp, res_scale, cap_scale):
    return {"models": KIT / f"models/ngspice/7nm_{process}.pm", "vdd": vdd, "temp": temp,
            "res_scale": res_scale, "cap_scale": cap_scale}


CORNERS = {
    "tt_0v70_25c": _corner("TT", 0.7, 25, 1.0, 1.0),
    "ss_0v665_125c": _corner("SS", 0.665, 125, 1.15, 1.1),
    "ff_0v735_m40c": _corner("FF", 0.735, -40, 0.85, 0.9),
}
TYPICAL = CORNERS["tt_0v70_25c"]
