"""Track bench: held outputs of the whole channel over the sensor sweep against the equation."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import spice
from .equation import ideal_outputs

SENSOR_POINTS = [
    (50, 250), (100, 200), (150, 150), (200, 100), (250, 50),
    (50, 150), (250, 150), (150, 50), (150, 250),
]
ZERO = (150, 150)
# GABDIV_RELTOL tightens the tolerance for the convergence check
OPTIONS = ".options method=gear reltol=%s rshunt=1e12" % os.environ.get(
    "GABDIV_RELTOL", "1e-4")

# each output is read 2 us into its hold, phase N starting at 8 us
READ_P = 7.2e-6
READ_N = 15.2e-6

# zero-pressure level of the node-capacitance ramps, as set in its environment
V_ZERO = 1.4


def jobs(default=2):
    """Parallel ngspice runs of one bench. signoff runs corners and samples side by side, so a
    bench keeps to two unless GABDIV_JOBS says otherwise."""
    return max(1, int(os.environ.get("GABDIV_JOBS", default)))


def node_capacitance(corner, options=OPTIONS):
    deck = spice.deck_text(corner, "gabdiv node capacitance", """
.param v_zero=%g
%s
.tran 10n 6u
.control
set num_threads=1
save vpin_cref#branch vpin_dp#branch vpin_dn#branch
run
meas tran q_cref integ i(vpin_cref) from=0.3u to=1.9u
meas tran q_dp integ i(vpin_dp) from=2.3u to=3.9u
meas tran q_dn integ i(vpin_dn) from=4.3u to=5.9u
set numdgt=12
let result_q_cref = q_cref
let result_q_dp = q_dp
let result_q_dn = q_dn
print result_q_cref result_q_dp result_q_dn
.endc
""" % (V_ZERO, options), environment=("benches/nodecap.sp",))
    result = spice.run(corner, "nodecap", deck, ["q_cref", "q_dp", "q_dn"])
    return charge_to_capacitance(result, corner.vrefh, corner.vrefl, V_ZERO)


def charge_to_capacitance(charges, vrefh, vrefl, v_zero):
    """Pin capacitance from the charge its ramp source took: ngspice counts source current inward."""
    node = {
        "cref": -charges["q_cref"] / (v_zero - vrefh),
        "dp": -charges["q_dp"] / (v_zero - vrefl),
        "dn": -charges["q_dn"] / (v_zero - vrefl),
    }
    for pin, value in node.items():
        if not 0 < value < 100e-12:
            raise spice.SimulationError("node capacitance of %s is %.4g F, not plausible" % (pin, value))
    return node


def point_deck(corner, c_dp, c_dn, trim_code=0, options=OPTIONS):
    """One short cycle. The step is held to 10 ns: without that limit a trim point at ss_cold with
    the drawn core extracted stopped at the sampling edge with 'timestep too small'."""
    return spice.deck_text(corner, "gabdiv channel, C_D+ %g pF, C_D- %g pF" % (c_dp, c_dn), """
.param short=1 cdp=%gp cdn=%gp trim_code=%d
%s
.tran 20n 15.3u 0 10n
.control
set num_threads=1
save outp outn
run
%s
%s
set numdgt=12
print result_vp result_vn
.endc
""" % (c_dp, c_dn, trim_code, options, spice.read_at("outp", "vp", READ_P),
       spice.read_at("outn", "vn", READ_N)))


def run_point(corner, c_dp, c_dn, trim_code=0, options=OPTIONS, tag=""):
    name = "point_%g_%g_%d%s" % (c_dp, c_dn, trim_code, tag)
    result = spice.run(corner, name, point_deck(corner, c_dp, c_dn, trim_code, options), ["vp", "vn"])
    return result["vp"], result["vn"]


def sweep(corner, points=SENSOR_POINTS, options=OPTIONS, workers=None):
    """Node capacitance and every sensor point, in parallel runs of one thread each."""
    workers = workers or jobs()
    with ThreadPoolExecutor(max_workers=min(workers, len(points) + 1)) as pool:
        node_job = pool.submit(node_capacitance, corner, options)
        point_jobs = [pool.submit(run_point, corner, c_dp, c_dn, 0, options) for c_dp, c_dn in points]
        node = node_job.result()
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


def main():
    corner = spice.Corner.from_environment()
    node, rows = sweep(corner)
    zero = [row for row in rows if (row["c_dp"], row["c_dn"]) == ZERO][0]
    with open(corner.folder / "track.csv", "w") as table:
        table.write("c_dp_pf,c_dn_pf,v_p,v_n,ideal_p,ideal_n\n")
        for row in rows:
            table.write("%g,%g,%.9f,%.9f,%.9f,%.9f\n" % (row["c_dp"], row["c_dn"], row["v_p"],
                                                        row["v_n"], row["ideal_p"], row["ideal_n"]))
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
