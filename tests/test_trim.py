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


def test_dead_trim_fails():
    with pytest.raises(ValueError):
        trim.zero_trim(lambda code: 0.01)


def test_split_about_zero_pressure():
    assert trim.split(12) == (156.0, 144.0)
    assert trim.split(-8) == (146.0, 154.0)
