import pytest

from gabdiv import track


def row(c_dp, c_dn, error_p, error_n):
    return {"c_dp": c_dp, "c_dn": c_dn, "v_p": 1.5 + error_p, "v_n": 1.4 + error_n,
            "ideal_p": 1.5, "ideal_n": 1.4}


def test_abs_error_picks_the_worst_in_either_order():
    small, large = row(50, 250, 1e-3, -2e-3), row(250, 50, -5e-3, 0.5e-3)
    assert track.abs_error_max([small, large]) == pytest.approx(5e-3)
    assert track.abs_error_max([large, small]) == pytest.approx(5e-3)


def test_abs_error_counts_the_n_side():
    assert track.abs_error_max([row(50, 250, 0.0, -3e-3)]) == pytest.approx(3e-3)


def test_tracking_subtracts_the_zero_point():
    zero = row(150, 150, 2e-3, 3e-3)
    # dV errors: zero +1 mV, a +1.5 mV, b -0.4 mV, so the worst is 1.4 mV from b
    a = row(50, 250, 0.0, 1.5e-3)
    b = row(250, 50, 0.4e-3, 0.0)
    assert track.tracking_error_max([zero, a, b]) == pytest.approx(1.4e-3)
    assert track.tracking_error_max([b, a, zero]) == pytest.approx(1.4e-3)


def test_tracking_sign_of_delta():
    # V(D-) high by 1 mV gives +1 mV of dV error, V(D+) high by 1 mV gives -1 mV
    assert track.delta_error(row(50, 250, 0.0, 1e-3)) == pytest.approx(1e-3)
    assert track.delta_error(row(50, 250, 1e-3, 0.0)) == pytest.approx(-1e-3)


def test_tracking_needs_the_zero_point_once():
    with pytest.raises(ValueError):
        track.tracking_error_max([row(50, 250, 0, 0)])
    with pytest.raises(ValueError):
        track.tracking_error_max([row(150, 150, 0, 0), row(150, 150, 0, 0)])


def test_no_points_fails():
    with pytest.raises(ValueError):
        track.abs_error_max([])


def test_node_capacitance_from_charge():
    # CREF falls 1.1 V and its source takes back 1.65 pC: the pin holds 1.5 pF
    node = track.charge_to_capacitance({"q_cref": 1.65e-12, "q_dp": -0.9e-12, "q_dn": -1.8e-12},
                                       vrefh=2.5, vrefl=0.5, v_zero=1.4)
    assert node["cref"] == pytest.approx(1.5e-12)
    assert node["dp"] == pytest.approx(1.0e-12)
    assert node["dn"] == pytest.approx(2.0e-12)


def test_node_capacitance_of_wrong_sign_fails():
    with pytest.raises(Exception):
        track.charge_to_capacitance({"q_cref": -1.65e-12, "q_dp": -0.9e-12, "q_dn": -1.8e-12},
                                    vrefh=2.5, vrefl=0.5, v_zero=1.4)
