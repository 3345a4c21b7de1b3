"""Statistics of the track and trim figures over the mismatch samples of one signoff sim run."""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gabdiv.limits.toml"
CORNER = "tt"
SAMPLES = 30
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"^\.option seed=(\d+)(?:\s.*)?$", re.MULTILINE)

# the worst of each figure is its largest, its smallest or its largest magnitude; None has no worst
FIGURES = {
    "track": {
        "err_max_mv": "max",
        "abs_err_max_mv": "max",
        "dv_zero_mv": "abs",
        "cnode_cref_pf": None,
        "cnode_dp_pf": None,
        "cnode_dn_pf": None,
    },
    "trim": {
        "residual_max_mv": "max",
        "offset_before_max_mv": "max",
        "step_min_mv": "min",
        "step_max_mv": "max",
    },
}


class MismatchDataError(Exception):
    pass


def read_figures(path):
    """{name: value} of every "name = number" line of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise MismatchDataError("%s: no such file" % path)
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MismatchDataError("%s:%d: not a number: %r" % (path, number, line)) from None
        if not math.isfinite(value):
            raise MismatchDataError("%s:%d: not a finite number: %r" % (path, number, line))
        if name in figures:
            raise MismatchDataError("%s:%d: %s printed twice" % (path, number, name))
        figures[name] = value
    return figures


def read_run(folder, wanted):
    """Figures and seed of one run folder of a command bench; every wanted figure must be there."""
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MismatchDataError("%s: %s not printed" % (folder, ", ".join(missing)))
    header = folder / "header.spice"
    seeds = SEED.findall(header.read_text()) if header.is_file() else []
    if len(seeds) != 1:
        raise MismatchDataError("%s: no single seed in header.spice" % folder)
    return {name: figures[name] for name in wanted}, int(seeds[0])


def read_samples(out, bench, count=SAMPLES, corner=CORNER):
    """{sample: ({figure: value}, seed)} for samples 1 to count of one bench."""
    wanted = list(FIGURES[bench])
    folder = Path(out) / "spec" / bench
    return {sample: read_run(folder / ("%s_sample_%d" % (corner, sample)), wanted)
            for sample in range(1, count + 1)}


def worst(values, direction):
    """(sample, value) of the worst sample; the lowest sample wins a tie."""
    if not values:
        raise MismatchDataError("no samples")
    measure = {"max": lambda value: value, "min": lambda value: -value, "abs": abs}[direction]
    best = None
    for sample in sorted(values):
        if best is None or measure(values[sample]) > measure(values[best]):
            best = sample
    return best, values[best]


def mean_and_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise MismatchDataError("a standard deviation needs two samples or more")
    data = list(values)
    mean = sum(data) / len(data)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in data) / (len(data) - 1))


def limits(path=LIMITS, corner=CORNER):
    """{figure: (row, max)} of the tightest binding max row that holds at the corner."""
    rows = {}
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec.get("stretch") or "max" not in spec:
            continue
        if corner not in spec.get("corners", [corner]):
            continue
        figure = spec["figure"]
        # a mismatch row wins a tie, because the samples are its own
        rank = (float(spec["max"]), 0 if spec.get("samples") else 1)
        if figure not in rows or rank < rows[figure][0]:
            rows[figure] = (rank, spec["name"])
    return {figure: (name, rank[0]) for figure, (rank, name) in rows.items()}


def summarise(bench, samples, rows):
    """One line a figure, and the samples over a row's limit."""
    lines, failures = [], []
    for name, direction in FIGURES[bench].items():
        values = {sample: figures[name] for sample, (figures, _) in samples.items()}
        mean, sigma = mean_and_sigma(values.values())
        row = rows.get("%s.%s" % (bench, name))
        lines.append({
            "figure": "%s.%s" % (bench, name),
            "row": row,
            "worst": worst(values, direction) if direction else None,
            "mean": mean,
            "sigma": sigma,
            "least": min(values.values()),
            "greatest": max(values.values()),
        })
        if row:
            failures += [(bench, name, sample, values[sample], row) for sample in sorted(values)
                         if values[sample] > row[1]]
    return lines, failures


def table(lines, count):
    text = ["| figure | row, limit | worst (sample) | mean | sigma | least | greatest |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        row = "%s, %g" % line["row"] if line["row"] else ""
        worst_text = "%.5g (%d)" % (line["worst"][1], line["worst"][0]) if line["worst"] else ""
        text.append("| %s | %s | %s | %.5g | %.3g | %.5g | %.5g |" % (
            line["figure"], row, worst_text, line["mean"], line["sigma"], line["least"], line["greatest"]))
    text.append("")
    text.append("%d samples of each bench." % count)
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m gabdiv.mismatch TRACK_RUN_FOLDER TRIM_RUN_FOLDER")
    rows = limits()
    everything, failures = [], []
    try:
        for bench, out in zip(("track", "trim"), arguments):
            samples = read_samples(out, bench)
            seeds = sorted(seed for _, seed in samples.values())
            if len(set(seeds)) != len(seeds):
                raise MismatchDataError("%s: two samples share a seed" % out)
            lines, failed = summarise(bench, samples, rows)
            everything += lines
            failures += failed
    except MismatchDataError as error:
        sys.exit("mismatch: %s" % error)
    print(table(everything, SAMPLES))
    print()
    if not failures:
        print("No sample is over the limit of its row.")
    for bench, name, sample, value, (row, limit) in failures:
        print("sample %d: %s.%s = %.4f, over %s (%g)" % (sample, bench, name, value, row, limit))


if __name__ == "__main__":
    main(sys.argv[1:])
