# Write the case that holds the new matched bench to the old one
#
# python3 tests/matched_compare.py OLD NEW writes tests/cases/matched_compare.txt
# from two sets of runs, each folder holding the --out folders of
# signoff sim signoff/dac8.toml matched --schematic --corner C --samples 0
# and --samples 5 at tt, ss and ff.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "matched_compare.txt"
FIGURES = ("spread_pct", "inl_lsb", "dnl_lsb", "inl_uncal_lsb", "dv3_mv")


def figures(folder):
    """Every run's figures under one set of runs, by run name."""
    runs = {}
    for post in sorted(Path(folder).glob("*/spec/matched/*/post.log")):
        values = {}
        for line in post.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in FIGURES:
                values[name] = value.strip()
        runs[post.parent.name] = values
    return runs


def main(old, new):
    before, after = figures(old), figures(new)
    lines = [
        "# Written by tests/matched_compare.py; run it again to rewrite this file.",
        "# The old matched deck (commit 6ec6b71, with the MSB array's probe names)",
        "# and the new one, both run on the block schematic with the array and its",
        "# dummy tiles, with signoff sim signoff/dac8.toml matched --schematic",
        "# --corner C --samples 0 and --samples 5 at tt, ss and ff.",
        "# run figure old new",
    ]
    for run in sorted(set(before) | set(after)):
        for name in FIGURES:
            old_value = before.get(run, {}).get(name, "missing")
            new_value = after.get(run, {}).get(name, "missing")
            lines.append(f"{run} {name} {old_value} {new_value}")
    CASE.write_text("\n".join(lines) + "\n")
    print(f"matched_compare: wrote {CASE.relative_to(ROOT)}, {len(lines) - 6} rows")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("use: python3 tests/matched_compare.py OLD NEW")
    main(*sys.argv[1:])
