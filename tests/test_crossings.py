import pytest

from gabdiv import crossings

FIGURES = {
    "power": "vdd_mw=0.339, bias_total_ua=15.1",
    "closing": "q_close_track_mv=0.076, q_s1_fc=-2.5",
    "sh_step": "step_spread_mv=0.015, leak_pa=0.003",
    "buf_ac": "headroom_mv=566, pm_deg=82.5",
    "settle": "err_uv=5.3",
    "trim_dnl": "step_err_max_lsb=0.0018",
}


def write_log(path, where, changes=None, drop=None):
    """A signoff sim log with one line a bench; changes replace a bench's figures."""
    lines = ["Not a sign-off. Schematic of gd_bias"]
    for bench, text in FIGURES.items():
        if bench != drop:
            lines.append("%s %s: %s" % (bench, where, (changes or {}).get(bench, text)))
    lines.append("row settle, met on the schematic: 5.3 uV (at most 50) at %s" % where)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_figures(tmp_path):
    runs = crossings.read_log(write_log(tmp_path / "a.log", "ss_cold vdd=3.6"))
    assert runs["buf_ac"]["ss_cold vdd=3.6"] == {"headroom_mv": 566.0, "pm_deg": 82.5}
    assert runs["closing"]["ss_cold vdd=3.6"]["q_s1_fc"] == -2.5


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(tmp_path, order):
    logs = {
        "a": write_log(tmp_path / "a.log", "tt"),
        "b": write_log(tmp_path / "b.log", "ss_hot", {"buf_ac": "headroom_mv=472, pm_deg=82",
                                                     "settle": "err_uv=9.9"}),
    }
    runs, places = crossings.merge([crossings.read_log(logs[name]) for name in order])
    cases = {figure: found for figure, _, found in crossings.worst_cases(runs, places)}
    assert cases["buf_ac.headroom_mv"] == ("ss_hot", 472.0)
    assert cases["settle.err_uv"] == ("ss_hot", 9.9)
    assert cases["closing.q_close_track_mv"] == (("tt" if order[0] == "a" else "ss_hot"), 0.076)


def test_worst_picks_largest_or_smallest():
    values = [("tt", 1.0), ("ss_hot", 3.0), ("ff_hot", 2.0)]
    assert crossings.worst(values, "max") == ("ss_hot", 3.0)
    assert crossings.worst(values, "min") == ("tt", 1.0)
    assert crossings.worst(list(reversed(values)), "min") == ("tt", 1.0)


def test_table_marks_a_figure_not_printed(tmp_path):
    logs = [crossings.read_log(write_log(tmp_path / "a.log", "tt")),
            crossings.read_log(write_log(tmp_path / "b.log", "ff_hot", {"buf_ac": "headroom_mv=900"}))]
    text = crossings.tables(*crossings.merge(logs))
    assert "| pm_deg | 82.5 | not printed |" in text


def test_missing_bench_fails(tmp_path):
    with pytest.raises(crossings.CrossingDataError, match="settle"):
        crossings.read_log(write_log(tmp_path / "a.log", "tt", drop="settle"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_log(tmp_path / "none.log")


@pytest.mark.parametrize("text", ["err_uv=5.3x", "err_uv=nan", "simulation failed"])
def test_garbled_line_fails(tmp_path, text):
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_log(write_log(tmp_path / "a.log", "tt", {"settle": text}))


def test_place_in_two_logs_fails(tmp_path):
    log = crossings.read_log(write_log(tmp_path / "a.log", "tt"))
    with pytest.raises(crossings.CrossingDataError):
        crossings.merge([log, log])


def cut_log(tmp_path, run_lines):
    """A log whose buf_ac line signoff cut with "and 2 more", beside its run folder."""
    log = write_log(tmp_path / "ff_3v3_hot.log", "ff_hot vdd=3.3",
                    {"buf_ac": "headroom_mv=566, pm_deg=82.5 and 2 more"})
    folder = tmp_path / "ff_3v3_hot" / "spec" / "buf_ac" / "ff_hot_vdd_3.3"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(run_lines) + "\n")
    return log


def test_cut_line_reads_the_run_log(tmp_path):
    log = cut_log(tmp_path, ["headroom_mv = 566", "pm_deg = 82.5", "Note: done", "pm_min_deg = 68.3",
                             "margin_min_mv = -12.5"])
    figures = crossings.read_log(log)["buf_ac"]["ff_hot vdd=3.3"]
    assert figures == {"headroom_mv": 566.0, "pm_deg": 82.5, "pm_min_deg": 68.3, "margin_min_mv": -12.5}


def test_cut_line_with_fewer_figures_fails(tmp_path):
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_log(cut_log(tmp_path, ["headroom_mv = 566", "pm_deg = 82.5", "pm_min_deg = 68.3"]))
    (tmp_path / "other").mkdir()
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_log(cut_log(tmp_path / "other", ["headroom_mv = 566", "pm_deg = nan", "a = 1", "b = 2"]))


def test_cut_line_without_its_run_folder_fails(tmp_path):
    log = write_log(tmp_path / "a.log", "tt", {"buf_ac": "headroom_mv=566 and 3 more"})
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_log(log)
