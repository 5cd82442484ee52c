# mismatch module tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cupll import mismatch, ngspice  # noqa: E402
from cupll.corners import TYPICAL  # noqa: E402

NETLIST = """* netlist
.subckt cell d g vss
N1 d g vss vss nmos_lvt l=20n nfin=2 $ first device
nlow d g vss vss
+ nmos_lvt l=20n
* between continuation lines
+ nfin=4 ; lower case with continuation
R1 d vss {1k*res_scale} $ resistor
C1 d vss 1f
.ends cell
"""

INSTANCES = ["n.x1.n1", "n.x1.nlow", "n.x2.n1", "n.x2.nlow"]


def probe_deck(seed):
    lines = [
        "* mismatch probe",
        f".include {TYPICAL['models']}",
        ".param res_scale=1",
        mismatch.add_mismatch(NETLIST),
        "X1 a g 0 cell",
        "X2 b g 0 cell",
        "vg g 0 0.3",
        "va a 0 0.5",
        "vb b 0 0.5",
        ".control",
        "op",
    ]
    for index, name in enumerate(INSTANCES):
        lines.append(f"let offset{index} = @{name}[delvtrand]")
    lines += ["print " + " ".join(f"offset{index}" for index in range(len(INSTANCES))),
              "write probe.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offsets(log_text):
    names = [f"offset{index}" for index in range(len(INSTANCES))]
    values = ngspice.printed(log_text, names)
    return np.array([values[name] for name in names])


def test_rewrite_touches_transistors_only():
    rewritten = mismatch.add_mismatch(NETLIST, sigma=0.02).split("\n")
    original = NETLIST.split("\n")
    changed = [index for index, (old, new) in enumerate(zip(original, rewritten)) if old != new]
    print("changed lines:", [rewritten[index] for index in changed])
    assert len(rewritten) == len(original)
    assert changed == [2, 6]
    assert rewritten[2] == ("N1 d g vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.02,1)} "
                            "$ first device")
    assert rewritten[6] == "+ nfin=4 delvtrand={agauss(0,0.02,1)} ; lower case with continuation"


def test_rewrite_skips_control_and_refuses_a_second_offset():
    control = "* deck\n.control\nnoise v(out) vin dec 10 1k 1g\n.endc\n.end\n"
    assert mismatch.add_mismatch(control) == control
    with pytest.raises(ValueError):
        mismatch.add_mismatch("* deck\nN1 d g 0 0 nmos_lvt delvtrand=0.01\n")
    with pytest.raises(ValueError):
        mismatch.add_mismatch(NETLIST, sigma=float("nan"))


def test_seed_goes_after_the_title():
    text = mismatch.seeded("* title\n.include header.spice\n.end\n", 7)
    assert text.split("\n")[:2] == ["* title", ".options seed=7"]
    assert "set rndseed=7" in mismatch.startup_text(7)
    assert "num_threads=1" in mismatch.startup_text(7)


def test_seeded_draw_repeats(tmp_path):
    print("\nrunning seeds 3 and 4, then seed 3 again")
    first = mismatch.run_seeds(probe_deck, [3, 4], tmp_path / "first", workers=2)
    again = mismatch.run_seeds(probe_deck, [3], tmp_path / "again", workers=1)
    seed3, seed4, repeat = offsets(first[3][0]), offsets(first[4][0]), offsets(again[3][0])
    print("seed 3:", seed3, "seed 4:", seed4)
    assert first[3][1].is_file()
    assert np.array_equal(seed3, repeat)
    assert not np.allclose(seed3, seed4)

    # Each instance draws its own offset of the stated size
    assert len(set(np.round(seed3, 12))) == len(INSTANCES)
    assert np.all(np.abs(np.concatenate((seed3, seed4))) < 5 * mismatch.SIGMA)
    assert np.any(np.abs(np.concatenate((seed3, seed4))) > 0.1 * mismatch.SIGMA)


def test_seed_overrides_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 method=trap\n")

    def with_header(seed):
        title, _, rest = probe_deck(seed).partition("\n")
        return f"{title}\n.include {header}\n{rest}"

    plain = mismatch.run_seeds(probe_deck, [5], tmp_path / "plain", workers=1)
    headed = mismatch.run_seeds(with_header, [5], tmp_path / "headed", workers=1)
    assert np.array_equal(offsets(plain[5][0]), offsets(headed[5][0]))


def test_upper_sigma_known_chi_square():
    # chi-square 5% point for 19 degrees of freedom is 10.117
    values = np.linspace(-1, 1, 20)
    factor = np.sqrt(19 / 10.117)
    assert mismatch.upper_sigma(values) == pytest.approx(np.std(values, ddof=1) * factor, rel=1e-3)
    assert mismatch.upper_sigma(values) / np.std(values, ddof=1) == pytest.approx(1.37, abs=0.005)
    assert mismatch.upper_sigma(2 * values) == pytest.approx(2 * mismatch.upper_sigma(values))
    for garbled in ([], [1.0], [1.0, float("nan"), 2.0]):
        with pytest.raises(ValueError):
            mismatch.upper_sigma(garbled)


def test_failed_seed_raises(tmp_path):
    def broken(seed):
        return probe_deck(seed).replace("X2 b g 0 cell", "X2 b g 0 nocell")

    with pytest.raises(mismatch.SeedFailure) as caught:
        mismatch.run_seeds(broken, [1, 2], tmp_path, workers=2)
    print("failure:", caught.value)
    assert sorted(caught.value.failures) == [1, 2]


def test_aborted_seed_raises(tmp_path):
    # The charge on c grows without bound once b rises, so the transient aborts with exit code 0
    runaway = "\n".join([
        "* runaway",
        "b1 a 0 v = time > 0.5n ? 1 : 0",
        "r1 a b 1",
        "c1 b 0 1f",
        "b2 c 0 i = v(b) > 0.5 ? -1e-3*(1+v(c)*v(c)) : 0",
        "c2 c 0 1f",
        ".tran 1p 2n",
        ".end",
    ])

    def deck(seed):
        return runaway if seed == 2 else probe_deck(seed)

    with pytest.raises(mismatch.SeedFailure) as caught:
        mismatch.run_seeds(deck, [1, 2], tmp_path, workers=2)
    print("failure:", caught.value)
    assert list(caught.value.failures) == [2]
    assert list(caught.value.results) == [1]


def test_mismatch_limited_to_blocks():
    print("offsets only inside the chosen subcircuits")
    text = ("* deck\n.subckt ring_stage a b\nNtail a b a a pmos_slvt l=40n nfin=40\n.ends ring_stage\n"
            ".subckt vtoi a b\nNin a b a a nmos_slvt l=40n nfin=4\n.ends vtoi\nXr a b ring_stage\n")
    limited = mismatch.blocks_mismatch(text, ["ring"])
    assert "nfin=40 delvtrand" in limited
    assert "nfin=4 delvtrand" not in limited
    every = mismatch.blocks_mismatch(text, [])
    assert every.count("delvtrand") == 2
    with pytest.raises(ValueError):
        mismatch.blocks_mismatch(text, ["ring", "preset"])
    with pytest.raises(ValueError):
        mismatch.blocks_mismatch(text.replace(".ends vtoi\n", ""), ["vtoi"])
