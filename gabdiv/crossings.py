"""Tables of the block benches' figures from the logs of the signoff sim runs at the crossings."""

import math
import re
import sys
from pathlib import Path

BENCHES = ["power", "closing", "sh_step", "buf_ac", "settle", "trim_dnl"]
LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
MORE = re.compile(r"^(.*) and (\d+) more$")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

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


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrossingDataError("%s: not a number: %r" % (where, text)) from None
    if not math.isfinite(value):
        raise CrossingDataError("%s: not a finite number: %r" % (where, text))
    return value


def run_figures(log_path, bench, where):
    """Every "name = value" line of one run's own log, in the run folder beside the signoff log."""
    run_log = Path(log_path).with_suffix("") / "spec" / bench / re.sub(r"[ =]", "_", where) / "run.log"
    if not run_log.is_file():
        raise CrossingDataError("%s: no such file, for %s at %s" % (run_log, bench, where))
    figures = {}
    for line in run_log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), run_log)
    return figures


def read_log(path):
    """{bench: {where: {figure: value}}} from the lines "bench where: name=value, ..." of one run.

    signoff cuts a long line with "and N more", and those figures then come from the run's own log."""
    path = Path(path)
    if not path.is_file():
        raise CrossingDataError("%s: no such file" % path)
    runs = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or match.group(1) not in BENCHES:
            continue
        bench, where, text = match.groups()
        cut = MORE.match(text)
        if cut:
            text = cut.group(1)
        figures = {}
        for item in text.split(", "):
            pair = PAIR.match(item)
            if not pair:
                raise CrossingDataError("%s:%d: %s at %s printed no figures: %r" % (path, line_number, bench, where, line))
            figures[pair.group(1)] = number(pair.group(2), "%s:%d" % (path, line_number))
        if cut:
            full = run_figures(path, bench, where)
            if len(full) < len(figures) + int(cut.group(2)):
                raise CrossingDataError("%s:%d: %s at %s has %d figures in its run log, fewer than the %d printed"
                                        % (path, line_number, bench, where, len(full), len(figures) + int(cut.group(2))))
            figures = full
        if where in runs.setdefault(bench, {}):
            raise CrossingDataError("%s:%d: %s at %s printed twice" % (path, line_number, bench, where))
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
