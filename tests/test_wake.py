import pytest

from gabdiv import modes, spice, wake


def test_wake_error_known_answer():
    # dV steady = 1.30 - 1.60 = -300 mV, woken = 1.30002 - 1.60 = -299.98 mV
    assert wake.wake_error((1.60, 1.30), (1.60, 1.30002)) == pytest.approx(20e-6)


def test_wake_error_sign_of_either_side():
    assert wake.wake_error((1.60, 1.30), (1.60003, 1.30)) == pytest.approx(30e-6)
    assert wake.wake_error((1.60003, 1.30), (1.60, 1.30)) == pytest.approx(30e-6)


def test_wake_error_needs_pairs():
    with pytest.raises(ValueError):
        wake.wake_error((1.6,), (1.6, 1.3))


def toggled(errors_uv, out_low_mv=(0.01, 0.02, 0.015)):
    result = {"vp_0": 1.6, "vn_0": 1.3}
    for k, error in enumerate(errors_uv, start=1):
        result["vp_%d" % k] = 1.6
        result["vn_%d" % k] = 1.3 + error * 1e-6
    for k, value in enumerate(out_low_mv):
        result["out_low_mv_%d" % k] = value
    return result


ENERGY = {"e_wake_nj": 3.5, "e_cycle_nj": 16.7, "asleep_na": 2.0}
RAMP = {"vp": 1.6, "vn": 1.30004}


def test_figures_pick_the_worst_cycle_in_either_order():
    first = modes.figures((1.6, 1.3), toggled([1.0, -7.0, 3.0]), RAMP, ENERGY, 3.3)
    second = modes.figures((1.6, 1.3), toggled([3.0, 1.0, -7.0]), RAMP, ENERGY, 3.3)
    assert first["toggle_error_max_uv"] == pytest.approx(7.0)
    assert second["toggle_error_max_uv"] == pytest.approx(7.0)
    assert first["hold_drop_error_uv"] == pytest.approx(1.0)
    assert second["hold_drop_error_uv"] == pytest.approx(3.0)
    assert first["ramp_error_uv"] == pytest.approx(40.0)
    assert first["out_low_max_mv"] == pytest.approx(0.02)


def test_average_power_known_answer():
    # 250 x 20.2 nJ = 5.05 uW, and 2 nA x 3.3 V asleep for 98.5 % of the time adds 6.5 nW
    power = modes.average_power(3.5e-9, 16.7e-9, 2e-9, 3.3)
    assert power == pytest.approx(5.05e-6 + 0.985 * 6.6e-9, rel=1e-9)


def test_average_power_refuses_a_rate_with_no_sleep_and_negative_inputs():
    with pytest.raises(ValueError):
        modes.average_power(3.5e-9, 16.7e-9, 2e-9, 3.3, rate=20000)
    with pytest.raises(ValueError):
        modes.average_power(3.5e-9, -16.7e-9, 2e-9, 3.3)


def test_a_missing_cycle_fails():
    result = toggled([1.0, 2.0, 3.0])
    del result["vn_2"]
    with pytest.raises(KeyError):
        modes.figures((1.6, 1.3), result, RAMP, ENERGY, 3.3)


def test_record_of_missing_and_garbled_corners(tmp_path):
    with pytest.raises(ValueError):
        modes.read_corner(tmp_path)
    (tmp_path / modes.TABLE).write_text("{not json")
    with pytest.raises(ValueError):
        modes.read_corner(tmp_path)
    (tmp_path / modes.TABLE).write_text('{"e_wake_nj": 3.5}')
    with pytest.raises(ValueError):
        modes.read_corner(tmp_path)


def test_summary_writes_every_corner(tmp_path):
    result = modes.figures((1.6, 1.3), toggled([1.0, 2.0, 3.0]), RAMP, ENERGY, 3.3)
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / "spec" / "modes" / corner
        folder.mkdir(parents=True)
        (folder / modes.TABLE).write_text(__import__("json").dumps(result))
        acquisition = tmp_path / "spec" / "acquisition" / corner
        acquisition.mkdir(parents=True)
        (acquisition / "run.log").write_text("".join("%s = 1.25\n" % name for name, _, _ in modes.ACQUISITION))
    record = tmp_path / "modes.md"
    modes.summary(tmp_path, ["tt", "ff_hot"], "abc1234", record)
    text = record.read_text()
    assert "| tt | ff_hot |" in text and "abc1234" in text
    assert text.count("| 3 |") == 1


def test_acquisition_log_with_a_figure_missing_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_acq_us = 1.2\n")
    with pytest.raises(spice.SimulationError):
        modes.read_acquisition(tmp_path)
    with pytest.raises(ValueError):
        modes.read_acquisition(tmp_path / "none")
