import pytest

from gabdiv import trim_sweep

HEADER = "imbalance_pf,code,status,dv_mv,seconds\n"


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_failures_in_either_order(tmp_path, order):
    lines = ["-9.7,40,failed,,10", "-9.7,-3,ok,0.5,30", "-9.7,12,failed,,20", "5.3,0,ok,-1.25,40"][::order]
    summary = trim_sweep.corner_summary(trim_sweep.read_table(write(tmp_path / "t.csv", lines)))
    assert summary[-9.7]["failed"] == [12, 40]
    assert summary[-9.7]["runs"] == 3
    assert summary[-9.7]["seconds"] == pytest.approx(20.0)
    assert summary[5.3] == {"runs": 1, "failed": [], "seconds": 40.0}


def test_reading_keeps_its_sign(tmp_path):
    rows = trim_sweep.read_table(write(tmp_path / "t.csv", ["5.3,-63,ok,-2.5,1"]))
    assert rows[0]["dv_mv"] == -2.5 and rows[0]["code"] == -63


@pytest.mark.parametrize("line", ["-9.7,4,maybe,,1", "-9.7,four,ok,1,1", "-9.7,4,ok,,1", "-9.7,4,ok,1"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.read_table(write(tmp_path / "t.csv", [line]))


def test_missing_repeated_or_empty_fails(tmp_path):
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.read_table(tmp_path / "none.csv")
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.read_table(write(tmp_path / "t.csv", ["1,2,ok,0,1", "1,2,ok,0,1"]))
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.read_table(write(tmp_path / "e.csv", []))


def test_record_names_each_corner(tmp_path):
    for corner, lines in (("ss_cold", ["-9.7,37,failed,,5", "-9.7,36,ok,0.3,5"]), ("ff_hot", ["5.3,1,ok,0.1,5"])):
        write(tmp_path / "spec" / "trim_sweep" / corner / trim_sweep.TABLE, lines)
    text, total = trim_sweep.record(tmp_path, "abc1234")
    assert total == 1
    assert "| ss_cold | -9.7 | 2 | 1 | +37 | 5.0 |" in text
    assert "| ff_hot | +5.3 | 1 | 0 | none | 5.0 |" in text
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.record(tmp_path / "elsewhere", "abc1234")
