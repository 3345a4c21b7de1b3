import pytest

from gabdiv import drift, spice


def row(imbalance, r27, r0, r70, code=5):
    return {"imbalance_pf": imbalance, "code": code, "residual_27_mv": r27, "residual_0_mv": r0,
            "residual_70_mv": r70}


def test_worst_residual_and_drift_known_answer():
    rows = [row(-12, 0.10, 0.13, 0.05), row(12, -0.30, -0.32, -0.21)]
    residual, drift_mv = drift.worst(rows)
    assert residual == pytest.approx(0.32)
    assert drift_mv == pytest.approx(0.09)
    assert drift.worst(rows[::-1]) == (residual, drift_mv)


def test_drift_sign_does_not_hide_it():
    assert drift.worst([row(0, 0.2, 0.2, 0.1)])[1] == pytest.approx(0.1)
    assert drift.worst([row(0, 0.1, 0.1, 0.2)])[1] == pytest.approx(0.1)


def test_no_rows_fail():
    with pytest.raises(ValueError):
        drift.worst([])


def test_temperature_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3 method=gear\n.temp 27\n.param vdd=3.3\n")
    corner = spice.Corner(header, tmp_path / "cells.spice", tmp_path, "tt sample 3", 3.3, 2.5, 0.5, 27)
    hot = drift.at_temperature(corner, 70)
    assert hot.temp == 70
    assert hot.header.read_text() == ".option seed=3 method=gear\n.temp 70\n.param vdd=3.3\n"
    header.write_text(".option seed=3\n.param vdd=3.3\n")
    with pytest.raises(ValueError):
        drift.at_temperature(corner, 70)


def test_trim_only_at_27_c(tmp_path):
    corner = spice.Corner(tmp_path / "h", tmp_path / "c", tmp_path, "ss_cold", 3.3, 2.5, 0.5, 0)
    with pytest.raises(ValueError):
        drift.trim_and_read(corner, 0)


def test_table_reader(tmp_path):
    path = tmp_path / drift.TABLE
    with pytest.raises(ValueError):
        drift.read_table(path)
    path.write_text(",".join(drift.COLUMNS) + "\n-12,5,0.1,0.1,0.2\n0,3,0.1,0.1,0.1\n12,1,0.1,x,0.1\n")
    with pytest.raises(ValueError):
        drift.read_table(path)
    path.write_text(",".join(drift.COLUMNS) + "\n-12,5,0.1,0.1,0.2\n")
    with pytest.raises(ValueError):
        drift.read_table(path)
