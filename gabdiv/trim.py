"""Production zero trim: measured sensitivity, computed code, one refinement step."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import spice, track

PROBE = 32
CODE_MAX = 63
IMBALANCES_PF = [-12, -8, 0, 8, 12]
ZERO_PF = 150.0


def clip(code):
    return max(-CODE_MAX, min(CODE_MAX, int(code)))


def sign(value):
    return 1 if value >= 0 else -1


def zero_trim(measure):
    """Find the trim code that nulls dV at zero pressure.

    measure(code) returns dV in volts with the signed trim code applied (positive codes trim DP).
    The sensitivity is measured with a probe code on the side that opposes the offset, so the
    procedure holds whatever the unit capacitor's corner or mismatch.
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = measure(code)
        return seen[code]

    offset = at(0)
    probe = -PROBE if offset > 0 else PROBE
    step = (at(probe) - offset) / probe
    if step == 0:
        raise ValueError("the probe code did not move dV")
    code = clip(round(-offset / step))
    residual = at(code)

    # the neighbour on the other side of zero
    neighbour = clip(code - sign(residual) * sign(step))
    if abs(at(neighbour)) < abs(residual):
        code, residual = neighbour, at(neighbour)
    return {"code": code, "residual": residual, "offset": offset, "step": step,
            "runs": len(seen)}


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


def main():
    corner = spice.Corner.from_environment()
    with ThreadPoolExecutor(max_workers=min(track.jobs(), len(IMBALANCES_PF))) as pool:
        jobs = [pool.submit(zero_trim, channel_measurement(corner, imbalance))
                for imbalance in IMBALANCES_PF]
        results = [job.result() for job in jobs]
    for imbalance, result in zip(IMBALANCES_PF, results):
        print("imbalance %+g pF: offset %.3f mV, step %.4f mV, code %+d, residual %.4f mV"
              % (imbalance, result["offset"] * 1e3, result["step"] * 1e3, result["code"],
                 result["residual"] * 1e3), file=sys.stderr)
    print("residual_max_mv = %.4f" % (residual_max(results) * 1e3))
    print("offset_before_max_mv = %.4f" % (offset_max(results) * 1e3))
    print("step_min_mv = %.4f" % (min(abs(result["step"]) for result in results) * 1e3))
    print("step_max_mv = %.4f" % (max(abs(result["step"]) for result in results) * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("trim: %s" % error, file=sys.stderr)
        sys.exit(1)
