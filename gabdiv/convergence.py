"""Tolerance convergence of the precision benches: each is run at tt with its own reltol and at
ten times tighter, and a row passes when the tighter run moves its figure by less than a tenth of
the row's margin."""

import csv
import math
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["track", "trim", "settle", "droop"]
NORMAL = "reltol=1e-4"
TIGHT = "reltol=1e-5"
CORNER = "tt"


class ConvergenceError(Exception):
    pass


def limits(path):
    """Binding max rows of the limits file, {row: (figure, max)}."""
    rows = {}
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec.get("stretch") or "max" not in spec or spec.get("samples"):
            continue
        rows[spec["name"]] = (spec["figure"], float(spec["max"]))
    if not rows:
        raise ConvergenceError("%s: no binding rows" % path)
    return rows


def read_values(path, corner=CORNER):
    """{row: value} of one corner from the values.csv that signoff sim leaves."""
    path = Path(path)
    if not path.is_file():
        raise ConvergenceError("%s: no such file" % path)
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ConvergenceError("%s: no row, where and value columns" % path)
        for line in reader:
            if line["where"] != corner:
                continue
            try:
                values[line["row"]] = float(line["value"])
                if not math.isfinite(values[line["row"]]):
                    raise ValueError
            except (TypeError, ValueError):
                raise ConvergenceError("%s: row %s has no number: %r"
                                       % (path, line["row"], line["value"])) from None
    if not values:
        raise ConvergenceError("%s: no row at %s" % (path, corner))
    return values


def judge(normal, tight, rows):
    """One verdict per row that both runs measured: the shift must stay under a tenth of the
    margin that the normal run leaves."""
    verdicts = []
    for name, (figure, limit) in rows.items():
        if name not in normal and name not in tight:
            continue
        if name not in normal or name not in tight:
            raise ConvergenceError("row %s is missing from one of the runs" % name)
        margin = limit - normal[name]
        shift = tight[name] - normal[name]
        verdicts.append({"row": name, "figure": figure, "limit": limit, "normal": normal[name],
                         "tight": tight[name], "shift": shift, "margin": margin,
                         "converged": margin > 0 and abs(shift) < margin / 10})
    return verdicts


def source_copy(folder, tighten=False):
    """The project's sources in folder, with reltol ten times tighter in every configuration's
    spice options if asked."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for part in ["cells", "benches", "gabdiv", "layout", "signoff"]:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))

    # the drawn cells are simulated from their layouts
    gds = ROOT / "build" / "gds"
    if not gds.is_dir():
        raise ConvergenceError("%s is missing; run make layout first" % gds)
    shutil.copytree(gds, folder / "build" / "gds")
    if not tighten:
        return folder
    changed = 0
    for configuration in (folder / "signoff").glob("*.toml"):
        text = configuration.read_text()
        if NORMAL in text:
            configuration.write_text(text.replace(NORMAL, TIGHT))
            changed += 1
    if not changed:
        raise ConvergenceError("no configuration sets %s" % NORMAL)
    return folder


def simulate(project, bench):
    log = Path(project) / ("convergence_%s.log" % bench)
    with open(log, "w") as out:
        done = subprocess.run(["signoff", "sim", "signoff/gabdiv.toml", bench, "--corner", CORNER,
                               "--samples", "0", "-j", "2"], cwd=project, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise ConvergenceError("signoff sim %s failed, see %s" % (bench, log))
    return read_values(Path(project) / "build" / "signoff" / ("gabdiv.sim." + bench) / "spec"
                       / "values.csv")


def main(benches):
    rows = limits(ROOT / "signoff" / "gabdiv.limits.toml")
    normal_copy = source_copy(ROOT / "build" / "convergence" / "normal")
    tight_copy = source_copy(ROOT / "build" / "convergence" / "tight", tighten=True)
    print("| bench | row | limit | reltol 1e-4 | reltol 1e-5 | shift | margin / 10 | converged |")
    print("|---|---|---|---|---|---|---|---|")
    failed = 0
    for bench in benches:
        with ThreadPoolExecutor(max_workers=2) as pool:
            normal_job = pool.submit(simulate, normal_copy, bench)
            tight_job = pool.submit(simulate, tight_copy, bench)
            normal, tight = normal_job.result(), tight_job.result()
        for verdict in judge(normal, tight, rows):
            failed += not verdict["converged"]
            print("| %s | %s | %g | %.5g | %.5g | %+.3g | %.3g | %s |" % (
                bench, verdict["row"], verdict["limit"], verdict["normal"], verdict["tight"],
                verdict["shift"], verdict["margin"] / 10, "yes" if verdict["converged"] else "no"))
    return failed


if __name__ == "__main__":
    try:
        sys.exit(1 if main(sys.argv[1:] or BENCHES) else 0)
    except ConvergenceError as error:
        print("convergence: %s" % error, file=sys.stderr)
        sys.exit(1)
