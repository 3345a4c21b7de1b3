"""Mode changes of the power-down: EN toggled between cycles, EN low through the supply ramp, and
the energy of a wake-up and a whole cycle.

As a command bench it runs every case at the corner that signoff gives and writes modes.json. With
--summary RUN_FOLDER it writes the record of a run over its corners.
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import records, spice, track, wake

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "modes.md"
TABLE = "modes.json"
CYCLES = 4
POWER_DOWNS = 3
MEASUREMENTS_PER_SECOND = 250
CYCLE_US = 50
FIGURES = [
    ("hold_drop_error_uv", "uV", "first cycle after EN fell during a hold, against the running cycle"),
    ("toggle_error_max_uv", "uV", "worst cycle of three with EN toggled every 32 us"),
    ("out_low_max_mv", "mV", "highest output at the end of a 6.5 us power-down"),
    ("ramp_error_uv", "uV", "cycle after EN rose once the supply had ramped with EN low"),
    ("e_wake_nj", "nJ", "VDD energy of the 10 us wake-up"),
    ("e_cycle_nj", "nJ", "VDD energy of one whole 50 us cycle after it"),
    ("asleep_na", "nA", "VDD current with EN low in the energy run, with its node shunts"),
    ("p_average_uw", "uW", "average VDD power at 250 measurements a second"),
]


def toggle_results():
    names = ["vp_%d" % k for k in range(CYCLES)] + ["vn_%d" % k for k in range(CYCLES)]
    return names + ["out_low_mv_%d" % k for k in range(POWER_DOWNS)]


def toggle_deck(corner, c_dp, c_dn):
    return spice.deck_text(corner, "gabdiv enable toggled, C_D+ %g pF, C_D- %g pF" % (c_dp, c_dn),
                           "modes_toggle.sp", {"cdp": "%gp" % c_dp, "cdn": "%gp" % c_dn})


def average_power(e_wake, e_cycle, pd_current, vdd, rate=MEASUREMENTS_PER_SECOND,
                  awake=(wake.WAKE_US + CYCLE_US) * 1e-6):
    """Average VDD power in watts when each of rate measurements a second takes a wake-up and a whole
    cycle, and the macro sleeps the rest of the time."""
    if rate * awake >= 1:
        raise ValueError("%g measurements a second leave no time asleep" % rate)
    if min(e_wake, e_cycle, pd_current) < 0:
        raise ValueError("a negative energy or current")
    return rate * (e_wake + e_cycle) + (1 - rate * awake) * pd_current * vdd


def figures(steady, toggled, ramp, energy, vdd):
    """The figures of the bench from its runs, in the units of FIGURES. The energy run sleeps for
    5 us before its wake-up, and its current over the second half of that is taken as the sleeping
    current. It includes the run's 1 Tohm node shunts, about 2 nA, and so bounds the power-down
    current from above."""
    asleep = energy["asleep_na"] * 1e-9
    cycles = [(toggled["vp_%d" % k], toggled["vn_%d" % k]) for k in range(CYCLES)]
    errors = [wake.wake_error(steady, cycle) for cycle in cycles[1:]]
    return {
        "hold_drop_error_uv": errors[0] * 1e6,
        "toggle_error_max_uv": max(errors) * 1e6,
        "out_low_max_mv": max(toggled["out_low_mv_%d" % k] for k in range(POWER_DOWNS)),
        "ramp_error_uv": wake.wake_error(steady, (ramp["vp"], ramp["vn"])) * 1e6,
        "e_wake_nj": energy["e_wake_nj"],
        "e_cycle_nj": energy["e_cycle_nj"],
        "asleep_na": asleep * 1e9,
        "p_average_uw": average_power(energy["e_wake_nj"] * 1e-9, energy["e_cycle_nj"] * 1e-9,
                                      asleep, vdd) * 1e6,
    }


def main():
    corner = spice.Corner.from_environment()
    c_dp, c_dn = wake.POINT_PF
    with ThreadPoolExecutor(max_workers=track.jobs()) as pool:
        steady = pool.submit(track.run_point, corner, c_dp, c_dn)
        toggled = pool.submit(spice.run, corner, "toggled", toggle_deck(corner, c_dp, c_dn), toggle_results())
        ramp = pool.submit(wake.run_woken, corner, "ramp", c_dp, c_dn,
                           {"ramp_on": 1, "ramp_t0": "1u", "ramp_t": "1u", "en_td": "5u"})
        energy = pool.submit(wake.run_woken, corner, "energy", c_dp, c_dn, {"short": 0, "en_td": "5u"})
        result = figures(steady.result(), toggled.result(), ramp.result(), energy.result(), corner.vdd)
    (corner.folder / TABLE).write_text(json.dumps(result, indent=1) + "\n")
    for name, _, _ in FIGURES:
        print("%s = %.4f" % (name, result[name]))


def read_corner(folder):
    path = Path(folder) / TABLE
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise ValueError("%s is garbled" % path) from None
    missing = [name for name, _, _ in FIGURES if not isinstance(result.get(name), (int, float))]
    if missing:
        raise ValueError("%s has no %s" % (path, ", ".join(missing)))
    return result


ACQUISITION = [
    ("held_v", "V", "held level of both outputs, set by its 10 Gohm tie against the leakage"),
    ("t_acq_us", "us", "a 5 pF capacitor at VSS joins OUTP through 250 ohm, time to settle within 10 uV"),
    ("dip_mv", "mV", "the output's dip when it joins"),
    ("psrr_1k_db", "dB", "held output's rejection of VDD ripple at 1 kHz"),
    ("psrr_100k_db", "dB", "at 100 kHz"),
    ("psrr_1meg_db", "dB", "at 1 MHz"),
    ("psrr_min_db", "dB", "least from 100 Hz to 100 kHz"),
]


def read_acquisition(folder):
    """The figures of an acquisition run, from its log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    return spice.parse_results(path.read_text(errors="replace"), [name for name, _, _ in ACQUISITION], prefix="")


def summary(run_folder, corners, commit=None, record=RECORD):
    commit = commit or records.commit_label()
    results = {corner: read_corner(Path(run_folder) / "spec" / "modes" / corner) for corner in corners}
    acquired = {corner: read_acquisition(Path(run_folder) / "spec" / "acquisition" / corner) for corner in corners}
    lines = ["# Mode changes", "",
             "Made by `make modes` at commit %s, with every block extracted, at C_D+ 100 pF and C_D- 200 pF."
             % commit, "The running cycle that each error is taken against is the short cycle of the track bench.", "",
             "| figure | unit | %s |" % " | ".join(corners), "|---|---|%s" % ("---|" * len(corners))]
    for name, unit, about in FIGURES:
        lines.append("| %s (%s) | %s | %s |" % (name, about, unit,
                                                 " | ".join("%.4g" % results[corner][name] for corner in corners)))
    lines += ["", "## Acquisition and supply rejection", "",
              "From the acquisition bench of the same run.", "",
              "| figure | unit | %s |" % " | ".join(corners), "|---|---|%s" % ("---|" * len(corners))]
    for name, unit, about in ACQUISITION:
        lines.append("| %s (%s) | %s | %s |" % (name, about, unit,
                                                 " | ".join("%.4g" % acquired[corner][name] for corner in corners)))
    record.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--summary":
            summary(sys.argv[2], sys.argv[3].split(","))
        else:
            main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print("modes: %s" % error, file=sys.stderr)
        sys.exit(1)
