import pytest

from gabdiv import spice

GOOD = """Circuit: * gabdiv channel
No. of Data Rows : 812
vp                  =  1.928000e+00
RESULT vp = 1.928000e+00
RESULT vn = 1.166000e+00
"""


def test_reads_echoed_results():
    assert spice.parse_results(GOOD, ["vp", "vn"]) == {"vp": 1.928, "vn": 1.166}


def test_missing_result_fails():
    with pytest.raises(spice.SimulationError, match="missing results: vn"):
        spice.parse_results(GOOD.replace("RESULT vn = 1.166000e+00\n", ""), ["vp", "vn"])


def test_empty_output_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_results("", ["vp"])


@pytest.mark.parametrize("line", ["RESULT vn = ", "RESULT vn = 1.1.6", "RESULT vn = nan",
                                  "RESULT vn 1.166", "RESULT vn = inf"])
def test_garbled_result_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.parse_results(GOOD.replace("RESULT vn = 1.166000e+00", line), ["vp", "vn"])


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
