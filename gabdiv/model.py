"""Charge-balance model of the Gabdiv channel, each parameter taken from a block run."""

import json
import math
from dataclasses import asdict, dataclass

from .equation import C_COUPLING, C_REF

K_BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# extrapolation allowed past the ends of a measured curve
REACH_V = 0.15


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block-run results at one corner, in SI units. Curves are lists of (volts, value)."""

    corner: str
    temp: float
    vrefh: float
    vrefl: float
    node_charge: dict
    trim: dict
    trim_level: float
    trim_shape: dict
    closing_s2: list
    closing_s4: list
    residue_s1: float
    residue_s3: float
    residue_s5: float
    hold_step: list
    hold_leak: list
    c_hold: float
    hold_to_read: float
    a0: float
    cmrr: float
    follower_error: list
    buffer_noise: float

    def to_json(self):
        data = asdict(self)
        data["trim"] = {str(code): pair for code, pair in self.trim.items()}
        data["trim_shape"] = {side: {str(weight): curve for weight, curve in bits.items()}
                              for side, bits in self.trim_shape.items()}
        return json.dumps(data, indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            data["trim"] = {int(code): tuple(pair) for code, pair in data["trim"].items()}
            data["trim_shape"] = {side: {int(weight): [tuple(point) for point in curve]
                                         for weight, curve in data["trim_shape"][side].items()}
                                  for side in ("p", "n")}
            return cls(**data)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError("model parameters are incomplete or garbled: %s" % error) from None


# curves

def piecewise_linear(points, x):
    """Straight lines between measured points, and the end segments a little beyond them."""
    points = sorted(points)
    if len(points) < 2:
        raise ModelError("a curve needs two points")
    if not points[0][0] - REACH_V <= x <= points[-1][0] + REACH_V:
        raise ModelError("%.4g V is outside the measured %.4g V to %.4g V" % (x, points[0][0], points[-1][0]))
    for index in range(1, len(points)):
        (x0, y0), (x1, y1) = points[index - 1], points[index]
        if x <= x1 or index == len(points) - 1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def integral(points, start, stop):
    """Integral from start to stop of the straight lines between measured points."""
    if stop < start:
        return -integral(points, stop, start)
    knots = [start] + [x for x, _ in sorted(points) if start < x < stop] + [stop]
    return sum((x1 - x0) * (piecewise_linear(points, x0) + piecewise_linear(points, x1)) / 2
               for x0, x1 in zip(knots, knots[1:]))


def parabola_through(points, x):
    """Value at x of the parabola through three measured points."""
    if len(points) != 3:
        raise ModelError("a parabola needs three points")
    low, high = min(p[0] for p in points), max(p[0] for p in points)
    if not low - REACH_V <= x <= high + REACH_V:
        raise ModelError("%.4g V is outside the measured %.4g V to %.4g V" % (x, low, high))
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        term = yi
        for j, (xj, _) in enumerate(points):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


# the division

def charge_left_after_division(v, c_ref, c_sensor, node_ref, node_sensor, closing, q_s1, q_open_sensor,
                               vrefh, vrefl, trim_shape=()):
    """C_ref (V - Vrefh) + Q_node,R(V) + C_X (V - Vrefl) + Q_trim(V) + Q_node,X(V) + q_close(V) - q_S1 - q_open.

    Charge is conserved from the openings of S1 and S3 (S5) to the end of the division, so this is
    zero at the divided voltage. node_ref and node_sensor are the on-chip charges from each pin's
    reset level, and closing is the charge that S2 (S4) takes from the joined node as it closes.
    trim_shape holds, for each active trim bit, its capacitance less that at the trim table's level,
    whose integral from Vrefl is Q_trim."""
    return (c_ref * (v - vrefh) + piecewise_linear(node_ref, v)
            + c_sensor * (v - vrefl) + sum(integral(curve, vrefl, v) for curve in trim_shape)
            + piecewise_linear(node_sensor, v)
            + parabola_through(closing, v) - q_s1 - q_open_sensor)


def divided_voltage(c_ref, c_sensor, node_ref, node_sensor, closing, q_s1, q_open_sensor, vrefh, vrefl,
                    trim_shape=()):
    """The voltage at which the charge balance closes, by bisection over the measured range."""
    curves = [node_ref, node_sensor, closing]
    low = max(vrefl, max(min(x for x, _ in points) for points in curves) - REACH_V)
    high = min(vrefh, min(max(x for x, _ in points) for points in curves) + REACH_V)

    def balance(v):
        return charge_left_after_division(v, c_ref, c_sensor, node_ref, node_sensor, closing, q_s1,
                                          q_open_sensor, vrefh, vrefl, trim_shape)

    if not balance(low) < 0 < balance(high):
        raise ModelError("the divided voltage is outside the measured %.4g V to %.4g V" % (low, high))
    for _ in range(60):
        middle = (low + high) / 2
        if balance(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def sensor_capacitance(c_d, trim_pair, trim_zero_pair, side):
    """C_X = C_D + C_DP + C_trim,X(code) - C_trim,X(0): the pin's code-0 trim is in its node charge."""
    index = 0 if side == "p" else 1
    return c_d + C_COUPLING + trim_pair[index] - trim_zero_pair[index]


# sample-and-hold and follower

def held_voltage(v_in, hold_step):
    """V_held = V_in + step(V_in), the step being held minus input over the division range."""
    return v_in + parabola_through(hold_step, v_in)


def droop_until_read(v_held, hold_leak, c_hold, hold_to_read):
    """dV = I_leak(V) t_read / C_H, the leak counted positive into the hold node."""
    return piecewise_linear(hold_leak, v_held) * hold_to_read / c_hold


def follower_output(v_in, a0, cmrr, v_offset, v_mid):
    """V_out = A0 / (1 + A0) (V_in + V_os + (V_in - V_mid) / CMRR)."""
    return a0 / (1 + a0) * (v_in + v_offset + (v_in - v_mid) / cmrr)


def follower_offset(v_mid, error_mid, a0):
    """V_os that gives the measured follower error V_out - V_in at V_mid."""
    return (v_mid + error_mid) * (1 + a0) / a0 - v_mid


def noise_rms(temp, c_hold, buffer_noise):
    """v_n = sqrt(kT / C_H + v_buffer^2)."""
    return math.sqrt(K_BOLTZMANN * (temp + KELVIN) / c_hold + buffer_noise ** 2)


# the channel

def follower_mid_point(parameters):
    errors = sorted(parameters.follower_error)
    return errors[len(errors) // 2]


def trim_pair(parameters, code):
    if code not in parameters.trim:
        raise ModelError("trim code %d was not measured" % code)
    return parameters.trim[code]


def trim_shape(parameters, code, side):
    """C_bit(V) - C_bit(level) of each bit that the code turns on at this side. The sign puts the
    magnitude on DP for a positive code and on DN for a negative one."""
    if code == 0 or (code > 0) != (side == "p"):
        return []
    curves = []
    for bit in range(6):
        weight = 1 << bit
        if abs(code) & weight:
            measured = parameters.trim_shape[side].get(weight)
            if measured is None:
                raise ModelError("the trim bit of weight %d was not measured over the range" % weight)
            at_level = piecewise_linear(measured, parameters.trim_level)
            curves.append([(v, c - at_level) for v, c in measured])
    return curves


def side_output(parameters, c_d, side, code=0, c_ref=C_REF):
    """Buffered held output of one side, with each step of the cycle kept for the record."""
    p = parameters
    node_sensor = p.node_charge["dp" if side == "p" else "dn"]
    closing = p.closing_s2 if side == "p" else p.closing_s4
    q_open = p.residue_s3 if side == "p" else p.residue_s5
    c_sensor = sensor_capacitance(c_d, trim_pair(p, code), trim_pair(p, 0), side)
    divided = divided_voltage(c_ref, c_sensor, p.node_charge["cref"], node_sensor, closing, p.residue_s1,
                              q_open, p.vrefh, p.vrefl, trim_shape(p, code, side))
    held = held_voltage(divided, p.hold_step)
    drooped = held + droop_until_read(held, p.hold_leak, p.c_hold, p.hold_to_read)
    v_mid, error_mid = follower_mid_point(p)
    offset = follower_offset(v_mid, error_mid, p.a0)
    output = follower_output(drooped, p.a0, p.cmrr, offset, v_mid)
    return {"divided": divided, "held": held, "drooped": drooped, "output": output}


def outputs(parameters, c_dp, c_dn, code=0, c_ref=C_REF):
    """V(D+) and V(D-) at the ADC, sensor values in farad."""
    return (side_output(parameters, c_dp, "p", code, c_ref)["output"],
            side_output(parameters, c_dn, "n", code, c_ref)["output"])


def delta_v(parameters, c_dp, c_dn, code=0, c_ref=C_REF):
    """dV = V(D-) - V(D+)."""
    v_p, v_n = outputs(parameters, c_dp, c_dn, code, c_ref)
    return v_n - v_p


def deviation_max(model_rows, transistor_rows):
    """Worst |dV model - dV transistors| over rows of (C_D+, C_D-, V(D+), V(D-)) for the same points."""
    if not model_rows or len(model_rows) != len(transistor_rows):
        raise ModelError("the model and the transistors must cover the same points")
    worst = 0.0
    for model_row, transistor_row in zip(model_rows, transistor_rows):
        if model_row[:2] != transistor_row[:2]:
            raise ModelError("point %s against %s" % (model_row[:2], transistor_row[:2]))
        model_dv = model_row[3] - model_row[2]
        transistor_dv = transistor_row[3] - transistor_row[2]
        worst = max(worst, abs(model_dv - transistor_dv))
    return worst
