"""Model bench: the model's parameters from block runs at the corner, and its dV against the
transistor channel at five sensor values."""

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import dnl, model, records, spice, track

POINTS = [(50, 250), (100, 200), (150, 150), (200, 100), (250, 50)]
# near the ends of the trim range on both halves, (C_D+, C_D-, code)
TRIMMED_POINTS = [(144, 156, 48), (158, 142, -63)]
PARAMETER_FILE = "model_parameters.json"
FIGURE_FILE = "model_figures.json"
LEVEL = re.compile(r"_(\d)v(\d\d)_")

CLOSING = ["q_close_s2_1v15_fc", "q_close_s2_1v50_fc", "q_close_s2_1v93_fc",
           "q_close_s4_1v15_fc", "q_close_s4_1v50_fc", "q_close_s4_1v93_fc", "q_s1_fc", "q_s3_fc", "q_s5_fc"]
HOLD = ["dv_1v15_mv", "dv_1v50_mv", "dv_1v93_mv", "leak_1v15_pa", "leak_1v50_pa", "leak_1v93_pa", "ch_pf",
        "hold_to_read_us"]
BUFFER = ["a0_db", "cmrr_db", "follower_1v15_uv", "follower_1v50_uv", "follower_1v93_uv"]
NOISE = ["buf_uv"]


def level(name):
    """The voltage that a figure's name carries, 1.15 V in q_close_s2_1v15_fc."""
    match = LEVEL.search(name)
    if not match:
        raise model.ModelError("%s names no level" % name)
    return int(match.group(1)) + int(match.group(2)) / 100


def curve(figures, names, scale):
    return sorted((level(name), figures[name] * scale) for name in names)


def block_run(corner, name, bench, expected):
    deck = spice.deck_text(corner, "gabdiv model block run: " + name, bench)
    return spice.run(corner, name, deck, expected, prefix="")


def trim_caps(corner):
    block_run(corner, "trim", "trim_dnl.sp", [])
    try:
        return dnl.signed_codes(dnl.read_caps(corner.folder / "trim" / dnl.CAPS_FILE))
    except dnl.TrimDataError as error:
        raise spice.SimulationError(str(error)) from None


def trim_shape(corner):
    block_run(corner, "trim_shape", "trim_shape.sp", [])
    try:
        return dnl.read_shape(corner.folder / "trim_shape" / dnl.SHAPE_FILE)
    except dnl.TrimDataError as error:
        raise spice.SimulationError(str(error)) from None


def parameters(corner, node_charge, closing, hold, buffer, noise, trim, shape):
    return model.Parameters(
        corner=corner.name,
        temp=corner.temp,
        vrefh=corner.vrefh,
        vrefl=corner.vrefl,
        node_charge=node_charge,
        trim=trim,
        trim_level=records.zero_level(),
        trim_shape=shape,
        closing_s2=curve(closing, CLOSING[0:3], 1e-15),
        closing_s4=curve(closing, CLOSING[3:6], 1e-15),
        residue_s1=closing["q_s1_fc"] * 1e-15,
        residue_s3=closing["q_s3_fc"] * 1e-15,
        residue_s5=closing["q_s5_fc"] * 1e-15,
        hold_step=curve(hold, HOLD[0:3], 1e-3),
        hold_leak=curve(hold, HOLD[3:6], 1e-12),
        c_hold=hold["ch_pf"] * 1e-12,
        hold_to_read=hold["hold_to_read_us"] * 1e-6,
        a0=10 ** (buffer["a0_db"] / 20),
        cmrr=10 ** (buffer["cmrr_db"] / 20),
        follower_error=curve(buffer, BUFFER[2:5], 1e-6),
        buffer_noise=noise["buf_uv"] * 1e-6,
    )


def compare(parameters, points, measured):
    """Rows of the model beside the transistors at each (C_D+, C_D-, code), in volts."""
    rows = []
    for (c_dp, c_dn, code), (v_p, v_n) in zip(points, measured):
        side_p = model.side_output(parameters, c_dp * 1e-12, "p", code)
        side_n = model.side_output(parameters, c_dn * 1e-12, "n", code)
        rows.append({"c_dp": c_dp, "c_dn": c_dn, "code": code, "v_p": v_p, "v_n": v_n,
                     "model_p": side_p["output"], "model_n": side_n["output"],
                     "divided_p": side_p["divided"], "divided_n": side_n["divided"],
                     "held_p": side_p["held"], "held_n": side_n["held"]})
    return rows


def output_deviation_max(rows):
    return max(max(abs(row["model_p"] - row["v_p"]), abs(row["model_n"] - row["v_n"])) for row in rows)


def dv_deviation_max(rows):
    return model.deviation_max([(r["c_dp"], r["c_dn"], r["model_p"], r["model_n"]) for r in rows],
                               [(r["c_dp"], r["c_dn"], r["v_p"], r["v_n"]) for r in rows])


def main():
    corner = spice.Corner.from_environment()
    points = [(c_dp, c_dn, 0) for c_dp, c_dn in POINTS] + TRIMMED_POINTS
    with ThreadPoolExecutor(max_workers=track.jobs()) as pool:
        point_jobs = [pool.submit(track.run_point, corner, c_dp, c_dn, code) for c_dp, c_dn, code in points]
        node_job = pool.submit(track.node_capacitance, corner)
        closing_job = pool.submit(block_run, corner, "closing", "closing.sp", CLOSING)
        hold_job = pool.submit(block_run, corner, "sh_step", "sh_step.sp", HOLD)
        buffer_job = pool.submit(block_run, corner, "buf_ac", "buf_ac.sp", BUFFER)
        noise_job = pool.submit(block_run, corner, "noise", "noise.sp", NOISE)
        trim_job = pool.submit(trim_caps, corner)
        shape_job = pool.submit(trim_shape, corner)
        node, node_charge, closure = node_job.result()
        closing, hold, buffer, noise = (closing_job.result(), hold_job.result(), buffer_job.result(),
                                        noise_job.result())
        found = parameters(corner, node_charge, closing, hold, buffer, noise, trim_job.result(),
                           shape_job.result())
        measured = [job.result() for job in point_jobs]
    (corner.folder / PARAMETER_FILE).write_text(found.to_json() + "\n")

    rows = compare(found, points, measured)
    plain = [row for row in rows if row["code"] == 0]
    trimmed = [row for row in rows if row["code"] != 0]
    with open(corner.folder / "model.csv", "w") as table:
        table.write("c_dp_pf,c_dn_pf,code,v_p,v_n,model_p,model_n,divided_p,divided_n,held_p,held_n\n")
        for row in rows:
            table.write("%g,%g,%d,%s\n" % (row["c_dp"], row["c_dn"], row["code"], ",".join(
                "%.9f" % row[key] for key in ["v_p", "v_n", "model_p", "model_n", "divided_p", "divided_n",
                                              "held_p", "held_n"])))
    for row in rows:
        print("C_D+ %3g pF, C_D- %3g pF, code %+3d: dV transistors %9.4f mV, model %9.4f mV, V(D+) off by "
              "%+.4f mV, V(D-) by %+.4f mV" % (row["c_dp"], row["c_dn"], row["code"], (row["v_n"] - row["v_p"]) * 1e3,
                                    (row["model_n"] - row["model_p"]) * 1e3, (row["model_p"] - row["v_p"]) * 1e3,
                                    (row["model_n"] - row["v_n"]) * 1e3), file=sys.stderr)

    v_mid, error_mid = model.follower_mid_point(found)
    figures = {"dev_max_mv": dv_deviation_max(plain) * 1e3,
               "out_dev_max_mv": output_deviation_max(plain) * 1e3,
               "trim_dev_max_mv": dv_deviation_max(trimmed) * 1e3}
    figures.update(("cnode_%s_pf" % pin, node[pin] * 1e12) for pin in track.PINS)
    figures.update(("nodecap_closure_%s_fc" % pin, closure[pin] * 1e15) for pin in track.PINS)
    figures.update((name, closing[name]) for name in CLOSING)
    figures.update((name, hold[name]) for name in HOLD)
    figures.update((name, buffer[name]) for name in BUFFER)
    figures.update({
        "offset_uv": model.follower_offset(v_mid, error_mid, found.a0) * 1e6,
        "buffer_noise_uv": found.buffer_noise * 1e6,
        "noise_uv": model.noise_rms(found.temp, found.c_hold, found.buffer_noise) * 1e6,
        "ktc_uv": model.noise_rms(found.temp, found.c_hold, 0.0) * 1e6,
        "trim_lsb_ff": (found.trim[63][0] - found.trim[0][0]) / 63 * 1e15,
    })
    (corner.folder / FIGURE_FILE).write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
