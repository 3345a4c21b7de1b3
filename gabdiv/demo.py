"""Table of the channel's held outputs at typical, with the equation beside them, from a track run."""

import csv
import math
import sys
from pathlib import Path

from . import track

RUN = Path("build/demo/spec/track/tt")


class RunError(Exception):
    pass


def read_run(folder):
    """Rows of track.csv and the node capacitance of nodecap.csv that the track bench leaves."""
    folder = Path(folder)
    try:
        rows = track.read_table(folder / "track.csv")
    except ValueError as error:
        raise RunError(str(error)) from None
    node = {}
    try:
        with open(folder / "nodecap.csv", newline="") as table:
            for line in csv.DictReader(table):
                node[line["pin"]] = float(line["c_pf"]) * 1e-12
    except OSError as error:
        raise RunError("%s: %s" % (folder, error.strerror)) from None
    except (KeyError, TypeError, ValueError):
        raise RunError("%s: a column of nodecap.csv is missing or not a number" % folder) from None
    if set(node) != set(track.PINS) or not all(math.isfinite(value) for value in node.values()):
        raise RunError("%s: no node capacitance for every pin" % folder)
    return rows, node


def table(rows):
    zero = [row for row in rows if (row["c_dp"], row["c_dn"]) == track.ZERO]
    e_zero = track.delta_error(zero[0]) if zero else None
    lines = ["| C_D+ pF | C_D- pF | V(D+) V | eq. V | err mV | V(D-) V | eq. V | err mV "
             "| dV mV | dV eq. mV | e - e(150,150) mV |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        tracking = "%.3f" % ((track.delta_error(row) - e_zero) * 1e3) if zero else "n/a"
        lines.append("| %g | %g | %.5f | %.5f | %.3f | %.5f | %.5f | %.3f | %.3f | %.3f | %s |" % (
            row["c_dp"], row["c_dn"], row["v_p"], row["ideal_p"], (row["v_p"] - row["ideal_p"]) * 1e3,
            row["v_n"], row["ideal_n"], (row["v_n"] - row["ideal_n"]) * 1e3,
            (row["v_n"] - row["v_p"]) * 1e3, (row["ideal_n"] - row["ideal_p"]) * 1e3, tracking))
    return "\n".join(lines)


def main(arguments):
    folder = Path(arguments[0]) if arguments else RUN
    try:
        rows, node = read_run(folder)
    except RunError as error:
        print("demo: %s" % error, file=sys.stderr)
        return 1
    print("Gabdiv channel on transistors (schematic), tt, 3.3 V, 27 C, trim code 0")
    print("node capacitance: CREF %.3f pF, DP %.3f pF, DN %.3f pF"
          % (node["cref"] * 1e12, node["dp"] * 1e12, node["dn"] * 1e12))
    print(table(rows))
    print("worst |output - equation| %.3f mV" % (track.abs_error_max(rows) * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
