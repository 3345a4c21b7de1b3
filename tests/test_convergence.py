import pytest

from gabdiv import convergence

ROWS = {"tracking": ("track.err_max_mv", 1.5), "settle": ("settle.err_uv", 50.0)}


def test_small_shift_converges():
    # margin 1.0 mV, so a tenth is 0.1 mV and a 0.05 mV shift passes
    verdict = convergence.judge({"tracking": 0.5}, {"tracking": 0.55}, ROWS)[0]
    assert verdict["converged"]
    assert verdict["shift"] == pytest.approx(0.05)
    assert verdict["margin"] == pytest.approx(1.0)


@pytest.mark.parametrize("tight", [0.62, 0.38])
def test_shift_of_either_sign_over_a_tenth_fails(tight):
    verdict = convergence.judge({"tracking": 0.5}, {"tracking": tight}, ROWS)[0]
    assert not verdict["converged"]


def test_a_row_over_its_limit_never_converges():
    verdict = convergence.judge({"settle": 60.0}, {"settle": 60.0}, ROWS)[0]
    assert not verdict["converged"]


def test_rows_judged_one_by_one_in_either_order():
    normal = {"tracking": 0.5, "settle": 10.0}
    tight = {"tracking": 0.5, "settle": 20.0}
    verdicts = {v["row"]: v["converged"] for v in convergence.judge(normal, tight, ROWS)}
    assert verdicts == {"tracking": True, "settle": False}
    swapped = dict(reversed(list(ROWS.items())))
    verdicts = {v["row"]: v["converged"] for v in convergence.judge(normal, tight, swapped)}
    assert verdicts == {"tracking": True, "settle": False}


def test_row_missing_from_one_run_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.judge({"tracking": 0.5}, {}, ROWS)


def test_values_of_one_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "tracking,tt,0.1358,mV,schematic\n"
                    "tracking,ff_hot,0.2,mV,schematic\n")
    assert convergence.read_values(path) == {"tracking": 0.1358}


@pytest.mark.parametrize("text", ["", "row,where\ntracking,tt\n",
                                  "row,where,value\ntracking,tt,nan mV\n", "row,where,value\ntracking,tt,nan\n",
                                  "row,where,value\ntracking,ss_cold,1\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_values(tmp_path / "values.csv")


def test_locked_rows_hold_the_binding_maxima():
    rows = convergence.limits(convergence.ROOT / "signoff" / "gabdiv.limits.toml")
    assert rows["tracking"] == ("track.err_max_mv", 1.5)
    assert "tracking_stretch" not in rows and "tracking_mc" not in rows
    assert "buffer_pm" not in rows


def test_tightened_copy_changes_every_configuration_reltol(tmp_path):
    copy = convergence.source_copy(tmp_path / "tight", tighten=True)
    configurations = [path.read_text() for path in (copy / "signoff").glob("*.toml")]
    assert not any(convergence.NORMAL in text for text in configurations)
    assert 'options = "method=gear %s"' % convergence.TIGHT in (copy / "signoff" / "gabdiv.toml").read_text()
