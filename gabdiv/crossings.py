"""Tables of the block benches' figures from the logs of the signoff sim runs at the crossings."""

import math
import re
import sys
from pathlib import Path

BENCHES = ["power", "closing", "sh_step", "buf_ac", "settle", "trim_dnl"]
LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")

# worst case of the figures that the crossings are run for: the largest, or the smallest
WORST = [
    ("closing.q_close_track_mv", "max"),
    ("sh_step.step_spread_mv", "max"),
    ("trim_dnl.step_err_max_lsb", "max"),
    ("settle.err_uv", "max"),
    ("buf_ac.headroom_mv", "min"),
]


class CrossingDataError(Exception):
    pass


def read_log(path):
    """{bench: {where: {figure: value}}} from the lines "bench where: name=value, ..." of one run."""
    path = Path(path)
    if not path.is_file():
        raise CrossingDataError("%s: no such file" % path)
    runs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or match.group(1) not in BENCHES:
            continue
        bench, where, text = match.groups()
        figures = {}
        for item in text.split(", "):
            pair = PAIR.match(item)
            if not pair:
                raise CrossingDataError("%s:%d: %s at %s printed no figures: %r" % (path, number, bench, where, line))
            try:
                value = float(pair.group(2))
            except ValueError:
                raise CrossingDataError("%s:%d: not a number: %r" % (path, number, item)) from None
            if not math.isfinite(value):
                raise CrossingDataError("%s:%d: not a finite number: %r" % (path, number, item))
            figures[pair.group(1)] = value
        if where in runs.setdefault(bench, {}):
            raise CrossingDataError("%s:%d: %s at %s printed twice" % (path, number, bench, where))
        runs[bench][where] = figures
    missing = [bench for bench in BENCHES if bench not in runs]
    if missing:
        raise CrossingDataError("%s: no figures from %s" % (path, ", ".join(missing)))
    return runs


def merge(logs):
    """The runs of several logs, with the places in the order that the logs give them."""
    runs = {bench: {} for bench in BENCHES}
    places = []
    for log in logs:
        for bench, by_place in log.items():
            for where, figures in by_place.items():
                if where in runs[bench]:
                    raise CrossingDataError("%s at %s is in two logs" % (bench, where))
                runs[bench][where] = figures
                if where not in places:
                    places.append(where)
    for bench in BENCHES:
        absent = [where for where in places if where not in runs[bench]]
        if absent:
            raise CrossingDataError("%s did not run at %s" % (bench, ", ".join(absent)))
    return runs, places


def worst(values, direction):
    """(where, value) of the worst place; the first place wins a tie."""
    if not values:
        raise CrossingDataError("no places")
    sign = {"max": 1, "min": -1}[direction]
    best = values[0]
    for where, value in values[1:]:
        if sign * value > sign * best[1]:
            best = (where, value)
    return best


def worst_cases(runs, places):
    cases = []
    for figure, direction in WORST:
        bench, name = figure.split(".")
        values = [(where, runs[bench][where][name]) for where in places if name in runs[bench][where]]
        if len(values) != len(places):
            raise CrossingDataError("%s is not printed at every place" % figure)
        cases.append((figure, direction, worst(values, direction)))
    return cases


def tables(runs, places):
    text = []
    for bench in BENCHES:
        names = []
        for where in places:
            names += [name for name in runs[bench][where] if name not in names]
        text.append("%s\n" % bench)
        text.append("| figure | %s |" % " | ".join(places))
        text.append("|---|" + "---|" * len(places))
        for name in names:
            cells = ["%.5g" % runs[bench][where][name] if name in runs[bench][where] else "not printed"
                     for where in places]
            text.append("| %s | %s |" % (name, " | ".join(cells)))
        text.append("")
    return "\n".join(text)


def main(arguments):
    if not arguments:
        sys.exit("usage: python3 -m gabdiv.crossings LOG...")
    try:
        runs, places = merge([read_log(path) for path in arguments])
        cases = worst_cases(runs, places)
    except CrossingDataError as error:
        sys.exit("crossings: %s" % error)
    print(tables(runs, places))
    for figure, direction, (where, value) in cases:
        print("worst %s (%s): %.5g at %s" % (figure, "largest" if direction == "max" else "smallest", value, where))


if __name__ == "__main__":
    main(sys.argv[1:])
