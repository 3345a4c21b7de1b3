import pytest

from gabdiv import demo


def write_run(folder, v_p_error=0.3e-3, nodecap="pin,c_pf\ncref,0.3067\ndp,5.9006\ndn,5.9006\n"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["c_dp_pf,c_dn_pf,v_p,v_n,ideal_p,ideal_n"]
    for c_dp, c_dn, ideal_p, ideal_n in ((50, 250, 1.8679, 1.1541), (150, 150, 1.3850, 1.3850)):
        lines.append("%g,%g,%.9f,%.9f,%.9f,%.9f" % (c_dp, c_dn, ideal_p + v_p_error, ideal_n, ideal_p, ideal_n))
    (folder / "track.csv").write_text("\n".join(lines) + "\n")
    (folder / "nodecap.csv").write_text(nodecap)
    return folder


def test_table_of_a_run(tmp_path, capsys):
    assert demo.main([str(write_run(tmp_path / "run"))]) == 0
    out = capsys.readouterr().out
    assert "DP 5.901 pF" in out
    assert "| 50 | 250 | 1.86820 | 1.86790 | 0.300 |" in out
    assert "worst |output - equation| 0.300 mV" in out


def test_missing_run_fails(tmp_path, capsys):
    assert demo.main([str(tmp_path / "none")]) == 1
    assert "demo:" in capsys.readouterr().err


@pytest.mark.parametrize("nodecap", ["pin,c_pf\ncref,0.3\ndp,5.9\n", "pin,c_pf\ncref,x\ndp,5.9\ndn,5.9\n", ""])
def test_garbled_node_capacitance_fails(tmp_path, nodecap):
    with pytest.raises(demo.RunError):
        demo.read_run(write_run(tmp_path / "run", nodecap=nodecap))


def test_garbled_track_table_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "track.csv").write_text("c_dp_pf,c_dn_pf,v_p\n50,250,nan\n")
    with pytest.raises(demo.RunError):
        demo.read_run(folder)
