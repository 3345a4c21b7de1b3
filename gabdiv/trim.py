"""Production zero trim: a probe at the predicted code, its secant, one refinement step."""

import csv
import math
import statistics
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

from . import spice, track
from .equation import NODE_NOMINAL, ideal_outputs

CODE_MAX = 63
UNIT = 0.25e-12
# A probe predicted closer to zero goes out to 32 codes. The secant, which is also the printed
# step, then spans the MSB and at least 20 mV, so the trim's DNL and the reading noise stay under
# 1 % of it, and the code is interpolated inside it, where the curvature moves it by under 0.3 code.
PROBE_MIN = 32
IMBALANCES_PF = [-12, -8, 0, 8, 12]
ZERO_PF = 150.0
TABLE = "trim.csv"
COLUMNS = ["imbalance_pf", "offset_mv", "probe", "step_mv", "code", "residual_mv"]
# one dV reading, sqrt 2 times the model's 56.8 uV rms of one output (an estimate)
READING_NOISE = 80e-6


def clip(code):
    return max(-CODE_MAX, min(CODE_MAX, int(code)))


def sign(value):
    return 1 if value >= 0 else -1


def nominal_step():
    """dV of one 0.25 pF unit on D+ at zero pressure, from the equation with the nominal C_ref and
    the datasheet's node capacitance."""
    zero = ZERO_PF * 1e-12
    return ideal_outputs(zero, zero, NODE_NOMINAL)[0] - ideal_outputs(zero + UNIT, zero, NODE_NOMINAL)[0]


def probe_code(offset):
    """The code that the nominal step predicts for an offset in volts, at least PROBE_MIN codes
    from zero on the side that opposes the offset."""
    predicted = clip(round(-offset / nominal_step()))
    if abs(predicted) < PROBE_MIN:
        return -PROBE_MIN if offset > 0 else PROBE_MIN
    return predicted


def readings_needed(tolerance, confidence=0.997, noise=READING_NOISE, compared=False):
    """Readings to average per code so that their mean lies within tolerance of the true dV at the
    two-sided confidence, or with compared, the difference of two such means.

    The printed residual sets the recommended count. The SoC subtracts it as the digital fine
    offset, so its error adds straight to the zero and should stay well below the trimmed zero's
    own drift (up to 86 uV from 27 C to 70 C). Within 50 uV at 99.7 % takes 23 readings. The
    neighbour decision needs fewer: a wrong pick costs the difference of the two residuals, and
    one that costs more than 0.1 mV is rarer than 0.15 % from 12 readings on. 23 readings at four
    codes are 92 cycles, under 5 ms at 50 us a cycle.
    """
    if not tolerance > 0 or not 0 < confidence < 1:
        raise ValueError("the tolerance must be above zero and the confidence between 0 and 1")
    z = statistics.NormalDist().inv_cdf((1 + confidence) / 2)
    spread = noise * (math.sqrt(2) if compared else 1.0)
    return max(1, math.ceil((z * spread / tolerance) ** 2))


RECOMMENDED_READINGS = readings_needed(50e-6)


def zero_trim(measure, readings=1):
    """Find the trim code that nulls dV at zero pressure.

    measure(code) returns one dV reading in volts with the signed trim code applied (positive codes
    trim DP), and the mean of `readings` of them is taken at each code. The probe goes to the code
    that the nominal step predicts and the code follows from the probe's own reading and the secant
    through codes 0 and probe. The extrapolation is then a few codes whatever the unit capacitor's
    corner or mismatch, so the neighbour test reaches the best code at the ends of the range too.
    """
    if readings < 1:
        raise ValueError("at least one reading a code is needed")
    seen = {}

    def at(code):
        if code not in seen:
            values = [measure(code) for _ in range(readings)]
            if not all(math.isfinite(value) for value in values):
                raise ValueError("dV at trim code %+d is not a number" % code)
            seen[code] = sum(values) / readings
        return seen[code]

    offset = at(0)
    probe = probe_code(offset)
    step = (at(probe) - offset) / probe
    if step < nominal_step() / 4:
        raise ValueError("the probe code %+d moved dV by %.4f mV, not a working trim"
                         % (probe, (at(probe) - offset) * 1e3))
    code = clip(round(probe - at(probe) / step))
    residual = at(code)

    # the neighbour on the other side of zero
    neighbour = clip(code - sign(residual))
    if abs(at(neighbour)) < abs(residual):
        code, residual = neighbour, at(neighbour)
    return {"code": code, "residual": residual, "offset": offset, "step": step, "probe": probe,
            "readings": readings, "runs": len(seen)}


def split(imbalance_pf):
    """C_D+ and C_D- for an imbalance C_D+ - C_D- split about zero pressure."""
    return ZERO_PF + imbalance_pf / 2.0, ZERO_PF - imbalance_pf / 2.0


def channel_measurement(corner, imbalance_pf):
    """dV of the transistor channel at one imbalance, as a function of the trim code."""
    c_dp, c_dn = split(imbalance_pf)

    def measure(code):
        v_p, v_n = track.run_point(corner, c_dp, c_dn, code, tag="_trim")
        return v_n - v_p

    return measure


def residual_max(results):
    """Worst |dV| after trim over the imbalances, in volts."""
    if not results:
        raise ValueError("no imbalances")
    return max(abs(result["residual"]) for result in results)


def offset_max(results):
    if not results:
        raise ValueError("no imbalances")
    return max(abs(result["offset"]) for result in results)


def write_table(path, results):
    """trim.csv: each imbalance with its offset, probe, step, code and residual."""
    with open(path, "w") as table:
        table.write(",".join(COLUMNS) + "\n")
        for imbalance, result in zip(IMBALANCES_PF, results):
            table.write("%g,%.6f,%d,%.6f,%d,%.6f\n" % (imbalance, result["offset"] * 1e3, result["probe"],
                                                      result["step"] * 1e3, result["code"], result["residual"] * 1e3))


def read_table(path):
    """The rows of a trim.csv, one for each imbalance of the bench, every value a number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != COLUMNS:
            raise ValueError("%s has columns %s, not %s" % (path, reader.fieldnames, COLUMNS))
        try:
            rows = [{column: float(line[column]) for column in COLUMNS} for line in reader]
        except (TypeError, ValueError):
            raise ValueError("%s is garbled" % path) from None
    if [row["imbalance_pf"] for row in rows] != IMBALANCES_PF:
        raise ValueError("%s does not hold the imbalances %s" % (path, IMBALANCES_PF))
    return rows


def summary(run_folder, record):
    """The record of a trim run over its corners and samples: each part's code and residual."""
    folders = sorted((Path(run_folder) / "spec" / "trim").iterdir())
    if not folders:
        raise ValueError("no runs under %s" % run_folder)
    from . import records  # records imports this module

    commit = records.commit_label()
    lines = ["# Zero trim on mismatch samples", "",
             "Made by `make trim-mismatch-ff` at commit %s, with every block extracted. The zero-trim "
             "procedure (one reading a code) runs on each part at each imbalance." % commit, "",
             "| part | imbalance (pF) | offset (mV) | probe | step (mV) | code | residual (mV) |",
             "|---|---|---|---|---|---|---|"]
    worst = (0.0, "")
    for folder in folders:
        for row in read_table(folder / TABLE):
            lines.append("| %s | %+g | %.3f | %+d | %.4f | %+d | %.4f |" % (
                folder.name, row["imbalance_pf"], row["offset_mv"], row["probe"], row["step_mv"],
                row["code"], row["residual_mv"]))
            if abs(row["residual_mv"]) > worst[0]:
                worst = (abs(row["residual_mv"]), "%s at %+g pF" % (folder.name, row["imbalance_pf"]))
    lines += ["", "The worst residual is %.4f mV, on %s; the specification allows 0.6 mV." % worst]
    Path(record).write_text("\n".join(lines) + "\n")


def main():
    corner = spice.Corner.from_environment()
    with ThreadPoolExecutor(max_workers=min(track.jobs(), len(IMBALANCES_PF))) as pool:
        jobs = [pool.submit(zero_trim, channel_measurement(corner, imbalance))
                for imbalance in IMBALANCES_PF]
        results = [job.result() for job in jobs]
    write_table(corner.folder / TABLE, results)
    for imbalance, result in zip(IMBALANCES_PF, results):
        print("imbalance %+g pF: offset %.3f mV, probe %+d, step %.4f mV, code %+d, residual %.4f mV"
              % (imbalance, result["offset"] * 1e3, result["probe"], result["step"] * 1e3, result["code"],
                 result["residual"] * 1e3), file=sys.stderr)
    print("residual_max_mv = %.4f" % (residual_max(results) * 1e3))
    print("offset_before_max_mv = %.4f" % (offset_max(results) * 1e3))
    print("step_min_mv = %.4f" % (min(abs(result["step"]) for result in results) * 1e3))
    print("step_max_mv = %.4f" % (max(abs(result["step"]) for result in results) * 1e3))


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--summary":
            summary(sys.argv[2], sys.argv[3])
        else:
            main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("trim: %s" % error, file=sys.stderr)
        sys.exit(1)
