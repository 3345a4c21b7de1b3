import pytest

from gabdiv import dnl

UNIT = 0.25e-12
IDLE = 0.1e-12


def half(magnitude, weights):
    return IDLE + UNIT * sum(weight for bit, weight in enumerate(weights) if magnitude >> bit & 1)


def write_caps(path, dp_weights=(1, 2, 4, 8, 16, 32), dn_weights=(1, 2, 4, 8, 16, 32), dp_shift=None, dn_shift=None):
    """A synthetic array. A shift (code, units) adds units to that half at every magnitude from code on."""
    lines = []
    for sign in (0, 1):
        for magnitude in range(64):
            c_dp, c_dn = IDLE, IDLE
            if sign == 0:
                c_dp = half(magnitude, dp_weights)
                if dp_shift and magnitude >= dp_shift[0]:
                    c_dp += dp_shift[1] * UNIT
            else:
                c_dn = half(magnitude, dn_weights)
                if dn_shift and magnitude >= dn_shift[0]:
                    c_dn += dn_shift[1] * UNIT
            lines.append(f"{sign} {magnitude} {c_dp:.9e} {c_dn:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return dnl.figures(dnl.read_caps(path))


def test_ideal_ramp(tmp_path):
    result = run(write_caps(tmp_path / "caps.txt"))
    assert result["step_err_max_lsb"] < 1e-6
    assert result["lsb_ff"] == pytest.approx(250, rel=1e-6)
    assert result["idle_mismatch_ff"] == pytest.approx(0, abs=1e-6)


def test_short_bit_three(tmp_path):
    # bit 3 of the DP half weighs 7 units, so the LSB is 125/126 units
    caps = dnl.read_caps(write_caps(tmp_path / "caps.txt", dp_weights=(1, 2, 4, 7, 16, 32)))
    lsb, errors = dnl.step_errors(dnl.signed_trim(caps))
    error = dict(errors)
    assert lsb == pytest.approx(UNIT * 125 / 126)
    assert error[7] == pytest.approx(1.0)
    assert error[-8] == pytest.approx(126 / 125 - 1)
    assert dnl.worst_step(errors) == (15, pytest.approx(2 * 126 / 125 - 1))


@pytest.mark.parametrize("dp_units, dn_units, worst", [(0.5, 0.3, 9), (0.3, 0.5, -20)])
def test_worst_of_two(tmp_path, dp_units, dn_units, worst):
    path = write_caps(tmp_path / "caps.txt", dp_shift=(10, dp_units), dn_shift=(20, dn_units))
    result = run(path)
    lsb_units = (126 + dp_units + dn_units) / 126
    assert result["worst_step_from"] == worst
    assert result["step_err_max_lsb"] == pytest.approx((1 + max(dp_units, dn_units)) / lsb_units - 1)


def test_missing_file(tmp_path):
    with pytest.raises(dnl.TrimDataError, match="no such file"):
        dnl.read_caps(tmp_path / "caps.txt")


def test_garbled_line(tmp_path):
    path = write_caps(tmp_path / "caps.txt")
    lines = path.read_text().splitlines()
    lines[40] = "0 40 3.2e-12"
    path.write_text("\n".join(lines))
    with pytest.raises(dnl.TrimDataError, match="expected sign"):
        dnl.read_caps(path)


def test_not_a_number(tmp_path):
    path = write_caps(tmp_path / "caps.txt")
    lines = path.read_text().splitlines()
    lines[69] = "1 5 1.0e-13 x"
    path.write_text("\n".join(lines))
    with pytest.raises(dnl.TrimDataError, match="not a number"):
        dnl.read_caps(path)


def test_missing_code(tmp_path):
    path = write_caps(tmp_path / "caps.txt")
    lines = [line for line in path.read_text().splitlines() if line.split()[:2] != ["1", "17"]]
    path.write_text("\n".join(lines))
    with pytest.raises(dnl.TrimDataError, match="1/17"):
        dnl.read_caps(path)


def test_short_file(tmp_path):
    path = write_caps(tmp_path / "caps.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:64]))
    with pytest.raises(dnl.TrimDataError, match="64 codes missing"):
        dnl.read_caps(path)


def test_command_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        dnl.main()
    assert "no such file" in str(exit_info.value.code)


def write_shape(path, extra=0.01e-12, skip=None):
    lines = []
    for sign in (0, 1):
        for magnitude in (0, 1, 2, 4, 8, 16, 32):
            for volts in (0.5, 1.0, 1.5):
                if (sign, magnitude, volts) == skip:
                    continue
                bump = extra if (sign, volts) == (1, 0.5) else 0.0
                lines.append(f"{sign} {magnitude} {volts} {0.6e-12 + magnitude * 0.25e-12 + bump * magnitude}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shape_of_each_bit(tmp_path):
    shape = dnl.read_shape(write_shape(tmp_path / "shape.txt"))
    assert shape["p"][4] == [(0.5, pytest.approx(1e-12)), (1.0, pytest.approx(1e-12)), (1.5, pytest.approx(1e-12))]
    # the bump is on the dn half only, in proportion to the weight
    assert shape["n"][8][0][1] - shape["n"][8][1][1] == pytest.approx(0.08e-12)
    assert shape["p"][8][0][1] == pytest.approx(shape["p"][8][1][1])


def test_shape_missing_state(tmp_path):
    with pytest.raises(dnl.TrimDataError):
        dnl.read_shape(write_shape(tmp_path / "shape.txt", skip=(1, 0, 1.0)))


def test_shape_garbled(tmp_path):
    path = write_shape(tmp_path / "shape.txt")
    path.write_text(path.read_text() + "0 4 1.2 many\n")
    with pytest.raises(dnl.TrimDataError):
        dnl.read_shape(path)
    with pytest.raises(dnl.TrimDataError):
        dnl.read_shape(tmp_path / "none.txt")
