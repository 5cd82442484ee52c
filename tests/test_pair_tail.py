"""Pair-to-tail sweep tests"""

import shutil
from pathlib import Path

import pytest

from cupll import pair_tail

ROOT = Path(__file__).resolve().parents[1]

LOG = """model bench at tt_0v70_25c: blocks measured on transistors
  preset levels 0.2550, 0.2950 and 0.3349 V
  vtune 0.2950 V: 4.8578 3.8382 2.9983 2.5311 2.0038 1.7784 1.5627 1.4207 GHz
  vtune 0.2550 V: 3.6972 2.8762 2.2339 1.8820 1.4901 1.3219 1.1614 1.0557 GHz
  vtune 0.3349 V: 5.9465 4.7627 3.7410 3.1637 2.5044 2.2234 1.9537 1.7763 GHz
jitter_ps = 4.25
jitter_estimate_ring_white_ps = 1.5
"""


def test_fins_follow_the_ratio():
    print("pair unit fins at 0.4, 0.9 and 2.0")
    assert pair_tail.pair_fins(0.9) == 36
    assert pair_tail.pair_fins(0.4) == 16
    assert pair_tail.pair_fins(2.0) == 80
    with pytest.raises(pair_tail.SweepError):
        pair_tail.pair_fins(0.41)


def test_patch_sets_ring_and_replica(tmp_path):
    print("patch the ring's and the replica's pair units")
    before = (ROOT / "spice" / "ring_stage.sp").read_text()
    pair_tail.patched_spice(ROOT / "spice", tmp_path / "spice", 24)
    ring = (tmp_path / "spice" / "ring_stage.sp").read_text()
    replica = (tmp_path / "spice" / "vtoi.sp").read_text()
    assert "pmos_slvt l=20n nfin=24 $ quarter of a pair side" in ring
    assert "pmos_slvt l=20n nfin=24 $ the ring's pair unit" in replica
    assert ring.count("$ quarter of a pair side") == 1
    assert (ROOT / "spice" / "ring_stage.sp").read_text() == before


def test_patch_fails_without_the_line(tmp_path):
    print("a schematic without the pair line fails")
    source = tmp_path / "source"
    shutil.copytree(ROOT / "spice", source)
    (source / "vtoi.sp").write_text("* tail current and load bias\n")
    with pytest.raises(pair_tail.SweepError):
        pair_tail.patched_spice(source, tmp_path / "target", 24)


def test_point_reads_range_at_the_levels():
    print("range from band 7 at v_lo and band 0 at v_hi")
    point = pair_tail.read_point(LOG)
    assert point["f_low"] == pytest.approx(1.0557e9)
    assert point["f_high"] == pytest.approx(5.9465e9)
    assert point["jitter_ps"] == pytest.approx(4.25)
    assert point["jitter_estimate_ring_white_ps"] == pytest.approx(1.5)


def test_garbled_log_fails():
    print("missing levels, bands or jitter fail")
    for broken in (LOG.replace("preset levels", "levels"), LOG.replace("jitter_ps", "jitter"),
                   LOG.replace(" 1.0557 GHz", " GHz")):
        with pytest.raises(pair_tail.SweepError):
            pair_tail.read_point(broken)


def test_best_ratio_in_both_orders():
    print("lowest jitter within range, in both orders")
    good = {"f_low": 1.5e9, "f_high": 4.0e9}
    points = {0.8: {**good, "jitter_ps": 3.1}, 1.2: {**good, "jitter_ps": 2.7},
              2.0: {"f_low": 2.1e9, "f_high": 4.0e9, "jitter_ps": 1.0}}
    assert pair_tail.best_ratio(points) == 1.2
    assert pair_tail.best_ratio(dict(reversed(list(points.items())))) == 1.2
    points[1.2]["f_high"] = 3.7e9
    assert pair_tail.best_ratio(points) == 0.8
    with pytest.raises(pair_tail.SweepError):
        pair_tail.best_ratio({2.0: points[2.0]})
