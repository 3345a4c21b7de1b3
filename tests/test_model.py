import math

import pytest

from gabdiv import dnl, model, model_bench
from gabdiv.equation import held_voltage


def linear_node(capacitance, reset):
    return [(v, capacitance * (v - reset)) for v in (reset, 1.0, 1.5, 2.0)]


def flat_bit(low=0.25e-12, high=0.25e-12):
    """A bit of 0.25 pF at the trim level, adding low below 1.0 V and high from 1.2 V up."""
    return [(0.5, low), (1.0, low), (1.2, high), (2.2, high)]


def ideal(**changes):
    """Parameters of a channel that follows the equation exactly."""
    values = dict(
        corner="tt", temp=27.0, vrefh=2.5, vrefl=0.5,
        node_charge={"cref": linear_node(0.3e-12, 2.5), "dp": linear_node(6e-12, 0.5),
                     "dn": linear_node(6e-12, 0.5)},
        trim={0: (1e-12, 1e-12), 1: (1.25e-12, 1e-12), -1: (1e-12, 1.25e-12)},
        trim_level=1.4, trim_shape={side: {1: flat_bit()} for side in ("p", "n")},
        closing_s2=[(1.15, 0.0), (1.5, 0.0), (1.93, 0.0)],
        closing_s4=[(1.15, 0.0), (1.5, 0.0), (1.93, 0.0)],
        residue_s1=0.0, residue_s3=0.0, residue_s5=0.0,
        hold_step=[(1.15, 0.0), (1.5, 0.0), (1.93, 0.0)],
        hold_leak=[(1.15, 0.0), (1.5, 0.0), (1.93, 0.0)],
        c_hold=5e-12, hold_to_read=2e-6, a0=1e12, cmrr=1e12,
        follower_error=[(1.15, 0.0), (1.5, 0.0), (1.93, 0.0)], buffer_noise=0.0)
    values.update(changes)
    return model.Parameters(**values)


def equation(c_d, node=6e-12):
    return held_voltage(125e-12 + 0.3e-12, c_d + 2e-12 + node)


def test_ideal_channel_follows_the_equation():
    v_p, v_n = model.outputs(ideal(), 50e-12, 250e-12)
    assert v_p == pytest.approx(equation(50e-12), abs=1e-9)
    assert v_n == pytest.approx(equation(250e-12), abs=1e-9)
    assert v_p == pytest.approx(1.8672, abs=1e-4)


def test_nonlinear_node_charge_is_read_at_the_divided_voltage():
    # 1 pF more above 1 V on DP moves V(D+) as 1 pF more of C_X would from 1 V on
    node = [(0.5, 0.0), (1.0, 3e-12), (2.0, 10e-12)]
    v_p = model.side_output(ideal(node_charge={**ideal().node_charge, "dp": node}), 150e-12, "p")["output"]
    expected = (2.5 * 125.3e-12 + 0.5 * 152e-12 - 3e-12 + 7e-12 * 1.0) / (125.3e-12 + 152e-12 + 7e-12)
    assert v_p == pytest.approx(expected, abs=1e-9)


def test_closing_charge_lowers_the_node():
    taken = 28.33e-15
    closing = [(1.15, taken), (1.5, taken), (1.93, taken)]
    v_p = model.side_output(ideal(closing_s2=closing), 150e-12, "p")["divided"]
    v_n = model.side_output(ideal(closing_s2=closing), 150e-12, "n")["divided"]
    assert v_p - v_n == pytest.approx(-taken / 283.3e-12, rel=1e-3)


def test_residues_raise_their_own_side():
    base = model.side_output(ideal(), 150e-12, "p")["divided"]
    raised = model.side_output(ideal(residue_s3=1e-15), 150e-12, "p")["divided"]
    other = model.side_output(ideal(residue_s5=1e-15), 150e-12, "p")["divided"]
    both = model.side_output(ideal(residue_s1=1e-15), 150e-12, "n")["divided"]
    assert raised - base == pytest.approx(1e-15 / 283.3e-12, rel=1e-3)
    assert other == base
    assert both - model.side_output(ideal(), 150e-12, "n")["divided"] == pytest.approx(raised - base)


def test_trim_adds_to_the_side_it_names():
    zero = model.delta_v(ideal(), 150e-12, 150e-12, 0)
    plus = model.delta_v(ideal(), 150e-12, 150e-12, 1)
    minus = model.delta_v(ideal(), 150e-12, 150e-12, -1)
    # more C on DP lowers V(D+), so dV = V(D-) - V(D+) rises
    assert zero == pytest.approx(0, abs=1e-12)
    assert plus > 0 > minus
    assert plus == pytest.approx(-minus, rel=1e-6)
    assert plus == pytest.approx(equation(150e-12) - equation(150.25e-12), rel=1e-3)


def test_trim_charge_over_the_swing():
    # 0.01 pF more below 1.0 V and 0.011 pF more by 1.2 V add 6.1 fC to the side that takes the code
    shape = {"p": {1: flat_bit(low=0.26e-12)}, "n": {1: flat_bit()}}
    base = model.side_output(ideal(), 150e-12, "p", 1)["divided"]
    shaped = model.side_output(ideal(trim_shape=shape), 150e-12, "p", 1)["divided"]
    total = 125e-12 + 0.3e-12 + 150e-12 + 2e-12 + 6e-12 + 0.25e-12
    assert shaped - base == pytest.approx(-(0.01e-12 * 0.5 + 0.01e-12 * 0.2 / 2) / total, rel=1e-3)

    # the other half and code 0 keep their charge
    assert model.side_output(ideal(trim_shape=shape), 150e-12, "n", -1)["divided"] == pytest.approx(
        model.side_output(ideal(), 150e-12, "n", -1)["divided"], abs=1e-12)
    assert model.side_output(ideal(trim_shape=shape), 150e-12, "p", -1)["divided"] == pytest.approx(
        model.side_output(ideal(), 150e-12, "p", -1)["divided"], abs=1e-12)


def test_unmeasured_trim_bit_fails():
    with pytest.raises(model.ModelError):
        model.delta_v(ideal(trim={0: (1e-12, 1e-12), 2: (1.5e-12, 1e-12)}), 150e-12, 150e-12, 2)


def test_integral_of_lines():
    line = [(0.0, 0.0), (1.0, 2.0), (2.0, 2.0)]
    assert model.integral(line, 0.0, 2.0) == pytest.approx(3.0)
    assert model.integral(line, 0.5, 1.5) == pytest.approx(1.75)
    assert model.integral(line, 1.5, 0.5) == pytest.approx(-1.75)


def test_unmeasured_trim_code_fails():
    with pytest.raises(model.ModelError):
        model.delta_v(ideal(), 150e-12, 150e-12, 5)


def test_hold_step_droop_and_follower():
    steps = [(1.15, 1e-4), (1.5, 2e-4), (1.93, 3e-4)]
    leak = [(1.15, 1e-12), (1.5, 1e-12), (1.93, 1e-12)]
    gain_only = [(v, -v / 1001) for v in (1.15, 1.5, 1.93)]
    side = model.side_output(ideal(hold_step=steps, hold_leak=leak, a0=1000.0, follower_error=gain_only),
                             150e-12, "p")
    assert side["held"] - side["divided"] == pytest.approx(model.parabola_through(steps, side["divided"]))
    assert side["drooped"] - side["held"] == pytest.approx(1e-12 * 2e-6 / 5e-12)
    assert side["output"] == pytest.approx(side["drooped"] * 1000 / 1001, rel=1e-9)


def test_follower_offset_reproduces_its_error():
    offset = model.follower_offset(1.5, 250e-6, 1e4)
    assert model.follower_output(1.5, 1e4, 1e12, offset, 1.5) - 1.5 == pytest.approx(250e-6, abs=1e-12)
    assert offset == pytest.approx(250e-6 + 1.50025 / 1e4, rel=1e-6)


def test_parabola_and_lines():
    points = [(1.0, 1.0), (2.0, 4.0), (3.0, 9.0)]
    assert model.parabola_through(points, 2.5) == pytest.approx(6.25)
    assert model.piecewise_linear(points, 2.5) == pytest.approx(6.5)
    assert model.piecewise_linear(list(reversed(points)), 1.5) == pytest.approx(2.5)
    assert model.piecewise_linear([list(point) for point in points], 3.1) == pytest.approx(9.5)
    with pytest.raises(model.ModelError):
        model.piecewise_linear(points, 3.5)
    with pytest.raises(model.ModelError):
        model.parabola_through(points[:2], 1.5)


def test_noise_known_answer():
    assert model.noise_rms(27.0, 5e-12, 0.0) == pytest.approx(28.78e-6, rel=1e-3)
    assert model.noise_rms(27.0, 5e-12, 40e-6) == pytest.approx(math.hypot(28.78e-6, 40e-6), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)])
def test_deviation_takes_the_worse_point(first, second):
    transistors = [(50, 250, 1.8, 1.2), (250, 50, 1.2, 1.8)]
    models = [(50, 250, 1.8, 1.2 + first), (250, 50, 1.2 - second, 1.8)]
    assert model.deviation_max(models, transistors) == pytest.approx(max(first, second))


def test_deviation_needs_the_same_points():
    with pytest.raises(model.ModelError):
        model.deviation_max([(50, 250, 1.8, 1.2)], [(250, 50, 1.2, 1.8)])
    with pytest.raises(model.ModelError):
        model.deviation_max([], [])


def test_parameters_round_trip_and_garbled_file():
    parameters = ideal()
    again = model.Parameters.from_json(parameters.to_json())
    assert again.trim == parameters.trim
    assert again.trim_shape == parameters.trim_shape
    with pytest.raises(model.ModelError):
        model.Parameters.from_json('{"corner": "tt"}')
    with pytest.raises(model.ModelError):
        model.Parameters.from_json("not json")


def test_level_from_a_figure_name():
    assert model_bench.level("q_close_s2_1v15_fc") == pytest.approx(1.15)
    assert model_bench.level("follower_1v93_uv") == pytest.approx(1.93)
    with pytest.raises(model.ModelError):
        model_bench.level("q_s1_fc")


def test_signed_trim_codes():
    caps = {(0, 0): (1, 1), (0, 3): (4, 1), (1, 0): (1.1, 1.1), (1, 3): (1, 4)}
    assert dnl.signed_codes(caps) == {0: (1, 1), 3: (4, 1), -3: (1, 4)}
    assert dnl.signed_trim(caps) == {0: 0, 3: 3, -3: -3}
