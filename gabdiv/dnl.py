import math
import os
import sys
from pathlib import Path

CAPS_FILE = "trim_caps.txt"
SHAPE_FILE = "trim_shape.txt"
BIT_WEIGHTS = (1, 2, 4, 8, 16, 32)
MAGNITUDES = range(64)
SIGNS = (0, 1)


class TrimDataError(Exception):
    pass


def read_caps(path):
    """Return {(sign, magnitude): (c_dp, c_dn)} in farad, one entry for each of the 128 states."""
    path = Path(path)
    if not path.is_file():
        raise TrimDataError(f"{path}: no such file")

    caps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise TrimDataError(f"{path}:{number}: expected sign, magnitude, C(DP), C(DN): {line!r}")
        try:
            sign, magnitude = int(words[0]), int(words[1])
            c_dp, c_dn = float(words[2]), float(words[3])
        except ValueError:
            raise TrimDataError(f"{path}:{number}: not a number: {line!r}") from None
        if sign not in SIGNS or magnitude not in MAGNITUDES:
            raise TrimDataError(f"{path}:{number}: no such code: {line!r}")
        if not (math.isfinite(c_dp) and math.isfinite(c_dn)):
            raise TrimDataError(f"{path}:{number}: not a finite capacitance: {line!r}")
        if (sign, magnitude) in caps:
            raise TrimDataError(f"{path}:{number}: code given twice: {line!r}")
        caps[sign, magnitude] = (c_dp, c_dn)

    missing = [f"{sign}/{magnitude}" for sign in SIGNS for magnitude in MAGNITUDES if (sign, magnitude) not in caps]
    if missing:
        raise TrimDataError(f"{path}: {len(missing)} codes missing (sign/magnitude), first {missing[0]}")
    return caps


def read_shape(path):
    """{side: {weight: [(volts, farad), ...]}} with the capacitance that each bit alone adds to its
    side over the pin range, from the trim_shape run. Side p is sign 0, side n sign 1."""
    path = Path(path)
    if not path.is_file():
        raise TrimDataError(f"{path}: no such file")

    measured = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            sign, magnitude, volts, farad = int(words[0]), int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise TrimDataError(f"{path}:{number}: expected sign, magnitude, volts, C: {line!r}") from None
        if sign not in SIGNS or magnitude not in (0,) + BIT_WEIGHTS or not math.isfinite(farad):
            raise TrimDataError(f"{path}:{number}: no such state or not finite: {line!r}")
        if (sign, magnitude, volts) in measured:
            raise TrimDataError(f"{path}:{number}: state given twice: {line!r}")
        measured[sign, magnitude, volts] = farad

    levels = sorted({volts for _, _, volts in measured})
    shape = {}
    for sign, side in zip(SIGNS, ("p", "n")):
        shape[side] = {}
        for weight in BIT_WEIGHTS:
            curve = []
            for volts in levels:
                if (sign, weight, volts) not in measured or (sign, 0, volts) not in measured:
                    raise TrimDataError(f"{path}: sign {sign}, magnitude {weight} or 0 is missing at {volts} V")
                curve.append((volts, measured[sign, weight, volts] - measured[sign, 0, volts]))
            shape[side][weight] = curve
    if len(levels) < 3:
        raise TrimDataError(f"{path}: {len(levels)} levels, too few for a curve")
    return shape


def signed_codes(caps):
    """{code: (C(DP), C(DN))} for the signed codes -63 to +63, negative codes with T6 high. T6 high
    at magnitude 0 is no code of its own."""
    codes = {}
    for (sign, magnitude), pair in caps.items():
        if not (sign and magnitude == 0):
            codes[-magnitude if sign else magnitude] = pair
    return codes


def signed_trim(caps):
    """C(DP) - C(DN) for the signed codes -63 to +63, keyed by code."""
    return {code: c_dp - c_dn for code, (c_dp, c_dn) in signed_codes(caps).items()}


def step_errors(trim):
    """LSB and the list of (code, error) for each step from code to code + 1, in LSB."""
    lsb = (trim[63] - trim[-63]) / 126
    if not lsb > 0:
        raise TrimDataError(f"the trim does not rise from code -63 to +63 (LSB {lsb:g} F)")
    return lsb, [(code, abs((trim[code + 1] - trim[code]) / lsb - 1)) for code in range(-63, 63)]


def worst_step(errors):
    """The (code, error) with the largest error; the lowest code wins a tie."""
    worst = errors[0]
    for code, error in errors[1:]:
        if error > worst[1]:
            worst = (code, error)
    return worst


def figures(caps):
    trim = signed_trim(caps)
    lsb, errors = step_errors(trim)
    code, error = worst_step(errors)
    c_dp, c_dn = caps[0, 0]
    return {
        "step_err_max_lsb": error,
        "worst_step_from": code,
        "worst_step_to": code + 1,
        "lsb_ff": lsb * 1e15,
        "idle_mismatch_ff": abs(c_dp - c_dn) * 1e15,
        "zero_sign_diff_ff": abs((caps[1, 0][0] - caps[1, 0][1]) - trim[0]) * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set, so the trim_dnl run folder is unknown")
    try:
        results = figures(read_caps(Path(folder) / CAPS_FILE))
    except TrimDataError as error:
        sys.exit(f"error: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
