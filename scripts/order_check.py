# Switching order check of a tile array

import argparse
import math
import os
import re
import sys

import klayout.db as db

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
BOUND_KEY = "order_bound_lsb"
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def say(text):
    print(f"order: {text}", flush=True)


def count(text):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def positive(text, where="value"):
    if not NUMBER.fullmatch(text):
        raise CheckError(f"{where} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{where} {text} is not a positive finite number")
    return value


def option_number(text):
    try:
        return positive(text)
    except CheckError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def hand_bound(path):
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read hand report {path}: {error.strerror}") from None

    # Take the one line that names the bound
    found = [(index, line.strip()) for index, line in enumerate(lines, 1)
             if re.match(rf"{BOUND_KEY}\b", line.strip())]
    if not found:
        raise CheckError(f"no line '{BOUND_KEY} = <number>' in {path}")
    if len(found) > 1:
        places = ", ".join(str(index) for index, _ in found)
        raise CheckError(f"'{BOUND_KEY}' given {len(found)} times in {path} (lines {places})")
    index, line = found[0]
    match = re.fullmatch(rf"{BOUND_KEY}\s*=\s*(\S+)", line)
    if not match:
        raise CheckError(f"{path} line {index}: {line!r} is not '{BOUND_KEY} = <number>'")
    return positive(match.group(1), f"{path} line {index}: bound"), index


def read_labels(path, cell_name, label):
    # Refuse anything but a GDS stream
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file {path}")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {str(error).splitlines()[0]}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"no cell {cell_name} in {path}")

    # Collect the texts of the cell itself, never of its subcells
    pattern = re.compile(re.escape(label) + r"\[(-?(?:0|[1-9]\d*))\]")
    labels = []
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            text = shape.text
            if not text.string.startswith(label + "["):
                continue
            match = pattern.fullmatch(text.string)
            if not match:
                raise CheckError(f"label {text.string!r} at ({text.x}, {text.y}) on layer "
                                 f"{layout.get_info(layer)} in cell {cell_name} is not {label}[k]")
            labels.append((int(match.group(1)), text.x, text.y))
    return sorted(labels), layout.dbu


def check_labels(labels, label, cell_name, rows, cols):
    total = rows * cols
    problems = []

    # Name every index outside the range, repeated or missing
    seen = {}
    for index, x, y in labels:
        if not 0 <= index < total:
            problems.append(f"{label}[{index}] at ({x}, {y}) is outside {label}[0] .. {label}[{total - 1}]")
        seen.setdefault(index, []).append((x, y))
    for index, places in sorted(seen.items()):
        if len(places) > 1 and 0 <= index < total:
            spots = " and ".join(f"({x}, {y})" for x, y in places)
            problems.append(f"{label}[{index}] repeated at {spots}")
    missing = [f"{label}[{index}]" for index in range(total) if index not in seen]
    if missing:
        problems.append("missing " + ", ".join(missing))
    if len(labels) != total:
        head = f"found {len(labels)} labels {label}[k] in cell {cell_name}, expected {total} ({rows} x {cols})"
        raise CheckError(f"{head}: " + "; ".join(problems))
    if problems:
        raise CheckError(f"labels {label}[k] in cell {cell_name}: " + "; ".join(problems))


def grid_of(labels, label, rows, cols):
    xs = sorted({x for _, x, _ in labels})
    ys = sorted({y for _, _, y in labels})

    # Require one x per column and one y per row
    for name, values, wanted in (("columns (x)", xs, cols), ("rows (y)", ys, rows)):
        if len(values) != wanted:
            listed = ", ".join(map(str, values))
            raise CheckError(f"labels {label}[k] lie on {len(values)} {name}, expected {wanted}: {listed} dbu")
        steps = {b - a for a, b in zip(values, values[1:])}
        if len(steps) > 1:
            listed = ", ".join(map(str, values))
            raise CheckError(f"{name} of the labels {label}[k] are unevenly spaced: {listed} dbu")

    # Require every grid point once
    where = {}
    for index, x, y in labels:
        if (x, y) in where:
            raise CheckError(f"{label}[{where[x, y]}] and {label}[{index}] both at ({x}, {y}) dbu, "
                             f"so the labels do not fill the {rows} x {cols} grid")
        where[x, y] = index
    tiles = {index: (ys.index(y), xs.index(x)) for index, x, y in labels}
    pitch = [values[1] - values[0] if len(values) > 1 else None for values in (xs, ys)]
    return tiles, pitch


def figure(tiles, rows, cols, lsb_per_tile, label):
    scale = lsb_per_tile * 0.01
    sum_x = sum_y = 0.0
    codes = []

    # Add the tiles in thermometer order
    for n in range(1, rows * cols + 1):
        row, col = tiles[n - 1]
        sum_x += col - (cols - 1) / 2
        sum_y += row - (rows - 1) / 2
        error = scale * math.hypot(sum_x, sum_y)
        codes.append((n, error, scale * abs(sum_x), scale * abs(sum_y)))
        say(f"code {n:3d} adds {label}[{n - 1}] at row {row} col {col}: "
            f"Sx {sum_x:+.1f} Sy {sum_y:+.1f} E {error:.4f} LSB")

    # Keep the largest error, the first code winning a tie
    worst = max(codes, key=lambda code: code[1])
    along_x = max(codes, key=lambda code: code[2])
    along_y = max(codes, key=lambda code: code[3])
    say(f"x gradient alone worst {along_x[2]:.4f} LSB at code {along_x[0]}, "
        f"y gradient alone worst {along_y[3]:.4f} LSB at code {along_y[0]}")
    return worst[1], worst[0]


def main(argv):
    parser = Arguments(prog="order_check.py", allow_abbrev=False)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--rows", type=count, required=True)
    parser.add_argument("--cols", type=count, required=True)
    parser.add_argument("--hand")
    parser.add_argument("--label", default="D")
    parser.add_argument("--lsb-per-tile", type=option_number, default=16.0)
    parser.add_argument("--bound", type=option_number)
    options = parser.parse_args(argv)
    if not re.fullmatch(r"\S+", options.label) or "[" in options.label:
        raise CheckError(f"label name {options.label!r} must be one word without '['")

    # Find the bound
    if options.bound is not None:
        bound = options.bound
        source = "--bound" + (f", {options.hand} not read" if options.hand else "")
    elif options.hand:
        bound, line = hand_bound(options.hand)
        source = f"{options.hand} line {line}"
    else:
        raise CheckError("no bound: give --hand REPORT or --bound B")
    say(f"bound {bound:.6g} LSB from {source}")

    # Place the tiles
    say(f"reading {options.gds}, cell {options.cell}")
    labels, dbu = read_labels(options.gds, options.cell, options.label)
    check_labels(labels, options.label, options.cell, options.rows, options.cols)
    tiles, pitch = grid_of(labels, options.label, options.rows, options.cols)
    shown = " x ".join("-" if step is None else str(step) for step in pitch)
    say(f"{len(labels)} labels {options.label}[k] on a grid of {options.rows} rows x {options.cols} columns, "
        f"pitch {shown} dbu of {dbu:g} um, {options.lsb_per_tile:g} LSB per tile")

    # Judge the worst code
    worst, code = figure(tiles, options.rows, options.cols, options.lsb_per_tile, options.label)
    say(f"worst {worst:.4f} LSB at code {code}, for a gradient of 1 % of I0 per tile pitch")
    if worst <= bound:
        say(f"PASS worst {worst:.6g} LSB at code {code} <= bound {bound:.6g} LSB")
        return 0
    say(f"FAIL worst {worst:.6g} LSB at code {code} > bound {bound:.6g} LSB")
    return 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        say(f"ERROR {error}")
        sys.exit(1)
