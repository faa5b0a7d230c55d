# The new matched bench against the old one on a fixed set of runs

import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = [f"{corner}{suffix}" for corner in ("tt", "ss", "ff")
        for suffix in [""] + [f"_sample_{n}" for n in range(1, 6)]]

# spread in % of I0, the linearity figures in LSB, node 3 in mV
TOLERANCES = {"spread_pct": 0.001, "inl_lsb": 0.005, "dnl_lsb": 0.005,
              "inl_uncal_lsb": 0.01, "dv3_mv": 0.05}


def problems(text):
    """Every run and figure of the set that is missing, garbled or moved past its tolerance."""
    found = {}
    faults = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 4:
            faults.append(f"line {number}: {len(words)} fields, 4 expected")
            continue
        run, name, old, new = words
        if name not in TOLERANCES:
            faults.append(f"line {number}: unknown figure {name}")
            continue
        if (run, name) in found:
            faults.append(f"line {number}: {run} {name} given twice")
            continue
        try:
            values = float(old), float(new)
        except ValueError:
            faults.append(f"line {number}: {run} {name} is not a pair of numbers")
            continue
        if not all(math.isfinite(value) for value in values):
            faults.append(f"line {number}: {run} {name} is not finite")
            continue
        found[run, name] = values
    for run in RUNS:
        for name, tolerance in TOLERANCES.items():
            if (run, name) not in found:
                faults.append(f"{run} {name} missing")
                continue
            old, new = found[run, name]
            if abs(new - old) > tolerance:
                faults.append(f"{run} {name} moved {new - old:+.6g}, past {tolerance}")
    return faults


def test_new_bench_holds_to_the_old():
    faults = problems((CASES / "matched_compare.txt").read_text())
    print(f"test_matched_compare: {len(RUNS)} runs, {len(faults)} faults")
    assert faults == []


@pytest.mark.parametrize("case, fault", [
    ("past", "tt_sample_3 dnl_lsb moved +0.0051, past 0.005"),
    ("past_down", "ff spread_pct moved -0.00101, past 0.001"),
    ("missing", "ss_sample_2 dv3_mv missing"),
    ("garbled", "ss_sample_2 dv3_mv is not a pair of numbers"),
    ("nan", "ff inl_lsb is not finite"),
    ("twice", "tt inl_lsb given twice"),
])
def test_bad_case(case, fault):
    text = (CASES / f"matched_compare_{case}.txt").read_text()
    assert any(fault in line for line in problems(text)), problems(text)


def test_inside_case():
    assert problems((CASES / "matched_compare_inside.txt").read_text()) == []
