"""Ratiometric evaluation of the held outputs, the SoC's computation that holds no C_ref."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import model, records, track
from .equation import C_COUPLING, C_REF, NODE_NOMINAL, ideal_outputs

# |q| of a parallel-plate pair about 150 pF whose larger plate reaches 250 pF
FULL_SCALE = 0.4
ZERO_PF = 150.0
C_A_NOMINAL = C_COUPLING + NODE_NOMINAL["dp"]
C_R_NOMINAL = C_REF + NODE_NOMINAL["cref"]
CREF_PERCENTS = [-5.0, -2.5, 0.0, 2.5, 5.0]
# u in steps of 0.05
PLATE_STEPS = range(-8, 9)
# the ideal columns of track.csv are printed to 1 nV
IDEAL_TOLERANCE = 2e-6


def finite(*values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def ratio(v, vrefh, vrefl):
    """r = (Vrefh - V) / (V - Vrefl), which is C_X / C_R for a voltage of the division equation."""
    if not finite(v, vrefh, vrefl):
        raise ValueError("a voltage is missing or not finite")
    if not vrefl < v < vrefh:
        raise ValueError("%.6g V is outside Vrefl %.6g V to Vrefh %.6g V" % (v, vrefl, vrefh))
    return (vrefh - v) / (v - vrefl)


def q(v_p, v_n, vrefh, vrefl, c_a, c_ref=C_REF):
    """q = (r- - r+) / (r- + r+ - 2 r_a), r_a = C_a / C_R, from V(D+) and V(D-).

    C_X of each side is C_D + C_a, so q is (C_D- - C_D+) / (C_D- + C_D+) exactly, and -u for a
    parallel-plate pair C+- = C0 / (1 -+ u). c_ref is C_R, the capacitance that the reference side
    holds. The nominal C_ref alone leaves out its pin's 1.31 pF, a 1 % error of r_a.
    """
    if not finite(c_a, c_ref) or c_a < 0 or c_ref <= 0:
        raise ValueError("C_a and C_R must be finite, C_a at least zero and C_R above it")
    r_p, r_n = ratio(v_p, vrefh, vrefl), ratio(v_n, vrefh, vrefl)
    denominator = r_n + r_p - 2 * c_a / c_ref
    if not denominator > 0:
        raise ValueError("the outputs hold less capacitance than C_a on both sides")
    return (r_n - r_p) / denominator


def ideal_q(c_dp, c_dn):
    """(C_D- - C_D+) / (C_D- + C_D+), what q measures."""
    if not finite(c_dp, c_dn) or c_dp <= 0 or c_dn <= 0:
        raise ValueError("sensor values must be finite and above zero")
    return (c_dn - c_dp) / (c_dn + c_dp)


def parallel_plate(u, c0=ZERO_PF * 1e-12):
    """C_D+ and C_D- of a differential parallel-plate pair, C+- = C0 / (1 -+ u)."""
    return c0 / (1 - u), c0 / (1 + u)


def percent(error):
    """An error of q in percent of full scale."""
    return error / FULL_SCALE * 100


def calibrated_error_max(points):
    """Worst |q + u| over (u, q) points of a parallel-plate pair after the zero at u = 0 and a
    full-scale gain at u = +0.4 are calibrated out."""
    found = dict(points)
    if 0.0 not in found or FULL_SCALE not in found:
        raise ValueError("the calibration needs q at u = 0 and u = %g" % FULL_SCALE)
    zero = found[0.0]
    gain = -FULL_SCALE / (found[FULL_SCALE] - zero)
    return max(abs((value - zero) * gain + u) for u, value in found.items())


# readers

def read_node(path):
    """{pin: farad} from a nodecap.csv, every pin present, finite and above zero."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    node = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = [column for column in ("pin", "c_pf") if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError("%s has no column %s" % (path, ", ".join(missing)))
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["c_pf"])
            except (TypeError, ValueError):
                raise ValueError("%s line %d is garbled" % (path, number)) from None
            if not math.isfinite(value) or value <= 0:
                raise ValueError("%s line %d is not a capacitance" % (path, number))
            node[line["pin"]] = value * 1e-12
    if set(node) != set(track.PINS):
        raise ValueError("%s holds pins %s, not %s" % (path, ", ".join(sorted(node)), ", ".join(track.PINS)))
    return node


def read_references(path):
    """Vrefh and Vrefl of a run, from the .param lines of the header that signoff writes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    text = path.read_text()
    values = []
    for name in ("vrefh", "vrefl"):
        found = re.findall(r"^\.param\s+%s\s*=\s*(\S+)\s*$" % name, text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ValueError("%s sets %s %d times" % (path, name, len(found)))
        try:
            values.append(float(found[0]))
        except ValueError:
            raise ValueError("%s: %s = %s is not a number" % (path, name, found[0])) from None
    vrefh, vrefl = values
    if not finite(vrefh, vrefl) or not vrefl < vrefh:
        raise ValueError("%s: Vrefh %s and Vrefl %s are not a reference pair" % (path, vrefh, vrefl))
    return vrefh, vrefl


def read_track_run(folder):
    """Rows of track.csv with the node capacitance and references of the same run. The table's
    ideal columns must follow from them, which catches files of two different runs."""
    folder = Path(folder)
    rows = track.read_table(folder / "track.csv")
    node = read_node(folder / "nodecap.csv")
    vrefh, vrefl = read_references(folder / "header.spice")
    for row in rows:
        ideal_p, ideal_n = ideal_outputs(row["c_dp"] * 1e-12, row["c_dn"] * 1e-12, node, vrefh, vrefl)
        if max(abs(ideal_p - row["ideal_p"]), abs(ideal_n - row["ideal_n"])) > IDEAL_TOLERANCE:
            raise ValueError("%s: the ideal outputs at %g/%g pF do not follow from nodecap.csv and the references"
                             % (folder, row["c_dp"], row["c_dn"]))
    return rows, node, (vrefh, vrefl)


# records

def track_rows(rows, node, vrefh, vrefl):
    """q of each sensor point from the transistor outputs, with the run's node capacitance and
    with the datasheet's, against the ideal q."""
    c_a = C_COUPLING + (node["dp"] + node["dn"]) / 2
    c_r = C_REF + node["cref"]
    found = []
    for row in rows:
        expected = ideal_q(row["c_dp"], row["c_dn"])
        run = q(row["v_p"], row["v_n"], vrefh, vrefl, c_a, c_r)
        sheet = q(row["v_p"], row["v_n"], vrefh, vrefl, C_A_NOMINAL, C_R_NOMINAL)
        found.append({"c_dp": row["c_dp"], "c_dn": row["c_dn"], "ideal": expected, "q": run,
                      "error": run - expected, "error_datasheet": sheet - expected})
    return found


def model_rows(parameters, node, percents=CREF_PERCENTS, values_pf=records.GRID_PF):
    """At each C_ref deviation: the worst q error over the sensor grid, how far q and dV move from
    their values at the nominal C_ref, and the worst error of a parallel-plate pair after its zero
    and full-scale gain are calibrated. q takes r_a from the node capacitance and the nominal
    C_ref, as the SoC does, and the pair is also shown with the datasheet's node capacitance."""
    c_a = C_COUPLING + (node["dp"] + node["dn"]) / 2
    c_r = C_REF + node["cref"]
    grid = [(c_dp, c_dn) for c_dp in values_pf for c_dn in values_pf]

    def grid_values(c_ref):
        outputs_p = records.side_outputs(parameters, values_pf, "p", c_ref=c_ref)
        outputs_n = records.side_outputs(parameters, values_pf, "n", c_ref=c_ref)
        return {(c_dp, c_dn): (q(outputs_p[c_dp], outputs_n[c_dn], parameters.vrefh, parameters.vrefl, c_a, c_r),
                               outputs_n[c_dn] - outputs_p[c_dp]) for c_dp, c_dn in grid}

    nominal = grid_values(C_REF)
    found = []
    for deviation in percents:
        c_ref = C_REF * (1 + deviation / 100)
        actual = grid_values(c_ref)
        errors = {point: actual[point][0] - ideal_q(*point) for point in grid}
        worst = max(grid, key=lambda point: abs(errors[point]))
        plate, plate_datasheet = [], []
        for step in PLATE_STEPS:
            u = step / 20
            c_dp, c_dn = parallel_plate(u)
            v_p, v_n = model.outputs(parameters, c_dp, c_dn, c_ref=c_ref)
            plate.append((u, q(v_p, v_n, parameters.vrefh, parameters.vrefl, c_a, c_r)))
            plate_datasheet.append((u, q(v_p, v_n, parameters.vrefh, parameters.vrefl, C_A_NOMINAL, C_R_NOMINAL)))
        found.append({"percent": deviation, "error": abs(errors[worst]), "c_dp": worst[0], "c_dn": worst[1],
                      "q_move": max(abs(actual[point][0] - nominal[point][0]) for point in grid),
                      "dv_move": max(abs(actual[point][1] - nominal[point][1]) for point in grid),
                      "plate_calibrated": calibrated_error_max(plate),
                      "plate_calibrated_datasheet": calibrated_error_max(plate_datasheet)})
    return found


def track_table(runs):
    lines = ["Made by `python3 -m gabdiv.ratio` (`make ratio`) from the track runs named below.", "",
             "q from the transistor outputs of the track bench against (C_D- - C_D+) / (C_D- + C_D+), in %% of "
             "full scale (|q| = %g). r_a takes the run's node capacitance, or the datasheet's (C_a = %.2f pF and "
             "C_R = %.2f pF)." % (FULL_SCALE, C_A_NOMINAL * 1e12, C_R_NOMINAL * 1e12), "",
             "| run | folder | extracted cells |", "|---|---|---|"]
    for name, folder, extracted, _ in runs:
        lines.append("| %s | %s | %s |" % (name, folder, ", ".join(extracted) or "none"))
    lines += ["", "| run | C_D+ (pF) | C_D- (pF) | ideal q | q | error (%) | error, datasheet C_a (%) |",
              "|---|---|---|---|---|---|---|"]
    for name, _, _, rows in runs:
        for row in rows:
            lines.append("| %s | %g | %g | %+.6f | %+.6f | %+.4f | %+.4f |" % (
                name, row["c_dp"], row["c_dn"], row["ideal"], row["q"], percent(row["error"]),
                percent(row["error_datasheet"])))
    lines += ["", "| run | worst error (%) | at C_D+/C_D- (pF) | worst, datasheet C_a (%) |", "|---|---|---|---|"]
    for name, _, _, rows in runs:
        worst = max(rows, key=lambda row: abs(row["error"]))
        lines.append("| %s | %.4f | %g/%g | %.4f |" % (
            name, percent(abs(worst["error"])), worst["c_dp"], worst["c_dn"],
            percent(max(abs(row["error_datasheet"]) for row in rows))))
    return "\n".join(lines) + "\n"


def model_table(run_folder, corners):
    lines = ["Made by `python3 -m gabdiv.ratio --model` (`make ratio`) from the model runs named below.", "",
             "q of the channel model over C_D+ and C_D- from 50 pF to 250 pF in 10 pF steps, with C_ref off "
             "its nominal %g pF, against (C_D- - C_D+) / (C_D- + C_D+), in %% of full scale (|q| = %g). "
             "r_a takes the node capacitance of the model parameters and the nominal C_ref. The parallel-plate "
             "columns give the worst error of C+- = 150 pF / (1 -+ u) over u from -0.4 to +0.4 after the zero "
             "and the full-scale gain are calibrated, with that r_a and with the datasheet's (C_a = %.2f pF, "
             "C_R = %.2f pF)." % (C_REF * 1e12, FULL_SCALE, C_A_NOMINAL * 1e12, C_R_NOMINAL * 1e12), "",
             "| corner | model parameters |", "|---|---|"]
    for corner, _ in corners:
        lines.append("| %s | %s |" % (corner, records.parameter_file(run_folder, corner)))
    lines += ["", "| corner | C_ref | worst q error (%) | at C_D+/C_D- (pF) | q moves (%) | dV moves (mV) "
              "| parallel plate, calibrated (%) | same, datasheet C_a (%) |", "|---|---|---|---|---|---|---|---|"]
    for corner, rows in corners:
        for row in rows:
            lines.append("| %s | %+.1f %% | %.4f | %g/%g | %.4f | %.3f | %.4f | %.4f |" % (
                corner, row["percent"], percent(row["error"]), row["c_dp"], row["c_dn"], percent(row["q_move"]),
                row["dv_move"] * 1e3, percent(row["plate_calibrated"]), percent(row["plate_calibrated_datasheet"])))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gabdiv.ratio")
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="track bench corner folders, or with --model one model bench run folder")
    parser.add_argument("--model", action="store_true")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    if arguments.model:
        if len(arguments.folders) != 1:
            raise ValueError("--model takes one run folder")
        v_zero = records.zero_level()
        corners = []
        for corner in records.CORNERS:
            parameters = records.load_parameters(records.parameter_file(arguments.folders[0], corner))
            if parameters.corner != corner:
                raise ValueError("the parameters of %s hold corner %s" % (corner, parameters.corner))
            node = records.node_capacitance(parameters, v_zero)
            corners.append((corner, model_rows(parameters, node)))
            for row in corners[-1][1]:
                print("%s, C_ref %+.1f %%: q error %.4f %%, q moves %.4f %%, dV moves %.3f mV, parallel plate "
                      "%.4f %% (datasheet C_a %.4f %%)" % (
                          corner, row["percent"], percent(row["error"]), percent(row["q_move"]),
                          row["dv_move"] * 1e3, percent(row["plate_calibrated"]),
                          percent(row["plate_calibrated_datasheet"])))
        text = model_table(arguments.folders[0], corners)
    else:
        runs = []
        for folder in arguments.folders:
            rows, node, (vrefh, vrefl) = read_track_run(folder)
            extracted = records.extracted_cells(Path(folder) / "cells.spice")
            found = track_rows(rows, node, vrefh, vrefl)
            runs.append((Path(folder).name, folder, extracted, found))
            worst = max(found, key=lambda row: abs(row["error"]))
            print("%s: worst q error %.4f %% of full scale at %g/%g pF" % (
                Path(folder).name, percent(abs(worst["error"])), worst["c_dp"], worst["c_dn"]))
        text = track_table(runs)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError) as error:
        print("ratio: %s" % error, file=sys.stderr)
        sys.exit(1)
