"""Track bench: held outputs of the whole channel over the sensor sweep against the equation."""

import csv
import math
import os
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

from . import spice
from .equation import ideal_outputs

SENSOR_POINTS = [
    (50, 250), (100, 200), (150, 150), (200, 100), (250, 50),
    (50, 150), (250, 150), (150, 50), (150, 250),
]
ZERO = (150, 150)
PINS = ("cref", "dp", "dn")
TABLE_COLUMNS = ["c_dp_pf", "c_dn_pf", "v_p", "v_n", "ideal_p", "ideal_n"]


def jobs(default=2):
    """Parallel ngspice runs of one bench. signoff runs corners and samples side by side, so a
    bench keeps to two unless GABDIV_JOBS says otherwise."""
    return max(1, int(os.environ.get("GABDIV_JOBS", default)))


def node_capacitance(corner):
    """On-chip capacitance of each pin at the zero-pressure level, and the charge it takes from its
    reset level to each level of its staircase."""
    deck = spice.deck_text(corner, "gabdiv node capacitance", "nodecap.sp")
    return node_from_results(spice.run(corner, "nodecap", deck, ["c_" + pin for pin in PINS]))


def node_from_results(result):
    """Capacitance at the zero-pressure level, the charge curve of each pin, and the error with
    which each pin's steps return to the zero-pressure level, in coulombs."""
    node = {pin: result["c_" + pin] for pin in PINS}
    for pin, value in node.items():
        if not 0 < value < 100e-12:
            raise spice.SimulationError("node capacitance of %s is %.4g F, not plausible" % (pin, value))
    closure = {pin: result.get("closure_" + pin) for pin in PINS}
    if None in closure.values():
        raise spice.SimulationError("the node-capacitance run printed no closure of its steps")
    return node, node_charges(result), closure


def node_charges(result):
    """{pin: [(volts, coulombs), ...]} in rising order of volts, the reset level at zero charge. A
    level that is visited again keeps the charge of its first visit."""
    charges = {}
    for pin in PINS:
        points = [(result.get("v_%s_reset" % pin), 0.0)]
        level = 0
        while "v_%s_%d" % (pin, level) in result:
            volts = result["v_%s_%d" % (pin, level)]
            if all(abs(volts - seen) > 1e-3 for seen, _ in points[1:]):
                points.append((volts, result["q_%s_%d" % (pin, level)]))
            level += 1
        if len(points) < 3 or points[0][0] is None:
            raise spice.SimulationError("the node charge of %s has %d levels" % (pin, len(points) - 1))
        charges[pin] = sorted(points)
    return charges


def point_deck(corner, c_dp, c_dn, trim_code=0):
    return spice.deck_text(corner, "gabdiv channel, C_D+ %g pF, C_D- %g pF, trim %d" % (c_dp, c_dn, trim_code),
                           "short_cycle.sp", {"cdp": "%gp" % c_dp, "cdn": "%gp" % c_dn, "trim_code": trim_code})


def run_point(corner, c_dp, c_dn, trim_code=0, tag=""):
    name = "point_%g_%g_%d%s" % (c_dp, c_dn, trim_code, tag)
    result = spice.run(corner, name, point_deck(corner, c_dp, c_dn, trim_code), ["vp", "vn"])
    return result["vp"], result["vn"]


def sweep(corner, points=SENSOR_POINTS, workers=None):
    """Node capacitance and every sensor point, in parallel runs of one thread each."""
    workers = workers or jobs()
    with ThreadPoolExecutor(max_workers=min(workers, len(points) + 1)) as pool:
        node_job = pool.submit(node_capacitance, corner)
        point_jobs = [pool.submit(run_point, corner, c_dp, c_dn) for c_dp, c_dn in points]
        node = node_job.result()[0]
        measured = [job.result() for job in point_jobs]
    rows = []
    for (c_dp, c_dn), (v_p, v_n) in zip(points, measured):
        ideal_p, ideal_n = ideal_outputs(c_dp * 1e-12, c_dn * 1e-12, node, corner.vrefh, corner.vrefl)
        rows.append({"c_dp": c_dp, "c_dn": c_dn, "v_p": v_p, "v_n": v_n,
                     "ideal_p": ideal_p, "ideal_n": ideal_n})
    return node, rows


def abs_error_max(rows):
    """Worst |held output - ideal| of either output over the rows, in volts."""
    if not rows:
        raise ValueError("no sensor points")
    return max(max(abs(row["v_p"] - row["ideal_p"]), abs(row["v_n"] - row["ideal_n"])) for row in rows)


def delta_error(row):
    """Error of dV = V(D-) - V(D+) against the equation."""
    return (row["v_n"] - row["v_p"]) - (row["ideal_n"] - row["ideal_p"])


def tracking_error_max(rows, zero=ZERO):
    """Worst |e - e(zero)| over the rows, where e is the dV error, in volts."""
    reference = [row for row in rows if (row["c_dp"], row["c_dn"]) == zero]
    if len(reference) != 1:
        raise ValueError("the sweep must hold the zero-pressure point exactly once")
    e_zero = delta_error(reference[0])
    return max(abs(delta_error(row) - e_zero) for row in rows)


def write_table(path, rows):
    """track.csv: each sensor point with its held outputs and the equation's."""
    with open(path, "w") as table:
        table.write(",".join(TABLE_COLUMNS) + "\n")
        for row in rows:
            table.write("%g,%g,%.9f,%.9f,%.9f,%.9f\n" % (row["c_dp"], row["c_dn"], row["v_p"],
                                                        row["v_n"], row["ideal_p"], row["ideal_n"]))


def read_table(path):
    """The rows of a track.csv, every column present and finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    rows = []
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = [column for column in TABLE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError("%s has no column %s" % (path, ", ".join(missing)))
        for number, line in enumerate(reader, start=2):
            try:
                values = [float(line[column]) for column in TABLE_COLUMNS]
            except (TypeError, ValueError):
                raise ValueError("%s line %d is garbled" % (path, number)) from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError("%s line %d is not finite" % (path, number))
            rows.append(dict(zip(["c_dp", "c_dn", "v_p", "v_n", "ideal_p", "ideal_n"], values)))
    if not rows:
        raise ValueError("%s holds no rows" % path)
    return rows


def main():
    corner = spice.Corner.from_environment()
    node, rows = sweep(corner)
    zero = [row for row in rows if (row["c_dp"], row["c_dn"]) == ZERO][0]
    write_table(corner.folder / "track.csv", rows)
    with open(corner.folder / "nodecap.csv", "w") as table:
        table.write("pin,c_pf\n")
        for pin in PINS:
            table.write("%s,%.6f\n" % (pin, node[pin] * 1e12))
    print("abs_err_max_mv = %.4f" % (abs_error_max(rows) * 1e3))
    print("err_max_mv = %.4f" % (tracking_error_max(rows) * 1e3))
    print("dv_zero_mv = %.4f" % ((zero["v_n"] - zero["v_p"]) * 1e3))
    print("cnode_cref_pf = %.4f" % (node["cref"] * 1e12))
    print("cnode_dp_pf = %.4f" % (node["dp"] * 1e12))
    print("cnode_dn_pf = %.4f" % (node["dn"] * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("track: %s" % error, file=sys.stderr)
        sys.exit(1)
