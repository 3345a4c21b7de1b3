import pytest

from gabdiv.equation import held_voltage, ideal_outputs


def test_known_answers():
    assert held_voltage(125e-12, 50e-12) == pytest.approx(1.9286, abs=1e-4)
    assert held_voltage(125e-12, 250e-12) == pytest.approx(1.1667, abs=1e-4)


def test_references_enter_with_their_sign():
    assert held_voltage(125e-12, 125e-12, vrefh=2.5, vrefl=0.5) == pytest.approx(1.5)
    assert held_voltage(125e-12, 125e-12, vrefh=0.5, vrefl=2.5) == pytest.approx(1.5)
    assert held_voltage(100e-12, 300e-12, vrefh=2.5, vrefl=0.5) == pytest.approx(1.0)


def test_node_capacitance_enters_each_side():
    v_p, v_n = ideal_outputs(150e-12, 150e-12, {"cref": 0.0, "dp": 1e-12, "dn": 0.0})
    assert v_p < v_n
    assert v_n - v_p == pytest.approx(3.3e-3, rel=0.02)


def test_refuses_empty_capacitance():
    with pytest.raises(ValueError):
        held_voltage(125e-12, 0.0)
