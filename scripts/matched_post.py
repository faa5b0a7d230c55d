# Matched bench figures

import math
import os
import re
import sys

import numpy as np

STATES = ("cal", "uncal")
LSB_SOURCES = ("A", "B")
V3_SOURCES = tuple(f"msb{k}" for k in range(16)) + ("lsbA", "lsbB")
OPERATION_COUNTS = {source: 4 for source in V3_SOURCES} | {"lsbB": 3}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIELDS = {"i0": 3, "msb": 5, "bit": 6, "v3": 5, "count": 3}
COUNTS = ("closedloops", "slotedge", "operating", "total")
SPARE = 15


class LogError(Exception):
    pass


def say(text):
    print(f"matched_post: {text}", flush=True)


def number(token, where):
    if not NUMBER.fullmatch(token):
        if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise LogError(f"{where}: value {token} is not finite")
        raise LogError(f"{where}: value {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise LogError(f"{where}: value {token} is not finite")
    return value


def current(token, where):
    value = number(token, where)
    if value <= 0:
        raise LogError(f"{where}: current {token} is not positive")
    return value


def choice(token, allowed, what, where):
    if token not in allowed:
        raise LogError(f"{where}: unknown {what} {token!r}")
    return token


def parse(lines, path):
    records = {}
    operation = {source: [] for source in V3_SOURCES}

    def store(key, value, where):
        if key in records:
            raise LogError(f"{where}: record 'matched {' '.join(key)}' repeated")
        records[key] = value

    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "matched":
            continue
        where = f"{path} line {index}"
        if len(words) == 1:
            raise LogError(f"{where}: 'matched' with nothing after it")
        kind = choice(words[1], FIELDS, "record", where)
        if len(words) != FIELDS[kind]:
            raise LogError(f"{where}: 'matched {kind}' takes {FIELDS[kind] - 1} fields, found {len(words) - 1}")

        # Check the names, then the value
        if kind == "i0":
            store(("i0",), current(words[2], where), where)
        elif kind == "count":
            choice(words[2], COUNTS, "iteration count", where)
        elif kind == "msb":
            state = choice(words[2], STATES, "state", where)
            cell = choice(words[3], [str(k) for k in range(16)], "cell", where)
            store(("msb", state, cell), current(words[4], where), where)
        elif kind == "bit":
            state = choice(words[2], STATES, "state", where)
            source = choice(words[3], LSB_SOURCES, "LSB source", where)
            bit = choice(words[4], [str(b) for b in range(4)], "bit", where)
            store(("bit", state, source, bit), current(words[5], where), where)
        else:
            source = choice(words[2], V3_SOURCES, "v3 source", where)
            mode = choice(words[3], ("cal", "op"), "v3 mode", where)
            if mode == "cal":
                store(("v3", source, "cal"), number(words[4], where), where)
            else:
                operation[source].append(number(words[4], where))
    return records, operation


def collect(records, operation, path):
    def get(*key):
        if key not in records:
            raise LogError(f"{path}: no record 'matched {' '.join(key)}'")
        return records[key]

    if not records and not any(operation.values()):
        raise LogError(f"{path}: no 'matched' record in the log")
    i0 = get("i0")
    msb = {state: np.array([get("msb", state, str(k)) for k in range(16)]) for state in STATES}
    bits = {state: {source: np.array([get("bit", state, source, str(b)) for b in range(4)])
                    for source in LSB_SOURCES} for state in STATES}
    v3 = {}
    for source in V3_SOURCES:
        calibrated = get("v3", source, "cal")
        found, expected = len(operation[source]), OPERATION_COUNTS[source]
        if found != expected:
            raise LogError(f"{path}: {found} records 'matched v3 {source} op', expected {expected}")
        v3[source] = (calibrated, operation[source])
    return i0, msb, bits, v3


def round_states(cells, bits):
    """Yield (cell calibrating, feeding source, output of every code) for the 32 states of a round."""
    codes = np.arange(256)
    set_bits = (codes[:, None] >> np.arange(4)) & 1
    for calibrating in range(16):
        positions = cells[:15].copy()
        if calibrating != SPARE:
            positions[calibrating] = cells[SPARE]
        thermometer = np.concatenate(([0.0], np.cumsum(positions)))[codes // 16]
        for source in LSB_SOURCES:
            yield calibrating, source, thermometer + set_bits @ bits[source]


def linearity(cells, bits):
    worst = {"INL": (0.0, None), "DNL": (0.0, None)}
    for calibrating, source, out in round_states(cells, bits):
        lsb = (out[255] - out[0]) / 255
        if not lsb > 0:
            raise LogError(f"the LSB is not positive at {state_text(255, calibrating, source)}")
        errors = {"INL": (0, (out - out[0]) / lsb - np.arange(256)),
                  "DNL": (1, np.diff(out) / lsb - 1)}

        # Keep the largest magnitude, the first state winning a tie
        for name, (first, error) in errors.items():
            index = int(np.argmax(np.abs(error)))
            if worst[name][1] is None or abs(error[index]) > abs(worst[name][0]):
                worst[name] = (float(error[index]), (first + index, calibrating, source))
    return worst


def state_text(code, calibrating, source):
    who = "spare" if calibrating == SPARE else f"cell {calibrating}"
    return f"code {code}, {who} calibrating, source {source} feeding"


def figures(i0, msb, bits, v3):
    result = {}

    # Spread of the calibrated cells
    deviation = (msb["cal"] - msb["cal"].mean()) / i0 * 100
    result["spread_pct"] = float(np.std(msb["cal"], ddof=1) / i0 * 100)
    far = int(np.argmax(np.abs(deviation)))
    say(f"spread {result['spread_pct']:.4g} % of I0 over 16 cells, cell {far} furthest from the mean at {deviation[far]:+.4g} %")

    # Loop over codes with calibration on and off
    for state, label in (("cal", ""), ("uncal", "_uncal")):
        worst = linearity(msb[state], bits[state])
        names = ("INL", "DNL") if state == "cal" else ("INL",)
        for name in names:
            value, where = worst[name]
            result[f"{name.lower()}{label}_lsb"] = abs(value)
            say(f"worst {'uncalibrated ' if label else ''}{name} {value:+.4g} LSB at {state_text(*where)}")

    # Source-node voltage, operation against calibration
    spans = [(abs(op - calibrated), source, index, len(every))
             for source, (calibrated, every) in v3.items() for index, op in enumerate(every, 1)]
    span, source, index, count = max(spans, key=lambda item: item[0])
    result["dv3_mv"] = span * 1e3
    say(f"worst dV3 {span * 1e3:.4g} mV at source {source}, op record {index} of {count}")
    return result


def main(argv):
    # Find the log
    if len(argv) > 1:
        raise LogError(f"takes at most one argument, the log to read; found {len(argv)}")
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        raise LogError("SIGNOFF_DIR is not set and no log was given")

    # Read the records
    say(f"reading {path}")
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}") from None
    records, operation = parse(lines, path)
    say(f"{len(lines)} lines, {len(records)} single records and {sum(map(len, operation.values()))} v3 op records")

    # Print the figures
    for name, value in figures(*collect(records, operation, path)).items():
        print(f"{name} = {value:.8g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LogError as error:
        print(f"matched_post: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
