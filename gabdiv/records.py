"""Long records of the channel model at each corner, from the parameters of the model bench."""

import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import model, track, trim
from .equation import C_REF, ideal_outputs

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "benches" / "levels.sp"
LIMITS = ROOT / "signoff" / "gabdiv.limits.toml"
SUMMARY = ROOT / "doc" / "records.md"
RECORDS = ROOT / "build" / "records"
CORNERS = ["tt", "ss_cold", "ff_hot"]

GRID_PF = list(range(50, 251, 10))
IMBALANCE_TENTHS = range(-120, 121)
CREF_HALF_PERCENTS = range(-10, 11)
RESET_PIN = {"cref": "vrefh", "dp": "vrefl", "dn": "vrefl"}


class RecordError(ValueError):
    pass


# inputs

def zero_level(text=None):
    """The zero-pressure level in volts, from the bench file that holds it."""
    if text is None:
        text = LEVELS.read_text()
    match = re.search(r"^\.param\s+v_zero\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError("the zero-pressure level is not in %s" % LEVELS)
    return float(match.group(1))


def limit(name, text=None):
    """The max of a row of the specification limits."""
    if text is None:
        text = LIMITS.read_text()
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise RecordError("the limits hold no single row %s with a max" % name)
    return float(rows[0]["max"])


def parameter_file(run_folder, corner):
    return Path(run_folder) / "spec" / "model" / corner / "model_parameters.json"


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError("%s is missing" % path)
    try:
        parameters = model.Parameters.from_json(path.read_text())
    except model.ModelError as error:
        raise RecordError("%s: %s" % (path, error)) from None
    return parameters


# figures of the model bench's own run at each corner, with their heading in the records
BENCH_FIGURES = [
    ("dev_max_mv", "agreement, code 0 (mV)"), ("trim_dev_max_mv", "agreement, trimmed (mV)"),
    ("noise_uv", "noise (µV rms)"), ("ktc_uv", "kT/C_H (µV)"), ("ch_pf", "C_H (pF)"),
    ("a0_db", "A0 (dB)"), ("cmrr_db", "CMRR (dB)"), ("offset_uv", "follower offset (µV)"),
    ("trim_lsb_ff", "trim LSB (fF)"), ("q_close_s2_1v50_fc", "S2 closing at 1.5 V (fC)"),
    ("dv_1v50_mv", "S/H step at 1.5 V (mV)"),
]


def figure_file(run_folder, corner):
    return Path(run_folder) / "spec" / "model" / corner / "model_figures.json"


def load_figures(path):
    """The model bench's figures, each one present and finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError("%s is missing" % path)
    try:
        figures = json.loads(path.read_text())
        values = {name: float(figures[name]) for name, _ in BENCH_FIGURES}
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError("%s is incomplete or garbled: %s" % (path, error)) from None
    if not all(math.isfinite(value) for value in values.values()):
        raise RecordError("%s holds a figure that is not finite" % path)
    return values


def extracted_cells(path):
    """Cells that the run's netlist took from their layout, by the note signoff writes above each."""
    path = Path(path)
    if not path.is_file():
        raise RecordError("%s is missing" % path)
    text = path.read_text(errors="replace")
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not cells:
        raise RecordError("%s holds no cell" % path)
    return [cell for cell in cells if re.search(r"^\*\s*%s, extracted" % re.escape(cell), text, re.MULTILINE)]


def node_capacitance(parameters, v_zero):
    """C_node of each pin: its charge at the zero-pressure level over the swing from its reset level."""
    node = {}
    for pin, reference in RESET_PIN.items():
        v_reset = getattr(parameters, reference)
        swing = v_zero - v_reset
        charge = (model.piecewise_linear(parameters.node_charge[pin], v_zero)
                  - model.piecewise_linear(parameters.node_charge[pin], v_reset))
        node[pin] = charge / swing
    return node


# model over the sensor values

def side_outputs(parameters, values_pf, side, code=0, c_ref=C_REF):
    """{C_D in pF: output of one side}, so a grid needs each side once per sensor value."""
    return {value: model.side_output(parameters, value * 1e-12, side, code, c_ref)["output"]
            for value in values_pf}


def grid_rows(parameters, node, values_pf=GRID_PF):
    """Track-bench rows of the model over every pair of sensor values."""
    outputs_p = side_outputs(parameters, values_pf, "p")
    outputs_n = side_outputs(parameters, values_pf, "n")
    rows = []
    for c_dp in values_pf:
        for c_dn in values_pf:
            ideal_p, ideal_n = ideal_outputs(c_dp * 1e-12, c_dn * 1e-12, node, parameters.vrefh, parameters.vrefl)
            rows.append({"c_dp": c_dp, "c_dn": c_dn, "v_p": outputs_p[c_dp], "v_n": outputs_n[c_dn],
                         "ideal_p": ideal_p, "ideal_n": ideal_n})
    return rows


def tracking(rows, zero=track.ZERO):
    """Each row with its tracking error e - e(zero) in volts, as the track bench defines it."""
    reference = [row for row in rows if (row["c_dp"], row["c_dn"]) == zero]
    if len(reference) != 1:
        raise RecordError("the grid must hold the zero-pressure point exactly once")
    e_zero = track.delta_error(reference[0])
    return [dict(row, error=track.delta_error(row), tracking=track.delta_error(row) - e_zero) for row in rows]


def worst(rows, key):
    """The row of largest |row[key]|, the first one on a tie."""
    if not rows:
        raise RecordError("no rows")
    return max(rows, key=lambda row: abs(row[key]))


def zero_trim_rows(parameters, imbalances_pf):
    """The production trim on the model at each imbalance split about zero pressure."""
    rows = []
    for imbalance in imbalances_pf:
        c_dp, c_dn = trim.split(imbalance)

        def measure(code, c_dp=c_dp, c_dn=c_dn):
            return model.delta_v(parameters, c_dp * 1e-12, c_dn * 1e-12, code)

        result = trim.zero_trim(measure)
        rows.append({"imbalance": imbalance, "c_dp": c_dp, "c_dn": c_dn, **result})
    return rows


def cref_rows(parameters, percents, values_pf=GRID_PF):
    """Worst |dV(actual C_ref) - dV(nominal C_ref)| over the grid at each C_ref deviation."""
    nominal_p = side_outputs(parameters, values_pf, "p")
    nominal_n = side_outputs(parameters, values_pf, "n")
    rows = []
    for percent in percents:
        c_ref = C_REF * (1 + percent / 100)
        actual_p = side_outputs(parameters, values_pf, "p", c_ref=c_ref)
        actual_n = side_outputs(parameters, values_pf, "n", c_ref=c_ref)
        points = [{"c_dp": c_dp, "c_dn": c_dn,
                   "error": (actual_n[c_dn] - actual_p[c_dp]) - (nominal_n[c_dn] - nominal_p[c_dp])}
                  for c_dp in values_pf for c_dn in values_pf]
        point = worst(points, "error")
        rows.append({"percent": percent, "c_ref": c_ref, "error": abs(point["error"]),
                     "c_dp": point["c_dp"], "c_dn": point["c_dn"]})
    return rows


# one corner

def corner_record(parameters, v_zero, tracking_limit, zero_trim_limit):
    node = node_capacitance(parameters, v_zero)
    grid = tracking(grid_rows(parameters, node, GRID_PF))
    trimmed = zero_trim_rows(parameters, [tenths / 10 for tenths in IMBALANCE_TENTHS])
    cref = cref_rows(parameters, [half / 2 for half in CREF_HALF_PERCENTS], GRID_PF)
    grid_worst = worst(grid, "tracking")
    trim_worst = worst(trimmed, "residual")
    return {"corner": parameters.corner, "node": node, "grid": grid, "zero_trim": trimmed, "cref": cref,
            "tracking_worst": grid_worst, "zero_trim_worst": trim_worst,
            "tracking_pass": abs(grid_worst["tracking"]) * 1e3 <= tracking_limit,
            "zero_trim_pass": abs(trim_worst["residual"]) * 1e3 <= zero_trim_limit}


def write_tables(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = record["corner"]
    with open(folder / ("%s_tracking.csv" % corner), "w") as table:
        table.write("c_dp_pf,c_dn_pf,v_p,v_n,ideal_p,ideal_n,error_mv,tracking_mv\n")
        for row in record["grid"]:
            table.write("%g,%g,%.9f,%.9f,%.9f,%.9f,%.6f,%.6f\n" % (
                row["c_dp"], row["c_dn"], row["v_p"], row["v_n"], row["ideal_p"], row["ideal_n"],
                row["error"] * 1e3, row["tracking"] * 1e3))
    with open(folder / ("%s_zero_trim.csv" % corner), "w") as table:
        table.write("imbalance_pf,c_dp_pf,c_dn_pf,offset_mv,step_mv,code,residual_mv\n")
        for row in record["zero_trim"]:
            table.write("%.1f,%.2f,%.2f,%.6f,%.6f,%d,%.6f\n" % (
                row["imbalance"], row["c_dp"], row["c_dn"], row["offset"] * 1e3, row["step"] * 1e3,
                row["code"], row["residual"] * 1e3))
    with open(folder / ("%s_cref.csv" % corner), "w") as table:
        table.write("cref_percent,c_ref_pf,error_max_mv,c_dp_pf,c_dn_pf\n")
        for row in record["cref"]:
            table.write("%.1f,%.4f,%.6f,%g,%g\n" % (row["percent"], row["c_ref"] * 1e12, row["error"] * 1e3,
                                                    row["c_dp"], row["c_dn"]))


# summary

def source_state():
    """Short commit of the tree and whether its tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError("git cannot name the commit: %s" % error) from None
    return commit, bool(changes)


def commit_label():
    """The short commit that a record names, marked when the tracked files differ from it."""
    commit, dirty = source_state()
    return commit + (" with local changes" if dirty else "")


def verdict(passed):
    return "pass" if passed else "FAIL"


def cref_at(record, percent):
    rows = [row for row in record["cref"] if row["percent"] == percent]
    if len(rows) != 1:
        raise RecordError("no C_ref record at %+g %%" % percent)
    return rows[0]


def summary(records, sources, commit, dirty, tracking_limit, zero_trim_limit):
    lines = ["This file is generated by `make records` and must not be edited by hand.", "",
             "# Model records", "",
             "The channel model is evaluated at each corner with the parameters that the model bench "
             "measured in its block runs. The cells named below were extracted from their layout in those runs "
             "and the others were schematics. No simulation is run for the records themselves.", "",
             "| corner | model parameters | extracted cells | commit |", "|---|---|---|---|"]
    state = "%s, with tracked files changed" % commit if dirty else "%s, clean" % commit
    for record in records:
        source = sources[record["corner"]]
        lines.append("| %s | %s | %s | %s |" % (record["corner"], source["parameters"],
                                                ", ".join(source["extracted"]) or "none", state))

    lines += ["", "## Model bench", "",
              "Each corner's model bench compares the model with the transistor channel at five sensor values with "
              "trim code 0 and at two trimmed points (144/156 pF with code +48 and 158/142 pF with code -63), and "
              "prints the parameters of its block runs. The figures below are those of the runs named above.", "",
              "| figure | %s |" % " | ".join(record["corner"] for record in records),
              "|---|%s" % ("---|" * len(records))]
    for name, heading in BENCH_FIGURES:
        lines.append("| %s | %s |" % (heading, " | ".join("%.4g" % record["figures"][name] for record in records)))

    lines += ["", "## Tracking", "",
              "The tracking error is the dV error against the equation, less its error at 150/150 pF, over C_D+ "
              "and C_D- from 50 pF to 250 pF in 10 pF steps. The equation uses the node capacitance that the "
              "model parameters hold at the zero-pressure level. The limit is the tracking row, %.4g mV." %
              tracking_limit, "",
              "| corner | C_node,CREF (pF) | C_node,DP (pF) | C_node,DN (pF) | worst (mV) | C_D+ (pF) | C_D- (pF) "
              "| result |",
              "|---|---|---|---|---|---|---|---|"]
    for record in records:
        row, node = record["tracking_worst"], record["node"]
        lines.append("| %s | %.3f | %.3f | %.3f | %.4f | %g | %g | %s |" % (
            record["corner"], node["cref"] * 1e12, node["dp"] * 1e12, node["dn"] * 1e12,
            abs(row["tracking"]) * 1e3, row["c_dp"], row["c_dn"], verdict(record["tracking_pass"])))

    lines += ["", "## Zero trim", "",
              "The production trim procedure is applied to the model at each imbalance C_D+ - C_D- from -12 pF "
              "to +12 pF in 0.1 pF steps, split about 150 pF. The residual is |dV| at the code it chooses, "
              "against the zero_trim row, %.4g mV." % zero_trim_limit, "",
              "| corner | worst residual (mV) | imbalance (pF) | code | offset before trim (mV) | result |",
              "|---|---|---|---|---|---|"]
    for record in records:
        row = record["zero_trim_worst"]
        lines.append("| %s | %.4f | %+.1f | %+d | %.3f | %s |" % (
            record["corner"], abs(row["residual"]) * 1e3, row["imbalance"], row["code"], row["offset"] * 1e3,
            verdict(record["zero_trim_pass"])))

    lines += ["", "## Reference capacitor", "",
              "The error left when the equation keeps the nominal 125 pF while C_ref is off by a few percent is "
              "|dV(actual C_ref) - dV(125 pF)|, worst over the tracking grid. No row limits it.", "",
              "| C_ref | %s |" % " | ".join("%s (mV)" % record["corner"] for record in records),
              "|---|%s" % ("---|" * len(records))]
    for row in records[0]["cref"]:
        lines.append("| %+.1f %% | %s |" % (row["percent"], " | ".join(
            "%.3f" % (cref_at(record, row["percent"])["error"] * 1e3) for record in records)))

    failures = failure_lines(records, tracking_limit, zero_trim_limit)
    lines += ["", "## Result", ""]
    if failures:
        lines += ["These records miss their row's limit:", ""] + ["- " + line for line in failures]
    else:
        lines.append("Every record meets its row's limit.")
    return "\n".join(lines) + "\n"


def failure_lines(records, tracking_limit, zero_trim_limit):
    lines = []
    for record in records:
        if not record["tracking_pass"]:
            row = record["tracking_worst"]
            lines.append("tracking at %s: %.4f mV at C_D+ %g pF, C_D- %g pF, above %.4g mV" % (
                record["corner"], abs(row["tracking"]) * 1e3, row["c_dp"], row["c_dn"], tracking_limit))
        if not record["zero_trim_pass"]:
            row = record["zero_trim_worst"]
            lines.append("zero_trim at %s: %.4f mV at %+.1f pF, above %.4g mV" % (
                record["corner"], abs(row["residual"]) * 1e3, row["imbalance"], zero_trim_limit))
    return lines


def main(argv):
    if len(argv) != 1:
        raise RecordError("usage: python3 -m gabdiv.records RUN_FOLDER")
    run_folder = Path(argv[0])
    if SUMMARY.exists():
        SUMMARY.unlink()
    v_zero = zero_level()
    tracking_limit, zero_trim_limit = limit("tracking"), limit("zero_trim")

    parameters, sources = [], {}
    for corner in CORNERS:
        path = parameter_file(run_folder, corner)
        parameters.append(load_parameters(path))
        if parameters[-1].corner != corner:
            raise RecordError("%s holds corner %s" % (path, parameters[-1].corner))
        sources[corner] = {"parameters": str(path),
                           "extracted": extracted_cells(path.parent / "cells.spice"),
                           "figures": load_figures(figure_file(run_folder, corner))}

    records = []
    for found in parameters:
        try:
            record = corner_record(found, v_zero, tracking_limit, zero_trim_limit)
        except (model.ModelError, ValueError) as error:
            raise RecordError("%s: %s" % (found.corner, error)) from None
        record["figures"] = sources[found.corner]["figures"]
        write_tables(record, RECORDS)
        records.append(record)

    commit, dirty = source_state()
    SUMMARY.write_text(summary(records, sources, commit, dirty, tracking_limit, zero_trim_limit))
    for record in records:
        row, trimmed = record["tracking_worst"], record["zero_trim_worst"]
        print("%s: tracking %.4f mV at %g/%g pF, residual zero %.4f mV at %+.1f pF (code %+d), "
              "C_ref error %.3f mV at -5 %%, %.3f mV at +5 %%" % (
                  record["corner"], abs(row["tracking"]) * 1e3, row["c_dp"], row["c_dn"],
                  abs(trimmed["residual"]) * 1e3, trimmed["imbalance"], trimmed["code"],
                  cref_at(record, -5.0)["error"] * 1e3, cref_at(record, 5.0)["error"] * 1e3))
    failures = failure_lines(records, tracking_limit, zero_trim_limit)
    for line in failures:
        print("FAIL " + line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, OSError) as error:
        print("records: %s" % error, file=sys.stderr)
        sys.exit(1)
