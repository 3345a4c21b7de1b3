import math
import shutil
from pathlib import Path

import pytest

from gabdiv import ratio, records
from gabdiv.equation import C_REF, VREFH, VREFL, held_voltage
from test_records import channel

CASES = Path(__file__).parent / "cases" / "ratio"
C_A = 7.9e-12
C_R = 126.3e-12
U_VALUES = [-0.4, -0.25, -0.1, -0.01, 0.0, 0.01, 0.1, 0.25, 0.4]


def plate_outputs(u, c_r=C_R, c_a=C_A):
    """Held V(D+) and V(D-) of the charge-division equation for a parallel-plate pair."""
    c_dp, c_dn = ratio.parallel_plate(u)
    return held_voltage(c_r, c_dp + c_a), held_voltage(c_r, c_dn + c_a)


def known_answer_holds(compute):
    """Whether a q computation gives -u to 1e-9 for a parallel-plate pair at every u."""
    return all(abs(compute(*plate_outputs(u), VREFH, VREFL, C_A, C_R) + u) < 1e-9 for u in U_VALUES)


def calibrated_residue(c_r_actual):
    """Worst q error over u = -0.4 to +0.4 in % of full scale after the zero and full-scale gain
    calibration, with q taking the nominal C_R while the part holds c_r_actual."""
    points = []
    for step in range(-40, 41):
        u = step / 100
        points.append((u, ratio.q(*plate_outputs(u, c_r=c_r_actual), VREFH, VREFL, C_A, C_R)))
    return ratio.percent(ratio.calibrated_error_max(points))


# known answers

def test_ratio_is_c_x_over_c_r():
    v = held_voltage(C_R, 157.9e-12)
    assert ratio.ratio(v, VREFH, VREFL) == pytest.approx(157.9 / 126.3, rel=1e-12)


@pytest.mark.parametrize("u", U_VALUES)
def test_parallel_plate_pair_gives_minus_u(u):
    v_p, v_n = plate_outputs(u)
    assert ratio.q(v_p, v_n, VREFH, VREFL, C_A, C_R) == pytest.approx(-u, abs=1e-9)


def test_known_answer_catches_a_factor_of_two():
    def single_r_a(v_p, v_n, vrefh, vrefl, c_a, c_ref):
        r_p, r_n = ratio.ratio(v_p, vrefh, vrefl), ratio.ratio(v_n, vrefh, vrefl)
        return (r_n - r_p) / (r_n + r_p - c_a / c_ref)

    assert known_answer_holds(ratio.q)
    assert not known_answer_holds(single_r_a)


def test_known_answer_catches_a_swapped_sign():
    def swapped(v_p, v_n, vrefh, vrefl, c_a, c_ref):
        return ratio.q(v_n, v_p, vrefh, vrefl, c_a, c_ref)

    assert not known_answer_holds(swapped)


def test_general_pair_gives_the_sensor_ratio():
    for c_dp, c_dn in [(50e-12, 250e-12), (230e-12, 70e-12), (150e-12, 150e-12)]:
        v_p, v_n = held_voltage(C_R, c_dp + C_A), held_voltage(C_R, c_dn + C_A)
        assert ratio.q(v_p, v_n, VREFH, VREFL, C_A, C_R) == pytest.approx(ratio.ideal_q(c_dp, c_dn), abs=1e-12)


def test_c_ref_off_by_five_percent_leaves_a_small_residue():
    # 2 C_a x 5 % against the plate sum is a gain error of 0.22 % of full scale, and its cubic part,
    # 0.0163 %, is what the gain calibration leaves
    residue = calibrated_residue(1.05 * C_R)
    assert 0.012 < residue < 0.02
    assert calibrated_residue(0.95 * C_R) < 0.02
    assert calibrated_residue(C_R) < 1e-9
    # twice the error in r_a breaks the bound
    assert calibrated_residue(1.10 * C_R) > 0.02


def test_the_default_c_ref_is_the_nominal_capacitor():
    v_p, v_n = plate_outputs(0.3, c_r=C_REF)
    assert ratio.q(v_p, v_n, VREFH, VREFL, C_A) == pytest.approx(-0.3, abs=1e-9)


def test_calibration_needs_its_two_points():
    with pytest.raises(ValueError):
        ratio.calibrated_error_max([(0.0, 0.0), (0.2, -0.2)])


# missing and garbled input

@pytest.mark.parametrize("v", [None, math.nan, math.inf, "1.2", VREFH, VREFL, 2.6, 0.4])
def test_garbled_voltage_fails(v):
    with pytest.raises(ValueError):
        ratio.ratio(v, VREFH, VREFL)
    with pytest.raises(ValueError):
        ratio.q(1.4, v, VREFH, VREFL, C_A, C_R)


@pytest.mark.parametrize("c_a, c_r", [(math.nan, C_R), (C_A, 0.0), (-1e-12, C_R), (None, C_R)])
def test_garbled_capacitance_fails(c_a, c_r):
    with pytest.raises(ValueError):
        ratio.q(1.4, 1.3, VREFH, VREFL, c_a, c_r)


def test_r_a_above_the_outputs_fails():
    # both outputs near Vrefh hold less capacitance than C_a
    with pytest.raises(ValueError):
        ratio.q(2.45, 2.45, VREFH, VREFL, 10e-12, C_R)


# readers

def test_track_run_is_read():
    rows, node, references = ratio.read_track_run(CASES / "tt")
    assert [(row["c_dp"], row["c_dn"]) for row in rows] == [(50, 250), (150, 150), (200, 100)]
    assert node == pytest.approx({"cref": 1.3e-12, "dp": 5.9e-12, "dn": 5.9e-12})
    assert references == (2.5, 0.5)
    # the case holds the equation's outputs, so q is the sensor ratio to the printed digits
    for row in ratio.track_rows(rows, node, *references):
        assert abs(row["error"]) < 1e-7
        assert row["ideal"] == pytest.approx(ratio.ideal_q(row["c_dp"], row["c_dn"]))


@pytest.mark.parametrize("case", ["no_column", "no_node_column"])
def test_missing_column_fails(case):
    with pytest.raises(ValueError, match="no column"):
        ratio.read_track_run(CASES / case)


def copy_case(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "tt", folder)
    return folder


@pytest.mark.parametrize("name", ["track.csv", "nodecap.csv", "header.spice"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        ratio.read_track_run(folder)


@pytest.mark.parametrize("text", ["pin,c_pf\ncref,1.3\ndp,5.9\n", "pin,c_pf\ncref,1.3\ndp,nan\ndn,5.9\n",
                                  "pin,c_pf\ncref,1.3\ndp,x\ndn,5.9\n"])
def test_garbled_node_capacitance_fails(tmp_path, text):
    path = tmp_path / "nodecap.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        ratio.read_node(path)


@pytest.mark.parametrize("text", [".param vrefh=2.5\n", ".param vrefh=2.5\n.param vrefl=x\n",
                                  ".param vrefh=0.5\n.param vrefl=2.5\n"])
def test_garbled_references_fail(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        ratio.read_references(path)


def test_files_of_two_runs_fail(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "nodecap.csv").write_text("pin,c_pf\ncref,1.3\ndp,6.4\ndn,6.4\n")
    with pytest.raises(ValueError, match="do not follow"):
        ratio.read_track_run(folder)


def test_record_of_track_runs(tmp_path):
    out = tmp_path / "ratio.md"
    assert ratio.main([str(CASES / "tt"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "| tt | 50 | 250 | +0.666667 | +0.666667 |" in text
    assert "gd_trim" in text
    with pytest.raises(ValueError):
        ratio.main([str(CASES / "no_column"), "--out", str(tmp_path / "bad.md")])


# model

def test_model_of_an_ideal_channel():
    parameters = channel()
    node = records.node_capacitance(parameters, 1.4)
    rows = {row["percent"]: row for row in ratio.model_rows(parameters, node, [-5.0, 0.0, 5.0], [50, 150, 250])}
    assert rows[0.0]["error"] < 1e-9
    assert rows[0.0]["q_move"] == rows[0.0]["dv_move"] == 0.0
    assert rows[0.0]["plate_calibrated"] < 1e-9
    for deviation in (-5.0, 5.0):
        # dV alone moves by millivolts, q by a gain that the calibration removes to its cubic part
        assert rows[deviation]["dv_move"] > 2e-3
        assert ratio.percent(rows[deviation]["plate_calibrated"]) < 0.02
        assert rows[deviation]["q_move"] == pytest.approx(rows[deviation]["error"], abs=1e-9)


def test_record_of_the_model(tmp_path):
    for corner in records.CORNERS:
        path = records.parameter_file(tmp_path, corner)
        path.parent.mkdir(parents=True)
        path.write_text(channel(corner=corner).to_json())
    out = tmp_path / "ratio_model.md"
    assert ratio.main(["--model", str(tmp_path), "--out", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if line.startswith("| ff_hot | +5.0 %")]
    assert len(lines) == 1

    records.parameter_file(tmp_path, "ss_cold").unlink()
    with pytest.raises(ValueError):
        ratio.main(["--model", str(tmp_path), "--out", str(out)])
