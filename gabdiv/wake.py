"""Wake-up bench: a cycle started after EN rises against a cycle of the running channel."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import spice, track

# an imbalance, so that a gain error of the woken channel shows as well as an offset
POINT_PF = (100, 200)
WAKE_US = 10
WAKE_RESULTS = ["vp", "vn", "e_wake_nj", "e_cycle_nj", "asleep_na"]


def woken_deck(corner, c_dp, c_dn, params=None):
    settings = {"cdp": "%gp" % c_dp, "cdn": "%gp" % c_dn, "t_wake": "%gu" % WAKE_US}
    settings.update(params or {})
    return spice.deck_text(corner, "gabdiv cycle after a wake-up, C_D+ %g pF, C_D- %g pF" % (c_dp, c_dn),
                           "wake.sp", settings)


def run_woken(corner, name, c_dp, c_dn, params=None):
    return spice.run(corner, name, woken_deck(corner, c_dp, c_dn, params), WAKE_RESULTS)


def wake_error(steady, woken):
    """|dV woken - dV steady| in volts, each a (v_p, v_n) pair with dV = V(D-) - V(D+)."""
    for pair in (steady, woken):
        if len(pair) != 2:
            raise ValueError("a reading is a pair of outputs, not %r" % (pair,))
    return abs((woken[1] - woken[0]) - (steady[1] - steady[0]))


def main():
    corner = spice.Corner.from_environment()
    c_dp, c_dn = POINT_PF
    with ThreadPoolExecutor(max_workers=2) as pool:
        steady_job = pool.submit(track.run_point, corner, c_dp, c_dn)
        woken_job = pool.submit(run_woken, corner, "woken", c_dp, c_dn)
        steady = steady_job.result()
        woken = woken_job.result()
    error = wake_error(steady, (woken["vp"], woken["vn"]))
    print("wake_error_uv = %.3f" % (error * 1e6))
    print("dv_steady_mv = %.4f" % ((steady[1] - steady[0]) * 1e3))
    print("dv_woken_mv = %.4f" % ((woken["vn"] - woken["vp"]) * 1e3))
    print("e_wake_nj = %.4f" % woken["e_wake_nj"])
    print("e_cycle_nj = %.4f" % woken["e_cycle_nj"])
    print("asleep_na = %.4f" % woken["asleep_na"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("wake: %s" % error, file=sys.stderr)
        sys.exit(1)
