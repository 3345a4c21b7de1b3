"""Trimmed zero over temperature: the zero trim at 27 C, and dV at zero pressure with its code at
0 C and 70 C.

As a command bench it runs one part, the corner or mismatch sample that signoff gives, and writes
drift.csv. With --summary RUN_FOLDER it writes the record of a run over its samples.
"""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import records, spice, track, trim

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "drift.md"
TABLE = "drift.csv"
TRIM_TEMP = 27
TEMPS = [0, 70]
IMBALANCES_PF = [-12, 0, 12]
COLUMNS = ["imbalance_pf", "code", "residual_27_mv"] + ["residual_%d_mv" % t for t in TEMPS]
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)


def at_temperature(corner, temp):
    """The corner's run with only its temperature changed; the seed and every model stay."""
    text = corner.header.read_text()
    if len(TEMP_LINE.findall(text)) != 1:
        raise ValueError("%s does not hold exactly one .temp line" % corner.header)
    header = corner.folder / ("header_%dC.spice" % temp)
    header.write_text(TEMP_LINE.sub(".temp %g" % temp, text))
    return spice.Corner(header, corner.netlist, corner.folder, "%s at %g C" % (corner.name, temp),
                        corner.vdd, corner.vrefh, corner.vrefl, temp)


def trim_and_read(corner, imbalance_pf):
    if abs(corner.temp - TRIM_TEMP) > 1e-9:
        raise ValueError("the trim is taken at %g C, not at %g C" % (TRIM_TEMP, corner.temp))
    result = trim.zero_trim(trim.channel_measurement(corner, imbalance_pf))
    c_dp, c_dn = trim.split(imbalance_pf)
    row = {"imbalance_pf": imbalance_pf, "code": result["code"], "residual_27_mv": result["residual"] * 1e3}
    for temp in TEMPS:
        v_p, v_n = track.run_point(at_temperature(corner, temp), c_dp, c_dn, result["code"], tag="_%dC" % temp)
        row["residual_%d_mv" % temp] = (v_n - v_p) * 1e3
    return row


def worst(rows):
    """Worst |residual| at any temperature, and worst |drift| from the 27 C residual, in mV."""
    if not rows:
        raise ValueError("no imbalances")
    residual = max(abs(row[column]) for row in rows for column in COLUMNS[2:])
    drift = max(abs(row["residual_%d_mv" % t] - row["residual_27_mv"]) for row in rows for t in TEMPS)
    return residual, drift


def main():
    corner = spice.Corner.from_environment()
    with ThreadPoolExecutor(max_workers=min(track.jobs(), len(IMBALANCES_PF))) as pool:
        rows = list(pool.map(lambda imbalance: trim_and_read(corner, imbalance), IMBALANCES_PF))
    with open(corner.folder / TABLE, "w", newline="") as table:
        writer = csv.DictWriter(table, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    residual, drift = worst(rows)
    print("residual_max_mv = %.4f" % residual)
    print("drift_max_uv = %.2f" % (drift * 1e3))


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    rows = []
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != COLUMNS:
            raise ValueError("%s has columns %s, not %s" % (path, reader.fieldnames, COLUMNS))
        for number, line in enumerate(reader, start=2):
            try:
                rows.append({column: float(line[column]) for column in COLUMNS})
            except (TypeError, ValueError):
                raise ValueError("%s line %d is garbled" % (path, number)) from None
    if len(rows) != len(IMBALANCES_PF):
        raise ValueError("%s holds %d imbalances, not %d" % (path, len(rows), len(IMBALANCES_PF)))
    return rows


def summary(run_folder, record=RECORD):
    folders = sorted((Path(run_folder) / "spec" / "drift").iterdir())
    if not folders:
        raise ValueError("no runs under %s" % run_folder)
    commit = records.commit_label()
    lines = ["# Trimmed zero over temperature", "",
             "Made by `make drift` at commit %s, with every block extracted. Each part is trimmed at "
             "27 C with the zero-trim procedure (one reading a code), and its dV at zero pressure is "
             "read with that code at 0 C and 70 C. The drift is the change from the 27 C residual, "
             "which is what stays once the SoC subtracts the residual that the procedure prints."
             % commit, "",
             "| part | imbalance (pF) | code | 27 C (mV) | 0 C (mV) | 70 C (mV) | drift 0 C (uV) | drift 70 C (uV) |",
             "|---|---|---|---|---|---|---|---|"]
    worst_residual = worst_drift = 0.0
    for folder in folders:
        rows = read_table(folder / TABLE)
        residual, drift = worst(rows)
        worst_residual, worst_drift = max(worst_residual, residual), max(worst_drift, drift)
        for row in rows:
            lines.append("| %s | %+g | %+d | %.3f | %.3f | %.3f | %+.1f | %+.1f |" % (
                folder.name, row["imbalance_pf"], row["code"], row["residual_27_mv"], row["residual_0_mv"],
                row["residual_70_mv"], (row["residual_0_mv"] - row["residual_27_mv"]) * 1e3,
                (row["residual_70_mv"] - row["residual_27_mv"]) * 1e3))
    lines += ["", "Over every part, the worst residual with the 27 C code is %.3f mV (the specification "
              "allows 0.6 mV), and the worst drift from the 27 C residual is %.1f uV." % (worst_residual, worst_drift * 1e3)]
    record.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--summary":
            summary(sys.argv[2])
        else:
            main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("drift: %s" % error, file=sys.stderr)
        sys.exit(1)
