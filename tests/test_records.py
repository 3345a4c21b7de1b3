import json

import pytest

from gabdiv import model, records, track
from gabdiv.equation import held_voltage

UNIT = 0.25e-12
LEVELS = ".param v_zero=1.4\n"


def linear_node(capacitance, reset):
    return [(v, capacitance * (v - reset)) for v in (reset, 1.0, 1.5, 2.2)]


def flat(value=0.0):
    return [(1.15, value), (1.5, value), (1.93, value)]


def channel(**changes):
    """An ideal channel with a full signed trim array of 0.25 pF a code."""
    values = dict(
        corner="tt", temp=27.0, vrefh=2.5, vrefl=0.5,
        node_charge={"cref": linear_node(0.3e-12, 2.5), "dp": linear_node(6e-12, 0.5),
                     "dn": linear_node(6e-12, 0.5)},
        trim={code: (1e-12 + UNIT * max(code, 0), 1e-12 + UNIT * max(-code, 0)) for code in range(-63, 64)},
        trim_level=1.4,
        trim_shape={side: {weight: [(0.5, UNIT * weight), (2.2, UNIT * weight)] for weight in (1, 2, 4, 8, 16, 32)}
                    for side in ("p", "n")},
        closing_s2=flat(), closing_s4=flat(),
        residue_s1=0.0, residue_s3=0.0, residue_s5=0.0,
        hold_step=flat(), hold_leak=flat(), c_hold=5e-12, hold_to_read=2e-6, a0=1e12, cmrr=1e12,
        follower_error=flat(), buffer_noise=0.0)
    values.update(changes)
    return model.Parameters(**values)


def equation(c_d, c_ref=125e-12):
    return held_voltage(c_ref + 0.3e-12, c_d + 2e-12 + 6e-12)


def grid(parameters, values=(50, 100, 150, 200, 250)):
    node = records.node_capacitance(parameters, 1.4)
    return records.tracking(records.grid_rows(parameters, node, list(values)))


# inputs

def test_zero_level_is_read_from_the_bench_file():
    assert records.zero_level(LEVELS) == 1.4
    assert records.zero_level() == 1.4
    with pytest.raises(records.RecordError):
        records.zero_level(".param v_one=1.4\n")


def test_limits_are_the_rows_of_the_specification():
    assert records.limit("tracking") == 1.5
    assert records.limit("zero_trim") == 0.6
    with pytest.raises(records.RecordError):
        records.limit("no_such_row")


def test_node_capacitance_is_charge_over_the_swing():
    node = records.node_capacitance(channel(), 1.4)
    assert node["cref"] == pytest.approx(0.3e-12, rel=1e-9)
    assert node["dp"] == pytest.approx(6e-12, rel=1e-9)

    # 3 pF from 0.5 V to 1.0 V and 7 pF above, so 5.8 pC over the 0.9 V swing
    bent = {**channel().node_charge, "dn": [(0.5, 0.0), (1.0, 3e-12), (2.0, 10e-12)]}
    assert records.node_capacitance(channel(node_charge=bent), 1.4)["dn"] == pytest.approx(5.8e-12 / 0.9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.load_parameters(tmp_path / "model_parameters.json")


@pytest.mark.parametrize("text", ["{", "[]", json.dumps({"corner": "tt"})])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.load_parameters(path)


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(channel().to_json())
    assert model.delta_v(records.load_parameters(path), 100e-12, 200e-12) == model.delta_v(channel(), 100e-12, 200e-12)


def test_extracted_cells_are_named_by_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* gd_trim, extracted by Magic\n.subckt gd_trim A B\n.ends\n.subckt gd_sh A B\n.ends\n")
    assert records.extracted_cells(path) == ["gd_trim"]
    with pytest.raises(records.RecordError):
        records.extracted_cells(tmp_path / "none.spice")


# tracking

def test_ideal_channel_tracks():
    rows = grid(channel())
    assert abs(records.worst(rows, "tracking")["tracking"]) < 1e-9


@pytest.mark.parametrize("side", ["p", "n"])
def test_closing_charge_tracks_with_the_sensor(side):
    # 283.3 fF taken from the node is 1 mV at 283.3 pF and 1.5456 mV at 183.3 pF (C_D = 50 pF)
    taken = flat(283.3e-15)
    parameters = channel(closing_s2=taken) if side == "p" else channel(closing_s4=taken)
    rows = grid(parameters)
    found = records.worst(rows, "tracking")
    expected = 283.3e-15 / 183.3e-12 - 283.3e-15 / 283.3e-12
    if side == "p":
        # a lower V(D+) raises dV
        assert found["c_dp"] == 50
        assert found["tracking"] == pytest.approx(expected, rel=1e-3)
    else:
        assert found["c_dn"] == 50
        assert found["tracking"] == pytest.approx(-expected, rel=1e-3)
    assert abs(found["tracking"]) == pytest.approx(track.tracking_error_max(rows), rel=1e-9)


def test_worst_is_picked_in_either_order():
    small, large = {"name": "small", "x": 1.0}, {"name": "large", "x": -2.0}
    assert records.worst([small, large], "x")["name"] == "large"
    assert records.worst([large, small], "x")["name"] == "large"
    with pytest.raises(records.RecordError):
        records.worst([], "x")


def test_grid_without_the_zero_point_fails():
    with pytest.raises(records.RecordError):
        grid(channel(), values=(50, 100, 200))


# zero trim

def test_whole_codes_trim_to_zero():
    rows = records.zero_trim_rows(channel(), [1.0, -1.0])
    # 1 pF more on D+ needs four codes on D-, a negative code
    assert [row["code"] for row in rows] == [-4, 4]
    assert all(abs(row["residual"]) < 1e-7 for row in rows)


def test_residual_between_codes_is_found_in_either_order():
    expected = equation(149.95e-12) - equation(150.05e-12)
    for order in ([0.1, 1.0], [1.0, 0.1]):
        rows = records.zero_trim_rows(channel(), order)
        found = records.worst(rows, "residual")
        assert found["imbalance"] == 0.1
        assert found["code"] == 0
        assert found["residual"] == pytest.approx(expected, rel=1e-4)
        # 2 V x 125.3 pF / (283.3 pF)^2 is 3.12 mV a pF, and more on D+ raises dV
        assert found["residual"] == pytest.approx(0.312e-3, rel=0.01)


# reference capacitor

def test_cref_error_against_the_nominal():
    values = [50, 150, 250]
    rows = records.cref_rows(channel(), [-5.0, 0.0, 5.0], values)
    by_percent = {row["percent"]: row for row in rows}
    assert by_percent[0.0]["error"] == 0.0

    for percent in (-5.0, 5.0):
        c_ref = 125e-12 * (1 + percent / 100)
        errors = {(p, n): abs((equation(n * 1e-12, c_ref) - equation(p * 1e-12, c_ref))
                              - (equation(n * 1e-12) - equation(p * 1e-12)))
                  for p in values for n in values}
        where = max(errors, key=errors.get)
        assert by_percent[percent]["error"] == pytest.approx(errors[where], rel=1e-5)
        assert (by_percent[percent]["c_dp"], by_percent[percent]["c_dn"]) in [where, where[::-1]]
    assert by_percent[5.0]["c_ref"] == pytest.approx(131.25e-12)
    assert by_percent[-5.0]["error"] != pytest.approx(by_percent[5.0]["error"], rel=1e-3)


# the command

def write_run(folder, parameters_by_corner):
    for corner, parameters in parameters_by_corner.items():
        path = records.parameter_file(folder, corner)
        path.parent.mkdir(parents=True)
        path.write_text(parameters.to_json())
        (path.parent / "cells.spice").write_text("* gd_switches, extracted by Magic\n.subckt gd_switches A\n"
                                                 ".ends\n.subckt gd_buf A\n.ends\n")
        figures = {name: index + 0.5 for index, (name, _) in enumerate(records.BENCH_FIGURES)}
        records.figure_file(folder, corner).write_text(json.dumps(figures))


@pytest.fixture
def small_records(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SUMMARY", tmp_path / "doc" / "records.md")
    monkeypatch.setattr(records, "RECORDS", tmp_path / "records")
    monkeypatch.setattr(records, "GRID_PF", [50, 150, 250])
    monkeypatch.setattr(records, "IMBALANCE_TENTHS", [-10, 1, 10])
    monkeypatch.setattr(records, "CREF_HALF_PERCENTS", [-10, 0, 10])
    (tmp_path / "doc").mkdir()
    return tmp_path


def test_records_pass(small_records):
    write_run(small_records / "run", {corner: channel(corner=corner) for corner in records.CORNERS})
    assert records.main([str(small_records / "run")]) == 0
    text = records.SUMMARY.read_text()
    assert text.startswith("This file is generated by `make records`")
    assert "Every record meets its row's limit." in text
    assert "| tt | %s | gd_switches |" % records.parameter_file(small_records / "run", "tt") in text
    assert "| agreement, trimmed (mV) | 1.5 | 1.5 | 1.5 |" in text
    for corner in records.CORNERS:
        for table in ("tracking", "zero_trim", "cref"):
            assert (records.RECORDS / ("%s_%s.csv" % (corner, table))).is_file()
    lines = (records.RECORDS / "tt_zero_trim.csv").read_text().splitlines()
    assert lines[0] == "imbalance_pf,c_dp_pf,c_dn_pf,offset_mv,step_mv,code,residual_mv"
    assert lines[3].startswith("1.0,150.50,149.50,") and ",-4," in lines[3]


def test_records_report_a_missed_limit(small_records):
    # 3 pC taken on S2 gives about 5.8 mV of tracking error at C_D+ = 50 pF
    parameters = {corner: channel(corner=corner) for corner in records.CORNERS}
    parameters["ss_cold"] = channel(corner="ss_cold", closing_s2=flat(3e-12))
    write_run(small_records / "run", parameters)
    assert records.main([str(small_records / "run")]) == 1
    text = records.SUMMARY.read_text()
    assert "These records miss their row's limit:" in text
    assert "- tracking at ss_cold:" in text
    assert "tracking at tt" not in text
    assert "| ss_cold |" in text and "FAIL" in text
    assert (records.RECORDS / "ff_hot_cref.csv").is_file()


def test_missing_corner_fails_and_leaves_no_summary(small_records):
    records.SUMMARY.write_text("stale\n")
    write_run(small_records / "run", {"tt": channel(), "ff_hot": channel(corner="ff_hot")})
    with pytest.raises(records.RecordError, match="ss_cold"):
        records.main([str(small_records / "run")])
    assert not records.SUMMARY.exists()


@pytest.mark.parametrize("text", ["", "{}", '{"dev_max_mv": "x"}', "not json"])
def test_garbled_figure_file_fails(small_records, text):
    write_run(small_records / "run", {corner: channel(corner=corner) for corner in records.CORNERS})
    records.figure_file(small_records / "run", "ff_hot").write_text(text)
    with pytest.raises(records.RecordError, match="ff_hot"):
        records.main([str(small_records / "run")])


def test_parameters_of_another_corner_fail(small_records):
    write_run(small_records / "run", {corner: channel() for corner in records.CORNERS})
    with pytest.raises(records.RecordError, match="holds corner tt"):
        records.main([str(small_records / "run")])
