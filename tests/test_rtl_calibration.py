# controller RTL against the calibration arithmetic

import random
import re

import pytest

from cupll import calibration, icarus
from cupll.calibration import COUNT_MAX

VERDICTS = {0: 0, 1: 1, -1: 2, None: 3}
GRID = sorted(set(range(0, 4)) | set(range(30, 240)) | {255, 256, 300, 511, 512, 700, 1000, 1020, 1021, 1022, 1023})


def run_lines(tmp_path, bench, top, arguments, prefix):
    lines = icarus.run([icarus.BENCHES / bench] + icarus.rtl_sources(), top, tmp_path, top, arguments)
    rows, done = [], None
    for line in lines:
        if line.startswith(prefix + " "):
            rows.append([int(field) for field in line.split()[1:]])
        elif re.match(r"^done \d+$", line):
            done = int(line.split()[1])
        elif not re.match(r"^\S+:\d+: \$finish called at", line):
            raise AssertionError(f"unparsed line from {top}: {line!r}")
    assert done == len(rows), f"{top} printed {len(rows)} rows but reported {done}"
    return rows


def test_pump_rule_matches_calibration(tmp_path):
    pairs = [(low, high) for low in GRID for high in GRID]
    path = tmp_path / "pairs.txt"
    path.write_text("".join(f"{low} {high}\n" for low, high in pairs))
    print(f"ctrl_pumpcal: {len(pairs)} count pairs from 0 to {COUNT_MAX}, P = {calibration.PRODUCT}")
    rows = run_lines(tmp_path, "ctrl_pumpcal_tb.sv", "ctrl_pumpcal_tb", [f"+pairs={path}"], "pair")
    assert [(row[0], row[1]) for row in rows] == pairs

    mismatches = []
    for low, high, verdict, code, clamped in rows:
        if verdict != VERDICTS[calibration.bracket_step(low, high)]:
            mismatches.append((low, high, "verdict", verdict))
        if high > low and (code, bool(clamped)) != calibration.pump_code(low, high):
            mismatches.append((low, high, "code", code, clamped))
    assert not mismatches, f"{len(mismatches)} mismatches, first {mismatches[:5]}"

    # Every verdict and code is reached
    assert {row[2] for row in rows} == {0, 1, 2, 3}
    assert {row[3] for row in rows if row[1] > row[0]} == set(range(8))


def table_cases():
    """Start band and count tables: known corners of the search, then random banks from a fixed seed."""
    cases = []

    # Counts of the typical ring bench at every N, from its frequencies
    typical = {0: (3.435, 4.513, 5.567), 1: (2.746, 3.660, 4.575), 2: (2.181, 2.924, 3.677),
               3: (1.861, 2.501, 3.152), 4: (1.494, 2.010, 2.535), 5: (1.334, 1.795, 2.265),
               6: (1.178, 1.586, 2.002), 7: (1.075, 1.448, 1.827)}
    for n in calibration.N_RANGE:
        mid = [calibration.count_edges(typical[band][1] * 1e9, n, 64) for band in range(8)]
        low = [calibration.count_edges(typical[band][0] * 1e9, n, 128) for band in range(8)]
        high = [calibration.count_edges(typical[band][2] * 1e9, n, 128) for band in range(8)]
        cases.append((calibration.START_BAND[n], mid, low, high))

    # Exact target, ties, both ends of the bank, saturated windows, bands that do not tune
    falling = [100, 90, 80, 70, 60, 50, 40, 30]
    low, high = [120] * 8, [140] * 8
    cases += [
        (3, [100, 90, 80, 64, 60, 50, 40, 30], low, high),
        (2, [100, 90, 70, 58, 50, 40, 30, 20], low, high),
        (2, [100, 90, 67, 61, 50, 40, 30, 20], low, high),
        (5, [200, 190, 180, 170, 160, 150, 140, 130], low, high),
        (2, [10, 9, 8, 7, 6, 5, 4, 3], low, high),
        (0, falling, low, high),
        (7, falling, low, high),
        (4, [100, 90, 80, 70, COUNT_MAX, 50, 40, 30], low, high),
        (2, falling, [120, 120, 120, 120, COUNT_MAX, 120, 120, 120], high),
        (2, falling, low, [140, 140, 140, 140, COUNT_MAX, 140, 140, 140]),
        (4, falling, [128] * 8, [128] * 8),
        (4, falling, [130] * 8, [120] * 8),
        (4, falling, [128, 128, 128, 128, 128, 120, 120, 120], [150] * 8),
        (4, falling, [128, 128, 128, 128, 128, 128, 128, 128], [150] * 8),
        (4, falling, [110] * 8, [128, 128, 128, 128, 128, 150, 150, 150]),
        (4, falling, [110] * 8, [120, 120, 120, 150, 120, 120, 120, 120]),
        (7, [200] * 8, [130] * 8, [150] * 8),
        (0, [10] * 8, [100] * 8, [120] * 8),
        (4, falling, [127] * 8, [129] * 8),
        (4, falling, [100] * 8, [100 + 39] * 8),
        (4, falling, [60] * 8, [160] * 8),
    ]

    # Random banks, mostly falling with the band, with some counts out of order
    generator = random.Random(7)
    for _ in range(300):
        top = generator.randint(40, 180)
        step = generator.uniform(3, 18)
        mid = [max(0, min(COUNT_MAX, round(top - step * band + generator.gauss(0, 4)))) for band in range(8)]
        spread = [generator.randint(20, 110) for _ in range(8)]
        centre = [round(count * 2 + generator.gauss(0, 6)) for count in mid]
        low = [max(0, min(COUNT_MAX, centre[band] - spread[band] // 2)) for band in range(8)]
        high = [max(0, min(COUNT_MAX, centre[band] + spread[band] - spread[band] // 2)) for band in range(8)]
        if generator.random() < 0.05:
            generator.choice((mid, low, high))[generator.randrange(8)] = COUNT_MAX
        cases.append((generator.randrange(8), mid, low, high))
    return cases


def python_answer(start, mid, low, high):
    result = calibration.calibrate_counts(15, lambda band: mid[band], lambda band: (low[band], high[band]), start)
    if result.noref:
        return (2, None, None, None, None, None)
    if result.noband:
        return (1, None, None, None) + result.windows
    return (0, result.band, result.code, int(result.clamped)) + result.windows


def test_search_matches_calibration(tmp_path):
    cases = table_cases()
    path = tmp_path / "cases.txt"
    path.write_text("".join(" ".join(str(value) for value in [start] + mid + low + high) + "\n"
                            for start, mid, low, high in cases))
    print(f"ctrl_calibrate: {len(cases)} count tables")
    rows = run_lines(tmp_path, "ctrl_calibrate_tb.sv", "ctrl_calibrate_tb", [f"+cases={path}"], "case")
    assert len(rows) == len(cases)

    # Outcome always, band and code when accepted, windows unless the reference was lost
    mismatches, outcomes = [], set()
    for case, row in zip(cases, rows):
        expected = python_answer(*case)
        outcomes.add(expected[0])
        seen = tuple(row[:1]) if expected[0] == 2 else tuple(row[:1]) + (None,) * 3 + tuple(row[4:]) \
            if expected[0] == 1 else tuple(row)
        if seen != expected[:len(seen)]:
            mismatches.append((case, expected, row))
    assert not mismatches, f"{len(mismatches)} mismatches, first {mismatches[:3]}"
    assert outcomes == {0, 1, 2}
