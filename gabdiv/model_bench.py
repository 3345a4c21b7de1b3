"""Model bench: the model's parameters from block runs at the corner, and its dV against the
transistor channel at five sensor values."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import dnl, model, spice, track

POINTS = [(50, 250), (100, 200), (150, 150), (200, 100), (250, 50)]
PARAMETER_FILE = "model_parameters.json"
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


def parameters(corner, node_charge, closing, hold, buffer, noise, trim):
    return model.Parameters(
        corner=corner.name,
        temp=corner.temp,
        vrefh=corner.vrefh,
        vrefl=corner.vrefl,
        node_charge=node_charge,
        trim=trim,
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


def compare(parameters, measured):
    """Rows of the model beside the transistors at each point, in volts."""
    rows = []
    for (c_dp, c_dn), (v_p, v_n) in zip(POINTS, measured):
        side_p = model.side_output(parameters, c_dp * 1e-12, "p")
        side_n = model.side_output(parameters, c_dn * 1e-12, "n")
        rows.append({"c_dp": c_dp, "c_dn": c_dn, "v_p": v_p, "v_n": v_n,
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
    with ThreadPoolExecutor(max_workers=track.jobs()) as pool:
        point_jobs = [pool.submit(track.run_point, corner, c_dp, c_dn) for c_dp, c_dn in POINTS]
        node_job = pool.submit(track.node_capacitance, corner)
        closing_job = pool.submit(block_run, corner, "closing", "closing.sp", CLOSING)
        hold_job = pool.submit(block_run, corner, "sh_step", "sh_step.sp", HOLD)
        buffer_job = pool.submit(block_run, corner, "buf_ac", "buf_ac.sp", BUFFER)
        noise_job = pool.submit(block_run, corner, "noise", "noise.sp", NOISE)
        trim_job = pool.submit(trim_caps, corner)
        node, node_charge, closure = node_job.result()
        closing, hold, buffer, noise = (closing_job.result(), hold_job.result(), buffer_job.result(),
                                        noise_job.result())
        found = parameters(corner, node_charge, closing, hold, buffer, noise, trim_job.result())
        measured = [job.result() for job in point_jobs]
    (corner.folder / PARAMETER_FILE).write_text(found.to_json() + "\n")

    rows = compare(found, measured)
    with open(corner.folder / "model.csv", "w") as table:
        table.write("c_dp_pf,c_dn_pf,v_p,v_n,model_p,model_n,divided_p,divided_n,held_p,held_n\n")
        for row in rows:
            table.write("%g,%g,%s\n" % (row["c_dp"], row["c_dn"], ",".join(
                "%.9f" % row[key] for key in ["v_p", "v_n", "model_p", "model_n", "divided_p", "divided_n",
                                              "held_p", "held_n"])))
    for row in rows:
        print("C_D+ %3g pF, C_D- %3g pF: dV transistors %9.4f mV, model %9.4f mV, V(D+) off by %+.4f mV, "
              "V(D-) by %+.4f mV" % (row["c_dp"], row["c_dn"], (row["v_n"] - row["v_p"]) * 1e3,
                                    (row["model_n"] - row["model_p"]) * 1e3, (row["model_p"] - row["v_p"]) * 1e3,
                                    (row["model_n"] - row["v_n"]) * 1e3), file=sys.stderr)

    v_mid, error_mid = model.follower_mid_point(found)
    print("dev_max_mv = %.4f" % (dv_deviation_max(rows) * 1e3))
    print("out_dev_max_mv = %.4f" % (output_deviation_max(rows) * 1e3))
    print("cnode_cref_pf = %.4f" % (node["cref"] * 1e12))
    print("cnode_dp_pf = %.4f" % (node["dp"] * 1e12))
    print("cnode_dn_pf = %.4f" % (node["dn"] * 1e12))
    for pin in track.PINS:
        print("nodecap_closure_%s_fc = %.4f" % (pin, closure[pin] * 1e15))
    for name in CLOSING:
        print("%s = %.4f" % (name, closing[name]))
    for name in HOLD:
        print("%s = %.5g" % (name, hold[name]))
    for name in BUFFER:
        print("%s = %.5g" % (name, buffer[name]))
    print("offset_uv = %.4f" % (model.follower_offset(v_mid, error_mid, found.a0) * 1e6))
    print("buffer_noise_uv = %.4f" % (found.buffer_noise * 1e6))
    print("noise_uv = %.4f" % (model.noise_rms(found.temp, found.c_hold, found.buffer_noise) * 1e6))
    print("trim_lsb_ff = %.4f" % ((found.trim[63][0] - found.trim[0][0]) / 63 * 1e15))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
