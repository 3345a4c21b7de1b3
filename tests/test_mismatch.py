import pytest

from gabdiv import mismatch

TRACK = {"err_max_mv": 0.1, "abs_err_max_mv": 0.3, "dv_zero_mv": -0.5,
         "cnode_cref_pf": 0.307, "cnode_dp_pf": 5.4, "cnode_dn_pf": 5.4}
ROWS = {"track.err_max_mv": ("tracking_mc", 1.5), "track.abs_err_max_mv": ("function_typ", 10.0)}


def write_run(folder, figures, seed, extra=""):
    folder.mkdir(parents=True)
    lines = ["%s = %.4f" % item for item in figures.items()]
    (folder / "command.log").write_text(extra + "\n".join(lines) + "\n")
    (folder / "header.spice").write_text("* tt sample\n.option seed=%d \n.temp 27\n" % seed)


def write_samples(out, values):
    """One track run a sample, err_max_mv taken from values in sample order."""
    for sample, value in enumerate(values, 1):
        write_run(out / "spec" / "track" / ("tt_sample_%d" % sample), dict(TRACK, err_max_mv=value), sample)


def test_mean_and_sigma_known_answer():
    mean, sigma = mismatch.mean_and_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.290994, rel=1e-5)


def test_sigma_needs_two_samples():
    with pytest.raises(mismatch.MismatchDataError):
        mismatch.mean_and_sigma([1.0])


@pytest.mark.parametrize("values, direction, expected", [
    ({1: 0.2, 2: 0.9}, "max", (2, 0.9)),
    ({1: 0.9, 2: 0.2}, "max", (1, 0.9)),
    ({1: 0.2, 2: 0.9}, "min", (1, 0.2)),
    ({1: 0.9, 2: 0.2}, "min", (2, 0.2)),
    ({1: 0.3, 2: -0.7}, "abs", (2, -0.7)),
    ({1: -0.7, 2: 0.3}, "abs", (1, -0.7)),
])
def test_worst_in_either_order(values, direction, expected):
    assert mismatch.worst(values, direction) == expected


def test_samples_read_and_summarised(tmp_path):
    write_samples(tmp_path, [0.1, 1.9, 0.3])
    samples = mismatch.read_samples(tmp_path, "track", count=3)
    assert [seed for _, seed in samples.values()] == [1, 2, 3]
    lines, failures = mismatch.summarise("track", samples, ROWS)
    line = lines[0]
    assert line["figure"] == "track.err_max_mv"
    assert line["worst"] == (2, 1.9)
    assert line["mean"] == pytest.approx(0.7667, abs=1e-4)
    assert line["sigma"] == pytest.approx(0.9866, abs=1e-4)
    assert failures == [("track", "err_max_mv", 2, 1.9, ("tracking_mc", 1.5))]


def test_limits_from_the_locked_file():
    rows = mismatch.limits()
    assert rows["track.err_max_mv"] == ("tracking_mc", 1.5)
    assert rows["track.abs_err_max_mv"] == ("function_typ", 10.0)
    assert rows["trim.residual_max_mv"] == ("zero_trim_mc", 0.6)


def test_trim_progress_lines_are_not_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("imbalance +12 pF: offset 9.1 mV, step 0.77 mV, code +12, residual 0.1 mV\n"
                   "residual_max_mv = 0.1000\n")
    assert mismatch.read_figures(log) == {"residual_max_mv": 0.1}


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [0.1, 0.2])
    with pytest.raises(mismatch.MismatchDataError, match="tt_sample_3"):
        mismatch.read_samples(tmp_path, "track", count=3)


def test_missing_figure_fails(tmp_path):
    figures = dict(TRACK)
    del figures["dv_zero_mv"]
    write_run(tmp_path / "spec" / "track" / "tt_sample_1", figures, 1)
    with pytest.raises(mismatch.MismatchDataError, match="dv_zero_mv"):
        mismatch.read_samples(tmp_path, "track", count=1)


@pytest.mark.parametrize("line", ["err_max_mv = 0.1x", "err_max_mv = nan", "err_max_mv = 0.1\nerr_max_mv = 0.2"])
def test_garbled_figure_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(line + "\n")
    with pytest.raises(mismatch.MismatchDataError):
        mismatch.read_figures(log)


def test_run_without_seed_fails(tmp_path):
    folder = tmp_path / "run"
    write_run(folder, TRACK, 1)
    (folder / "header.spice").write_text(".temp 27\n")
    with pytest.raises(mismatch.MismatchDataError, match="seed"):
        mismatch.read_run(folder, list(TRACK))


def test_seed_beside_other_options(tmp_path):
    folder = tmp_path / "tt_sample_7"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt sample\n.option seed=7 method=gear reltol=1e-4\n.temp 27\n")
    assert mismatch.SEED.findall((folder / "header.spice").read_text()) == ["7"]
    assert mismatch.SEED.findall(".option seedless=3\n.option seed=x\n") == []
