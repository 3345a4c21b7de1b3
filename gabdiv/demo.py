"""The channel at typical over a sensor sweep, with the equation beside it."""

import math
import os
import sys

from . import spice, track

LIMIT_PF = 1000.0
RANGE_PF = (50.0, 250.0)


def parse_value(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError("%r is not a number of pF" % text) from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError("%r pF: a sensor capacitance must be above zero" % text)
    if value > LIMIT_PF:
        raise ValueError("%r pF: a sensor capacitance above 1 nF is refused" % text)
    return value


def parse_points(arguments):
    """Sensor points given as C_D+,C_D- in pF; none gives the nine points of the track bench."""
    if not arguments:
        return list(track.SENSOR_POINTS), []
    points, warnings = [], []
    for argument in arguments:
        parts = argument.split(",")
        if len(parts) != 2:
            raise ValueError("%r: give a point as C_D+,C_D- in pF, for example 50,250" % argument)
        point = tuple(parse_value(part.strip()) for part in parts)
        for value in point:
            if not RANGE_PF[0] <= value <= RANGE_PF[1]:
                warnings.append("%g pF is outside the specified 50 pF to 250 pF" % value)
        points.append(point)
    return points, warnings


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
    try:
        points, warnings = parse_points(arguments)
    except ValueError as error:
        print("demo: %s" % error, file=sys.stderr)
        return 2
    for warning in warnings:
        print("demo: warning: %s" % warning, file=sys.stderr)
    corner = spice.Corner.typical(spice.ROOT / "build" / "demo")
    try:
        node, rows = track.sweep(corner, points, workers=track.jobs(os.cpu_count() or 1))
    except spice.SimulationError as error:
        print("demo: %s" % error, file=sys.stderr)
        return 1
    print("Gabdiv channel on transistors (schematic), tt, 3.3 V, 27 C, trim code 0")
    print("node capacitance: CREF %.3f pF, DP %.3f pF, DN %.3f pF"
          % (node["cref"] * 1e12, node["dp"] * 1e12, node["dn"] * 1e12))
    print(table(rows))
    if len(rows) > 1:
        print("worst |output - equation| %.3f mV" % (track.abs_error_max(rows) * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
