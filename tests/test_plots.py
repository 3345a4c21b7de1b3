import pytest

from gabdiv import plots, records

from test_records import channel, flat

HEADER = "c_dp_pf,c_dn_pf,v_p,v_n,ideal_p,ideal_n\n"


def track_row(c_dp, c_dn, error_p=0.0, error_n=0.0):
    return "%g,%g,%.9f,%.9f,1.5,1.4\n" % (c_dp, c_dn, 1.5 + error_p, 1.4 + error_n)


def write(path, text):
    path.write_text(text)
    return path


def test_track_run_tracking_along_the_sweep(tmp_path):
    # dV errors: zero +1 mV, 50 pF -0.5 mV, 250 pF +1.25 mV; the off-sweep row is left out
    path = write(tmp_path / "track.csv", HEADER + track_row(250, 50, error_n=1.25e-3)
                 + track_row(150, 150, error_n=1e-3) + track_row(50, 150, error_n=5e-3)
                 + track_row(50, 250, error_p=0.5e-3))
    points = plots.transistor_tracking(plots.read_track(path))
    assert [x for x, _ in points] == [50, 150, 250]
    assert [y for _, y in points] == pytest.approx([-1.5, 0.0, 0.25])


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "c_dp_pf,c_dn_pf,v_p,v_n,ideal_p\n50,250,1,1,1\n",
    HEADER + "50,250,1.5,1.4,1.5\n",
    HEADER + "50,250,1.5,nan,1.5,1.4\n",
    HEADER + "50,250,1.5,x,1.5,1.4\n",
])
def test_garbled_track_run_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_track(write(tmp_path / "track.csv", text))


def test_missing_track_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_track(tmp_path / "track.csv")


def test_sweep_without_zero_pressure_fails(tmp_path):
    path = write(tmp_path / "track.csv", HEADER + track_row(50, 250) + track_row(250, 50))
    with pytest.raises(plots.PlotError):
        plots.transistor_tracking(plots.read_track(path))


def test_model_sweep_tracks_with_closing_charge():
    # 283.3 fF taken on S2 is 1 mV at 283.3 pF and 1.5456 mV at C_D+ = 50 pF
    rows = plots.model_sweep(channel(closing_s2=flat(283.3e-15)), 1.4, [50, 150, 250])
    assert [(row["c_dp"], row["c_dn"]) for row in rows] == [(50, 250), (150, 150), (250, 50)]
    assert rows[0]["tracking"] == pytest.approx(283.3e-15 / 183.3e-12 - 1e-3, rel=1e-3)
    assert rows[1]["tracking"] == 0
    assert rows[2]["tracking"] < 0


def test_zero_trim_record_is_read(tmp_path):
    path = write(tmp_path / "tt_zero_trim.csv", "imbalance_pf,c_dp_pf,c_dn_pf,offset_mv,step_mv,code,residual_mv\n"
                 "-12.0,144.00,156.00,-37.1,1.2,31,0.21\n12.0,156.00,144.00,37.0,-1.2,-31,-0.33\n")
    assert plots.read_zero_trim(path) == [(-12.0, 0.21), (12.0, -0.33)]
    with pytest.raises(plots.PlotError):
        plots.read_zero_trim(write(tmp_path / "bad.csv", "imbalance_pf,code\n1,2\n"))


def test_load_fails_without_a_track_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MODEL_RUN", tmp_path / "model")
    monkeypatch.setattr(plots, "TRACK_RUN", tmp_path / "track")
    monkeypatch.setattr(plots, "RECORDS", tmp_path)
    for corner in records.CORNERS:
        path = records.parameter_file(tmp_path / "model", corner)
        path.parent.mkdir(parents=True)
        path.write_text(channel(corner=corner).to_json())
    with pytest.raises(plots.PlotError, match="track.csv is missing"):
        plots.load()
