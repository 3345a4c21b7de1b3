import math
import random

import pytest

from gabdiv import trim
from gabdiv.equation import held_voltage

C_REF = 126.5e-12
C_NODE = 154e-12
UNIT = 0.25e-12


def synthetic_part(imbalance_pf, unit_scale, asymmetry_pf=0.0):
    """dV of an ideal charge-division channel whose trim unit is unit_scale of nominal."""
    c_dp, c_dn = trim.split(imbalance_pf)
    c_dp = c_dp * 1e-12 + C_NODE - 150e-12
    c_dn = c_dn * 1e-12 + C_NODE - 150e-12 + asymmetry_pf * 1e-12

    def measure(code):
        trim_p = UNIT * unit_scale * code if code > 0 else 0.0
        trim_n = -UNIT * unit_scale * code if code < 0 else 0.0
        return held_voltage(C_REF, c_dn + trim_n) - held_voltage(C_REF, c_dp + trim_p)

    return measure


def best(measure):
    return min(range(-63, 64), key=lambda code: abs(measure(code)))


@pytest.mark.parametrize("unit_scale", [0.9, 1.1])
@pytest.mark.parametrize("imbalance", [-12, -8, 0, 8, 12])
def test_lands_on_the_best_code(unit_scale, imbalance):
    measure = synthetic_part(imbalance, unit_scale, asymmetry_pf=0.3)
    result = trim.zero_trim(measure)
    assert result["code"] == best(measure)
    assert abs(result["residual"]) < 0.45e-3
    assert result["runs"] <= 4


@pytest.mark.parametrize("unit_scale", [0.9, 1.1])
def test_offset_before_trim_is_reported(unit_scale):
    result = trim.zero_trim(synthetic_part(12, unit_scale))
    # +12 pF on D+ lowers V(D+) by about 40 mV
    assert result["offset"] == pytest.approx(0.0397, rel=0.03)
    assert result["code"] < 0


def test_sign_of_the_code():
    # more capacitance on D- needs trim on D+, a positive code
    assert trim.zero_trim(synthetic_part(-8, 1.0))["code"] == pytest.approx(32, abs=1)
    assert trim.zero_trim(synthetic_part(8, 1.0))["code"] == pytest.approx(-32, abs=1)


def test_worst_residual_in_either_order():
    low, high = {"residual": 0.2e-3}, {"residual": -0.5e-3}
    assert trim.residual_max([low, high]) == pytest.approx(0.5e-3)
    assert trim.residual_max([high, low]) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("unit_scale", [0.9, 1.1])
@pytest.mark.parametrize("asymmetry", [1.2, 1.5, 1.8, -1.2, -1.5, -1.8])
def test_lands_on_the_best_code_with_a_large_asymmetry(unit_scale, asymmetry):
    for imbalance in range(-12, 13):
        measure = synthetic_part(imbalance, unit_scale, asymmetry_pf=asymmetry)
        result = trim.zero_trim(measure)
        assert result["code"] == best(measure), imbalance
        assert result["runs"] <= 4


def test_lands_beyond_the_secant_of_half_the_range():
    # a secant through codes 0 and +32 computes +58, where +59 leaves half the residual
    measure = synthetic_part(-12, 0.9, asymmetry_pf=1.2)
    result = trim.zero_trim(measure)
    assert result["code"] == best(measure) == 59
    assert abs(result["residual"]) < 0.25e-3


@pytest.mark.parametrize("asymmetry, code", [(1.9, 62), (2.0, 62), (2.1, 63), (2.5, 63), (-2.0, -62), (-2.5, -63)])
def test_lands_at_the_end_of_the_range(asymmetry, code):
    imbalance = -12 if asymmetry > 0 else 12
    measure = synthetic_part(imbalance, 0.9, asymmetry_pf=asymmetry)
    result = trim.zero_trim(measure)
    assert result["code"] == best(measure) == code
    assert result["runs"] <= 4


def test_nominal_step():
    # 2 V x 126.31 pF x 0.25 pF / (284.22 pF x 284.47 pF)
    assert trim.nominal_step() == pytest.approx(0.78112e-3, rel=1e-4)


def test_probe_at_the_predicted_code():
    # -45 mV over 0.78112 mV a code is +57.6
    assert trim.probe_code(-0.045) == 58
    assert trim.probe_code(0.045) == -58
    assert trim.probe_code(-0.020) == 32
    assert trim.probe_code(0.020) == -32
    assert trim.probe_code(0.0) == 32
    assert trim.probe_code(-0.060) == 63
    measure = synthetic_part(-12, 1.0)
    assert trim.zero_trim(measure)["probe"] == trim.probe_code(measure(0))


def test_dead_trim_fails():
    with pytest.raises(ValueError):
        trim.zero_trim(lambda code: 0.01)


def test_reversed_trim_fails():
    measure = synthetic_part(-8, 1.0)
    with pytest.raises(ValueError):
        trim.zero_trim(lambda code: measure(-code))


@pytest.mark.parametrize("garbled_code", [0, 32, None])
def test_garbled_reading_fails(garbled_code):
    measure = synthetic_part(-8, 1.0)

    def garbled(code):
        return math.nan if garbled_code is None or code == garbled_code else measure(code)

    with pytest.raises(ValueError):
        trim.zero_trim(garbled)


def test_readings_needed():
    # (2.968 x 80 uV / 50 uV)^2 is 22.6, and for a difference of two means 2 x (2.968 x 80 / 100)^2
    assert trim.readings_needed(50e-6) == 23
    assert trim.readings_needed(0.1e-3, compared=True) == 12
    assert trim.readings_needed(1e-3) == 1
    assert trim.RECOMMENDED_READINGS == 23
    with pytest.raises(ValueError):
        trim.readings_needed(0.0)


def test_each_code_is_read_as_often_as_asked():
    measure = synthetic_part(5, 1.0)
    calls = []

    def counted(code):
        calls.append(code)
        return measure(code)

    result = trim.zero_trim(counted, readings=5)
    assert len(calls) == 5 * result["runs"]
    assert result["readings"] == 5
    with pytest.raises(ValueError):
        trim.zero_trim(measure, readings=0)


def noisy(measure, rng):
    return lambda code: measure(code) + rng.gauss(0.0, trim.READING_NOISE)


def test_averaged_readings_on_a_noisy_part():
    rng = random.Random(7)
    printed = {1: [], trim.RECOMMENDED_READINGS: []}
    off_best = {1: 0, trim.RECOMMENDED_READINGS: 0}
    cost = {1: 0.0, trim.RECOMMENDED_READINGS: 0.0}
    for trial in range(150):
        measure = synthetic_part(rng.uniform(-12, 12), rng.choice([0.9, 1.0, 1.1]),
                                 asymmetry_pf=rng.uniform(-1.8, 1.8))
        target = best(measure)
        for readings in printed:
            result = trim.zero_trim(noisy(measure, rng), readings=readings)
            assert abs(result["code"] - target) <= 1
            assert result["runs"] <= 4
            printed[readings].append(result["residual"] - measure(result["code"]))
            off_best[readings] += result["code"] != target
            cost[readings] = max(cost[readings], abs(measure(result["code"])) - abs(measure(target)))

    # the printed residual carries 80 uV rms from one reading and 80 / sqrt(23) = 16.7 uV from 23
    def rms(values):
        return math.sqrt(sum(value * value for value in values) / len(values))

    assert 65e-6 < rms(printed[1]) < 95e-6
    assert 13e-6 < rms(printed[trim.RECOMMENDED_READINGS]) < 21e-6
    # a wrong neighbour costs the difference of the two residuals, held under 0.1 mV
    assert off_best[trim.RECOMMENDED_READINGS] < off_best[1]
    assert cost[trim.RECOMMENDED_READINGS] < 0.1e-3 < cost[1]


def test_split_about_zero_pressure():
    assert trim.split(12) == (156.0, 144.0)
    assert trim.split(-8) == (146.0, 154.0)


def trim_result(offset, probe, step, code, residual):
    return {"offset": offset, "probe": probe, "step": step, "code": code, "residual": residual}


def test_trim_table_round_trip_and_record(tmp_path):
    results = [trim_result(-5e-3 + k * 1e-3, 32, 0.7e-3, 7 + k, (-1) ** k * 0.1e-3 * (k + 1))
               for k in range(len(trim.IMBALANCES_PF))]
    folder = tmp_path / "spec" / "trim" / "ff_hot_sample_1"
    folder.mkdir(parents=True)
    trim.write_table(folder / trim.TABLE, results)
    rows = trim.read_table(folder / trim.TABLE)
    assert [row["code"] for row in rows] == [7, 8, 9, 10, 11]
    assert rows[0]["offset_mv"] == pytest.approx(-5.0)
    record = tmp_path / "record.md"
    trim.summary(tmp_path, record)
    assert "The worst residual is 0.5000 mV, on ff_hot_sample_1 at +12 pF" in record.read_text()


def test_trim_table_missing_or_garbled(tmp_path):
    path = tmp_path / trim.TABLE
    with pytest.raises(ValueError):
        trim.read_table(path)
    path.write_text(",".join(trim.COLUMNS) + "\n-12,1.0,32,0.7,x,0.1\n")
    with pytest.raises(ValueError):
        trim.read_table(path)
    path.write_text(",".join(trim.COLUMNS) + "\n-12,1.0,32,0.7,3,0.1\n")
    with pytest.raises(ValueError):
        trim.read_table(path)
