# Tests of order_check

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "order_check.py"
CASES = ROOT / "tests" / "cases"

# Tile pitch in dbu of 1 nm, that of the first planned MSB tile, one dummy ring, D label near the left edge
PITCH = (19520, 25930)
RING = 1
OFFSET = (300, 2500)
LABEL_LAYER = (69, 5)
METAL_LAYER = (69, 20)

CENTROID = [(1, 1), (2, 3), (1, 0), (3, 2), (0, 1), (3, 3), (0, 0), (2, 2),
            (1, 2), (2, 0), (1, 3), (3, 0), (0, 2), (2, 1), (0, 3), (3, 1)]
LINEAR = [(row, col) for row in range(4) for col in range(4)]
CODE = re.compile(r"order: code +(\d+) adds D\[(\d+)\] at row (\d+) col (\d+): "
                  r"Sx ([-+]\d+\.\d) Sy ([-+]\d+\.\d) E (\d+\.\d{4}) LSB")
VERDICT = re.compile(r"order: (PASS|FAIL|ERROR)\b")


# Layout builder

def spot(row, col):
    return ((col + RING) * PITCH[0] + OFFSET[0], (row + RING) * PITCH[1] + OFFSET[1])


def labels_of(tiles, name="D"):
    return [(f"{name}[{k}]", *spot(row, col)) for k, (row, col) in enumerate(tiles)]


def build(folder, labels, rows, cols, top="msb", tile_texts=(), file="array.gds"):
    """Write a GDS of a tiled array: every tile an instance, the given texts in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(*METAL_LAYER)
    text_layer = layout.layer(*LABEL_LAYER)

    # Draw a tile with its own plain pin label
    tile = layout.create_cell("tile_msb")
    tile.shapes(metal).insert(db.Box(0, 0, PITCH[0], 1500))
    tile.shapes(metal).insert(db.Box(OFFSET[0] - 200, OFFSET[1] - 200, OFFSET[0] + 200, OFFSET[1] + 200))
    tile.shapes(text_layer).insert(db.Text("D", db.Trans(*OFFSET)))
    for string, x, y in tile_texts:
        tile.shapes(text_layer).insert(db.Text(string, db.Trans(x, y)))

    # Place the tiles with the dummy ring
    array = layout.create_cell(top)
    for row in range(rows + 2 * RING):
        for col in range(cols + 2 * RING):
            array.insert(db.CellInstArray(tile.cell_index(), db.Trans(col * PITCH[0], row * PITCH[1])))

    # Label the top cell, with texts the check must pass over
    for string, x, y in labels:
        array.shapes(text_layer).insert(db.Text(string, db.Trans(x, y)))
    array.shapes(text_layer).insert(db.Text("VSS", db.Trans(0, 0)))
    array.shapes(text_layer).insert(db.Text("D", db.Trans(100, 100)))
    array.shapes(text_layer).insert(db.Text("DATA[2]", db.Trans(200, 200)))
    array.shapes(text_layer).insert(db.Text("H[0]", db.Trans(*spot(0, 0))))
    path = folder / file
    layout.write(str(path))
    return path


# Running the script

def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    return done.returncode, done.stdout.splitlines()


def check(path, rows, cols, *extra):
    return run(path, "--cell", "msb", "--rows", rows, "--cols", cols, *extra)


def verdict(lines):
    found = [line for line in lines if VERDICT.match(line)]
    assert len(found) == 1, lines
    print(f"test_order_check: {found[0]}")
    return found[0]


def codes(lines):
    found = [CODE.fullmatch(line) for line in lines if line.startswith("order: code ")]
    assert all(found), lines
    return [(int(m[1]), int(m[2]), int(m[3]), int(m[4]), float(m[5]), float(m[6]), float(m[7])) for m in found]


def worst_line(lines):
    found = [line for line in lines if line.startswith("order: worst ")]
    assert len(found) == 1, lines
    return found[0]


def passes(path, rows, cols, *extra):
    code, lines = check(path, rows, cols, *extra)
    assert code == 0, lines
    assert verdict(lines).startswith("order: PASS worst "), lines
    return lines


def fails(path, rows, cols, *extra):
    code, lines = check(path, rows, cols, *extra)
    assert code == 1, lines
    assert verdict(lines).startswith("order: FAIL worst "), lines
    return lines


def error(path, rows, cols, *extra):
    code, lines = check(path, rows, cols, *extra)
    assert code == 1, lines
    line = verdict(lines)
    assert line.startswith("order: ERROR "), lines
    assert not [text for text in lines if text.startswith("order: code ")], lines
    return line


# Good layouts

def test_two_by_two_by_hand(tmp_path):
    # D[0] .. D[3] at {row col} {0 0} {1 1} {0 1} {1 0}, x = col - 0.5, y = row - 0.5:
    #   code 1: S = (-0.5, -0.5), E = 0.16 * 0.70711 = 0.11314
    #   code 2: S = (0, 0), E = 0
    #   code 3: S = (+0.5, -0.5), E = 0.11314
    #   code 4: S = (0, 0), E = 0
    # Codes 1 and 3 tie, and the first is named. Along x alone 0.16 * 0.5 = 0.08 at code 1, y alone the same.
    tiles = [(0, 0), (1, 1), (0, 1), (1, 0)]
    lines = passes(build(tmp_path, labels_of(tiles), 2, 2), 2, 2, "--bound", 0.2)
    assert codes(lines) == [
        (1, 0, 0, 0, -0.5, -0.5, 0.1131),
        (2, 1, 1, 1, 0.0, 0.0, 0.0),
        (3, 2, 0, 1, 0.5, -0.5, 0.1131),
        (4, 3, 1, 0, 0.0, 0.0, 0.0),
    ]
    assert worst_line(lines).startswith("order: worst 0.1131 LSB at code 1,")
    assert "order: x gradient alone worst 0.0800 LSB at code 1, y gradient alone worst 0.0800 LSB at code 1" in lines
    assert "order: 4 labels D[k] on a grid of 2 rows x 2 columns, pitch 19520 x 25930 dbu of 0.001 um, 16 LSB per tile" in lines
    assert verdict(lines) == "order: PASS worst 0.113137 LSB at code 1 <= bound 0.2 LSB"


# Sums of the centroid order, x = col - 1.5, y = row - 1.5, E = 0.16 |S|:
#   code   1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16
#   Sx  -0.5 +1.0 -0.5  0.0 -0.5 +1.0 -0.5  0.0 +0.5 -1.0 +0.5 -1.0 -0.5 -1.0 +0.5  0.0
#   Sy  -0.5  0.0 -0.5 +1.0 -0.5 +1.0 -0.5  0.0 -0.5  0.0 -0.5 +1.0 -0.5  0.0 -1.5  0.0
# The worst is code 15, |S| = sqrt(2.5) = 1.58114, E = 0.25298 LSB. Along x alone 0.16 at
# code 2, along y alone 0.24 at code 15.
CENTROID_SUMS = [(-0.5, -0.5), (1.0, 0.0), (-0.5, -0.5), (0.0, 1.0), (-0.5, -0.5), (1.0, 1.0), (-0.5, -0.5),
                 (0.0, 0.0), (0.5, -0.5), (-1.0, 0.0), (0.5, -0.5), (-1.0, 1.0), (-0.5, -0.5), (-1.0, 0.0),
                 (0.5, -1.5), (0.0, 0.0)]


def test_centroid_order(tmp_path):
    lines = passes(build(tmp_path, labels_of(CENTROID), 4, 4), 4, 4, "--hand", CASES / "order_hand_good.txt")
    found = codes(lines)
    assert [(n, k, row, col) for n, k, row, col, *_ in found] == [(k + 1, k, *tile) for k, tile in enumerate(CENTROID)]
    assert [(sx, sy) for *_, sx, sy, _ in found] == CENTROID_SUMS
    for (*_, sx, sy, e) in found:
        assert e == round(0.16 * math.hypot(sx, sy), 4)
    assert f"order: bound 0.253 LSB from {CASES / 'order_hand_good.txt'} line 3" in lines
    assert worst_line(lines).startswith("order: worst 0.2530 LSB at code 15,")
    assert "order: x gradient alone worst 0.1600 LSB at code 2, y gradient alone worst 0.2400 LSB at code 15" in lines
    assert verdict(lines) == "order: PASS worst 0.252982 LSB at code 15 <= bound 0.253 LSB"


def test_orders_match_suwik():
    script = "source tcl/suwik/order.tcl\n" + "".join(
        f"puts [::suwik::switching_order {kind} 4 4]\n" for kind in ("centroid", "linear"))
    done = subprocess.run(["tclsh"], input=script, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    orders = [[tuple(map(int, pair.split())) for pair in re.findall(r"\{(\d+ \d+)\}", line)]
              for line in done.stdout.splitlines()]
    assert orders == [CENTROID, LINEAR]


def test_linear_order_fails(tmp_path):
    # Row by row, after two rows Sx = 0 and Sy = 4 (-1.5) + 4 (-0.5) = -8, so E = 0.16 * 8 = 1.28 LSB
    # at code 8. Along x alone the first row peaks at Sx = -1.5 - 0.5 = -2 at code 2, 0.32 LSB.
    lines = fails(build(tmp_path, labels_of(LINEAR), 4, 4), 4, 4, "--hand", CASES / "order_hand_good.txt")
    assert codes(lines)[7][4:] == (0.0, -8.0, 1.28)
    assert "order: x gradient alone worst 0.3200 LSB at code 2, y gradient alone worst 1.2800 LSB at code 8" in lines
    assert verdict(lines) == "order: FAIL worst 1.28 LSB at code 8 > bound 0.253 LSB"


# The centroid order's worst 0.16 sqrt(2.5) = 0.2529822 LSB against bounds just above and just below it
@pytest.mark.parametrize("bound, passing", [
    (("--hand", CASES / "order_hand_good.txt"), True),
    (("--hand", CASES / "order_hand_tight.txt"), False),
    (("--bound", "0.25299"), True),
    (("--bound", "0.25298"), False),
])
def test_bound_limit(tmp_path, bound, passing):
    path = build(tmp_path, labels_of(CENTROID), 4, 4)
    if passing:
        passes(path, 4, 4, *bound)
    else:
        assert "worst 0.252982 LSB at code 15 > bound" in verdict(fails(path, 4, 4, *bound))


def test_bound_option_wins_over_hand(tmp_path):
    lines = fails(build(tmp_path, labels_of(CENTROID), 4, 4), 4, 4,
                  "--hand", CASES / "order_hand_good.txt", "--bound", "0.25")
    assert f"order: bound 0.25 LSB from --bound, {CASES / 'order_hand_good.txt'} not read" in lines


# Order of the worst code

# On 2 x 3, x = col - 1, y = row - 0.5, the order {0 0} {0 2} {1 1} {1 0} {1 2} {0 1} gives
#   S = (-1, -0.5), (0, -1), (0, -0.5), (-1, 0), (0, +0.5), (0, 0)
#   E = 0.17889, 0.16, 0.08, 0.16, 0.08, 0      worst first, at code 1
# and the reverse order gives S(n) = -S(6 - n) of the first:
#   S = (0, -0.5), (+1, 0), (0, +0.5), (0, +1), (+1, +0.5), (0, 0)
#   E = 0.08, 0.16, 0.08, 0.16, 0.17889, 0      worst last, at code 5
FORWARD = [(0, 0), (0, 2), (1, 1), (1, 0), (1, 2), (0, 1)]


@pytest.mark.parametrize("tiles, errors, worst", [
    (FORWARD, [0.1789, 0.16, 0.08, 0.16, 0.08, 0.0], 1),
    (FORWARD[::-1], [0.08, 0.16, 0.08, 0.16, 0.1789, 0.0], 5),
])
def test_worst_order(tmp_path, tiles, errors, worst):
    lines = passes(build(tmp_path, labels_of(tiles), 2, 3), 2, 3, "--bound", 0.2)
    assert [e for *_, e in codes(lines)] == errors
    assert worst_line(lines).startswith(f"order: worst 0.1789 LSB at code {worst},")
    assert verdict(lines) == f"order: PASS worst 0.178885 LSB at code {worst} <= bound 0.2 LSB"


def test_lsb_per_tile_and_label(tmp_path):
    # CAL labels in linear order on 1 x 4, x = -1.5 .. 1.5: S = -1.5, -2, -1.5, 0, worst E = 4 * 0.01 * 2 = 0.08.
    # A worst equal to the bound passes.
    tiles = [(0, col) for col in range(4)]
    path = build(tmp_path, labels_of(tiles, "CAL") + labels_of(tiles), 1, 4)
    lines = passes(path, 1, 4, "--label", "CAL", "--lsb-per-tile", 4, "--bound", 0.08)
    assert worst_line(lines).startswith("order: worst 0.0800 LSB at code 2,")
    assert "order: 4 labels CAL[k] on a grid of 1 rows x 4 columns, pitch 19520 x - dbu of 0.001 um, 4 LSB per tile" in lines


def test_subcell_text_not_counted(tmp_path):
    # A tile holding D[5] adds no repeat
    tile_texts = [("D[5]", 50, 50)]
    passes(build(tmp_path, labels_of(CENTROID), 4, 4, tile_texts=tile_texts), 4, 4, "--bound", 0.2530)

    # Nor does it stand in for a missing one
    labels = [label for label in labels_of(CENTROID) if label[0] != "D[5]"]
    path = build(tmp_path, labels, 4, 4, tile_texts=tile_texts, file="short.gds")
    line = error(path, 4, 4, "--bound", 0.2530)
    assert line == "order: ERROR found 15 labels D[k] in cell msb, expected 16 (4 x 4): missing D[5]"


# Bad input

def test_missing_file(tmp_path):
    line = error(tmp_path / "absent.gds", 4, 4, "--bound", 0.253)
    assert "no GDS file" in line


@pytest.mark.parametrize("content", [b"", b"not a layout\n"])
def test_not_gds(tmp_path, content):
    path = tmp_path / "text.gds"
    path.write_bytes(content)
    assert "is not a GDS stream" in error(path, 4, 4, "--bound", 0.253)


def test_truncated_gds(tmp_path):
    whole = build(tmp_path, labels_of(CENTROID), 4, 4).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert "cannot read GDS" in error(path, 4, 4, "--bound", 0.253)


def test_missing_cell(tmp_path):
    path = build(tmp_path, labels_of(CENTROID), 4, 4, top="msb_array")
    assert error(path, 4, 4, "--bound", 0.253).endswith(f"no cell msb in {path}")


def bad_labels(change):
    labels = labels_of(CENTROID)
    strings = [string for string, _, _ in labels]
    for old, new in change.items():
        at = strings.index(old)
        if new is None:
            del labels[at], strings[at]
        else:
            labels[at] = (new, *labels[at][1:])
    return labels


@pytest.mark.parametrize("labels, message", [
    ([], "found 0 labels D[k] in cell msb, expected 16 (4 x 4): missing D[0], D[1], D[2]"),
    (bad_labels({"D[9]": None}), "found 15 labels D[k] in cell msb, expected 16 (4 x 4): missing D[9]"),
    (bad_labels({"D[9]": "D[3]"}), "labels D[k] in cell msb: D[3] repeated at "
                                   f"{spot(*CENTROID[9])} and {spot(*CENTROID[3])}; missing D[9]"),
    (labels_of(CENTROID) + [("D[3]", 1, 1)], "found 17 labels D[k] in cell msb, expected 16 (4 x 4): "
                                            f"D[3] repeated at (1, 1) and {spot(*CENTROID[3])}"),
    (bad_labels({"D[15]": "D[16]"}), f"D[16] at {spot(*CENTROID[15])} is outside D[0] .. D[15]; missing D[15]"),
    (bad_labels({"D[0]": "D[-1]"}), f"D[-1] at {spot(*CENTROID[0])} is outside D[0] .. D[15]; missing D[0]"),
    (bad_labels({"D[4]": "D[x]"}), f"label 'D[x]' at {spot(*CENTROID[4])} on layer 69/5 in cell msb is not D[k]"),
    (bad_labels({"D[4]": "D[4"}), "label 'D[4' at"),
    (bad_labels({"D[4]": "D[]"}), "label 'D[]' at"),
    (bad_labels({"D[4]": "D[4]x"}), "label 'D[4]x' at"),
    (bad_labels({"D[4]": "D[ 4]"}), "label 'D[ 4]' at"),
    (bad_labels({"D[4]": "D[4.0]"}), "label 'D[4.0]' at"),
    (bad_labels({"D[4]": "D[04]"}), "label 'D[04]' at"),
    (bad_labels({"D[4]": "D[+4]"}), "label 'D[+4]' at"),
])
def test_bad_labels(tmp_path, labels, message):
    assert message in error(build(tmp_path, labels, 4, 4), 4, 4, "--bound", 0.253)


@pytest.mark.parametrize("rows, cols, message", [
    (2, 8, "labels D[k] lie on 4 columns (x), expected 8"),
    (8, 2, "labels D[k] lie on 4 columns (x), expected 2"),
    (4, 3, "found 16 labels D[k] in cell msb, expected 12 (4 x 3)"),
    (5, 4, "found 16 labels D[k] in cell msb, expected 20 (5 x 4)"),
])
def test_count_not_rows_times_columns(tmp_path, rows, cols, message):
    assert message in error(build(tmp_path, labels_of(CENTROID), 4, 4), rows, cols, "--bound", 0.253)


def moved(string, x, y):
    return [(name, x, y) if name == string else (name, *place) for name, *place in labels_of(CENTROID)]


@pytest.mark.parametrize("labels, message", [
    # D[7] off its column by 1 nm
    (moved("D[7]", spot(2, 2)[0] + 1, spot(2, 2)[1]), "labels D[k] lie on 5 columns (x), expected 4: "
                                                     "19820, 39340, 58860, 58861, 78380 dbu"),
    # D[7] a row too high
    (moved("D[7]", *spot(4, 2)), "labels D[k] lie on 5 rows (y), expected 4"),
    # D[7] onto D[0]'s tile, leaving {2 2} empty on the same rows and columns
    (moved("D[7]", *spot(1, 1)), "D[0] and D[7] both at (39340, 54360) dbu, so the labels do not fill the 4 x 4 grid"),
])
def test_not_a_grid(tmp_path, labels, message):
    assert message in error(build(tmp_path, labels, 4, 4), 4, 4, "--bound", 0.253)


def test_uneven_pitch(tmp_path):
    # Columns at 0, 1, 2 and 4 pitches: four x values, but not a grid of equal tiles
    labels = [(f"D[{k}]", *spot(row, col + (col == 3))) for k, (row, col) in enumerate(CENTROID)]
    assert "columns (x) of the labels D[k] are unevenly spaced: 19820, 39340, 58860, 97900 dbu" in \
        error(build(tmp_path, labels, 4, 4), 4, 4, "--bound", 0.253)


@pytest.mark.parametrize("rows, cols, message", [
    ("0", "4", "argument --rows: '0' is not a whole number of at least 1"),
    ("4", "-4", "argument --cols: '-4' is not a whole number of at least 1"),
    ("four", "4", "argument --rows: 'four' is not a whole number"),
    ("4", "2.5", "argument --cols: '2.5' is not a whole number"),
    ("4", "", "argument --cols: '' is not a whole number"),
])
def test_bad_rows_or_columns(tmp_path, rows, cols, message):
    assert message in error(build(tmp_path, labels_of(CENTROID), 4, 4), rows, cols, "--bound", 0.253)


@pytest.mark.parametrize("case, message", [
    ("missing", "no line 'order_bound_lsb = <number>' in"),
    ("twice", "'order_bound_lsb' given 2 times in"),
    ("garbled", "line 3: bound '0.25.30' is not a number"),
    ("unit", "line 3: 'order_bound_lsb = 0.2530 LSB' is not 'order_bound_lsb = <number>'"),
    ("colon", "line 3: 'order_bound_lsb: 0.2530' is not 'order_bound_lsb = <number>'"),
    ("empty", "line 3: 'order_bound_lsb =' is not 'order_bound_lsb = <number>'"),
    ("zero", "line 3: bound 0 is not a positive finite number"),
    ("negative", "line 3: bound -0.2530 is not a positive finite number"),
    ("nan", "line 3: bound 'nan' is not a number"),
    ("inf", "line 3: bound 'inf' is not a number"),
    ("overflow", "line 3: bound 1e999 is not a positive finite number"),
    ("absent", "cannot read hand report"),
])
def test_bad_hand_report(tmp_path, case, message):
    hand = CASES / f"order_hand_{case}.txt"
    assert hand.exists() == (case != "absent")
    assert message in error(build(tmp_path, labels_of(CENTROID), 4, 4), 4, 4, "--hand", hand)


@pytest.mark.parametrize("extra, message", [
    ((), "no bound: give --hand REPORT or --bound B"),
    (("--bound", "0"), "argument --bound: value 0 is not a positive finite number"),
    (("--bound", "x"), "argument --bound: value 'x' is not a number"),
    (("--bound", "nan"), "argument --bound: value 'nan' is not a number"),
    (("--bound", "0.253", "--lsb-per-tile", "-16"), "argument --lsb-per-tile: value -16 is not a positive finite number"),
    (("--bound", "0.253", "--label", "D[0"), "label name 'D[0' must be one word without '['"),
])
def test_bad_options(tmp_path, extra, message):
    assert message in error(build(tmp_path, labels_of(CENTROID), 4, 4), 4, 4, *extra)


def test_no_arguments():
    code, lines = run()
    assert code == 1, lines
    assert verdict(lines).startswith("order: ERROR the following arguments are required: gds, --cell, --rows, --cols")
