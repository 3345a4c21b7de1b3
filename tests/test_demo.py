import pytest

from gabdiv import demo, track


def test_default_is_the_track_sweep():
    points, warnings = demo.parse_points([])
    assert points == track.SENSOR_POINTS
    assert warnings == []


@pytest.mark.parametrize("argument", ["abc,150", "0,150", "-50,150", "150,1001", "150", "nan,150"])
def test_refused_values(argument):
    with pytest.raises(ValueError):
        demo.parse_points([argument])


def test_outside_range_warns_and_runs():
    points, warnings = demo.parse_points(["40,300"])
    assert points == [(40.0, 300.0)]
    assert len(warnings) == 2


def test_refusal_exits_before_simulating(capsys):
    assert demo.main(["x,150"]) == 2
    assert "not a number" in capsys.readouterr().err
