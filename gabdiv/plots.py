"""Datasheet plots from the model records, the transistor track runs and the drawn core."""

import csv
import math
import sys
from pathlib import Path

from . import model, records, track
from .equation import ideal_outputs

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
TRACK_RUN = ROOT / "build" / "signoff" / "gabdiv" / "spec" / "track"
MODEL_RUN = ROOT / "build" / "records" / "model"
RECORDS = ROOT / "build" / "records"

SWEEP_TOTAL_PF = 300
SWEEP_PF = list(range(50, 251, 5))
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TRIM_COLUMNS = ["imbalance_pf", "residual_mv"]


class PlotError(ValueError):
    pass


# data

def read_table(path, columns):
    """Rows of a csv file as floats, every named column present and finite in every row."""
    path = Path(path)
    if not path.is_file():
        raise PlotError("%s is missing" % path)
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError("%s has no column %s" % (path, ", ".join(missing)))
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = {column: float(row[column]) for column in columns}
            except (TypeError, ValueError):
                raise PlotError("%s line %d is garbled" % (path, number)) from None
            if not all(math.isfinite(value) for value in values.values()):
                raise PlotError("%s line %d is not finite" % (path, number))
            rows.append(values)
    if not rows:
        raise PlotError("%s holds no rows" % path)
    return rows


def read_track(path):
    """Track-bench rows of a transistor run."""
    try:
        return track.read_table(path)
    except ValueError as error:
        raise PlotError(str(error)) from None


def on_sweep(rows):
    """The rows with C_D+ + C_D- = 300 pF, in rising C_D+, zero pressure among them."""
    chosen = sorted((row for row in rows if row["c_dp"] + row["c_dn"] == SWEEP_TOTAL_PF), key=lambda row: row["c_dp"])
    if not any((row["c_dp"], row["c_dn"]) == track.ZERO for row in chosen):
        raise PlotError("the sweep has no zero-pressure point")
    return chosen


def transistor_tracking(rows):
    """[(C_D+ in pF, tracking error in mV)] of a track run along the sweep."""
    chosen = on_sweep(rows)
    e_zero = track.delta_error([row for row in chosen if (row["c_dp"], row["c_dn"]) == track.ZERO][0])
    return [(row["c_dp"], (track.delta_error(row) - e_zero) * 1e3) for row in chosen]


def model_sweep(parameters, v_zero, values_pf=SWEEP_PF):
    """Model rows along the sweep with their tracking error, in the track bench's terms."""
    node = records.node_capacitance(parameters, v_zero)
    rows = []
    for c_dp in values_pf:
        c_dn = SWEEP_TOTAL_PF - c_dp
        v_p, v_n = model.outputs(parameters, c_dp * 1e-12, c_dn * 1e-12)
        ideal_p, ideal_n = ideal_outputs(c_dp * 1e-12, c_dn * 1e-12, node, parameters.vrefh, parameters.vrefl)
        rows.append({"c_dp": c_dp, "c_dn": c_dn, "v_p": v_p, "v_n": v_n, "ideal_p": ideal_p, "ideal_n": ideal_n})
    return records.tracking(rows)


def read_zero_trim(path):
    """[(imbalance in pF, residual in mV)] of a zero-trim record."""
    return [(row["imbalance_pf"], row["residual_mv"]) for row in read_table(path, TRIM_COLUMNS)]


def load():
    v_zero = records.zero_level()
    data = {"zero_trim_limit": records.limit("zero_trim"), "model": {}, "track": {}, "zero_trim": {}}
    for corner in records.CORNERS:
        parameters = records.load_parameters(records.parameter_file(MODEL_RUN, corner))
        try:
            data["model"][corner] = model_sweep(parameters, v_zero)
        except model.ModelError as error:
            raise PlotError("%s: %s" % (corner, error)) from None
        data["track"][corner] = read_track(TRACK_RUN / corner / "track.csv")
        transistor_tracking(data["track"][corner])
        data["zero_trim"][corner] = read_zero_trim(RECORDS / ("%s_zero_trim.csv" % corner))
    return data


# drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    pyplot.close(fig)
    print("wrote %s" % path)


def draw_outputs(data, path):
    pyplot = figure()
    fig, (levels, difference) = pyplot.subplots(1, 2, figsize=(6.4, 4.2))
    lines = data["model"]["tt"]
    points = on_sweep(data["track"]["tt"])
    x_line = [row["c_dp"] for row in lines]
    x_point = [row["c_dp"] for row in points]

    levels.plot(x_line, [row["v_p"] for row in lines], color="tab:blue", label="V(D+) model")
    levels.plot(x_line, [row["v_n"] for row in lines], color="tab:orange", label="V(D-) model")
    levels.plot(x_point, [row["v_p"] for row in points], "o", color="tab:blue", label="V(D+) transistors")
    levels.plot(x_point, [row["v_n"] for row in points], "s", color="tab:orange", label="V(D-) transistors")
    levels.set_ylabel("held output (V)")
    levels.legend(fontsize=7)

    difference.plot(x_line, [row["v_n"] - row["v_p"] for row in lines], color="tab:purple", label="model")
    difference.plot(x_point, [row["v_n"] - row["v_p"] for row in points], "o", color="tab:purple",
                    label="transistors")
    difference.set_ylabel("dV = V(D-) - V(D+) (V)")
    difference.legend(fontsize=7)

    for axes in (levels, difference):
        axes.set_xlabel("C_D+ (pF), C_D- = 300 pF - C_D+")
        axes.grid(alpha=0.3)
    save(pyplot, fig, path)


def draw_tracking(data, path):
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner in records.CORNERS:
        lines = data["model"][corner]
        points = transistor_tracking(data["track"][corner])
        axes.plot([row["c_dp"] for row in lines], [row["tracking"] * 1e3 for row in lines], color=COLOURS[corner],
                  label="%s model" % corner)
        axes.plot([x for x, _ in points], [y for _, y in points], "o", color=COLOURS[corner],
                  label="%s transistors" % corner)
    axes.set_xlabel("C_D+ (pF), C_D- = 300 pF - C_D+")
    axes.set_ylabel("tracking error (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(pyplot, fig, path)


def draw_zero_trim(data, path):
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner in records.CORNERS:
        points = data["zero_trim"][corner]
        axes.plot([x for x, _ in points], [y for _, y in points], ".", markersize=3, color=COLOURS[corner],
                  label=corner)
    bound = data["zero_trim_limit"]
    for level in (bound, -bound):
        axes.axhline(level, color="black", linestyle="--", linewidth=1)
    axes.text(-12, bound, "limit %.1f mV" % bound, va="bottom", fontsize=7)
    axes.set_xlabel("imbalance C_D+ - C_D- about 150 pF (pF)")
    axes.set_ylabel("dV after trim (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", markerscale=2)
    save(pyplot, fig, path)


def main():
    data = load()
    draw_outputs(data, DOC / "plot_outputs.png")
    draw_tracking(data, DOC / "plot_tracking.png")
    draw_zero_trim(data, DOC / "plot_zero_trim.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, records.RecordError, OSError) as error:
        print("plots: %s" % error, file=sys.stderr)
        sys.exit(1)
