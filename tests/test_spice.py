import pytest

from gabdiv import spice

GOOD = """Circuit: * gabdiv channel
No. of Data Rows : 812
vp                  =  1.928000e+00
result_vp = 1.928000123456e+00
result_vn = 1.166000000000e+00
"""


def test_reads_echoed_results():
    assert spice.parse_results(GOOD, ["vp", "vn"]) == {"vp": 1.928000123456, "vn": 1.166}


def test_reads_twelve_digits():
    # 0.12 uV apart at 1.928 V must stay apart
    assert spice.parse_results(GOOD, ["vp"])["vp"] - 1.928 == pytest.approx(1.23456e-7, rel=1e-4)


def test_missing_result_fails():
    with pytest.raises(spice.SimulationError, match="missing results: vn"):
        spice.parse_results(GOOD.replace("result_vn = 1.166000000000e+00\n", ""), ["vp", "vn"])


def test_empty_output_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_results("", ["vp"])


@pytest.mark.parametrize("line", ["result_vn = ", "result_vn = 1.1.6", "result_vn = nan",
                                  "result_vn 1.166", "result_vn = inf"])
def test_garbled_result_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.parse_results(GOOD.replace("result_vn = 1.166000000000e+00", line), ["vp", "vn"])


@pytest.mark.parametrize("line", [
    "Error: &vp: no such variable.",
    "doAnalyses: TRAN:  Timestep too small; time = 3.1e-06",
    "Error on line 212 :",
    "tran simulation(s) aborted",
    "    Simulation interrupted due to error!",
])
def test_ngspice_errors_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(GOOD + line + "\n")


def test_clean_log_passes():
    spice.check_log(GOOD)
