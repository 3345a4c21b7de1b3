import pytest

from gabdiv import spice, track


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


def nodecap_results(c_dp=6e-12):
    result = {"c_cref": 0.3e-12, "c_dp": c_dp, "c_dn": 6.1e-12,
              "v_cref_reset": 2.5, "v_dp_reset": 0.5, "v_dn_reset": 0.5}
    for pin, reset, capacitance in (("cref", 2.5, 0.3e-12), ("dp", 0.5, c_dp), ("dn", 0.5, 6.1e-12)):
        for level, volts in enumerate([1.4, 1.2, 1.0, 1.4, 1.6]):
            result["v_%s_%d" % (pin, level)] = volts
            result["q_%s_%d" % (pin, level)] = capacitance * (volts - reset) + (2e-15 if level == 3 else 0)
        result["closure_" + pin] = 2e-15
    return result


def test_node_capacitance_and_charges():
    node, charges, closure = track.node_from_results(nodecap_results())
    assert node == {"cref": 0.3e-12, "dp": 6e-12, "dn": 6.1e-12}
    assert closure["dn"] == 2e-15
    # the second visit of 1.4 V is dropped
    assert charges["dp"][3] == (1.4, pytest.approx(6e-12 * 0.9))
    assert [volts for volts, _ in charges["dp"]] == [0.5, 1.0, 1.2, 1.4, 1.6]
    assert charges["dp"][0] == (0.5, 0.0)
    assert charges["dn"][-1][1] == pytest.approx(6.1e-12 * 1.1)
    assert charges["cref"][-1] == (2.5, 0.0)
    assert charges["cref"][0][1] == pytest.approx(-0.3e-12 * 1.5)


def test_node_capacitance_of_wrong_sign_fails():
    with pytest.raises(spice.SimulationError, match="not plausible"):
        track.node_from_results(nodecap_results(c_dp=-6e-12))


def test_node_charge_without_levels_fails():
    result = nodecap_results()
    for level in range(1, 5):
        del result["v_dn_%d" % level]
    with pytest.raises(spice.SimulationError, match="levels"):
        track.node_from_results(result)
    result = nodecap_results()
    del result["v_cref_reset"]
    with pytest.raises(spice.SimulationError):
        track.node_from_results(result)
    result = nodecap_results()
    del result["closure_dp"]
    with pytest.raises(spice.SimulationError, match="closure"):
        track.node_from_results(result)


def test_table_round_trip_and_garbled_table(tmp_path):
    rows = [row(50, 250, 0.3e-3, 0.1e-3), row(150, 150, 0.2e-3, 0.2e-3)]
    track.write_table(tmp_path / "track.csv", rows)
    read = track.read_table(tmp_path / "track.csv")
    assert [(r["c_dp"], r["c_dn"]) for r in read] == [(50, 250), (150, 150)]
    assert read[0]["v_p"] == pytest.approx(1.5003, abs=1e-9)
    assert track.tracking_error_max(read) == pytest.approx(track.tracking_error_max(rows), abs=1e-9)
    (tmp_path / "bad.csv").write_text("c_dp_pf,c_dn_pf,v_p,v_n,ideal_p,ideal_n\n50,250,x,1,1,1\n")
    with pytest.raises(ValueError, match="garbled"):
        track.read_table(tmp_path / "bad.csv")
    with pytest.raises(ValueError, match="missing"):
        track.read_table(tmp_path / "none.csv")
