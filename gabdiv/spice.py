"""Deck writer and ngspice runner for the command benches."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

NUMBER_LINE = r"^%s(\w+)\s*=\s*(\S+)\s*$"
FATAL = re.compile(
    r"^\s*(error\b|.*simulation interrupted|.*timestep too small|.*singular matrix"
    r"|.*no such vector|.*could not find|.*unknown model|.*measure .* failed|.*aborted)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner of the run, from the environment that signoff gives a command bench."""

    def __init__(self, header, netlist, folder, name, vdd, vrefh, vrefl, temp):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.name = name
        self.vdd = vdd
        self.vrefh = vrefh
        self.vrefl = vrefl
        self.temp = temp

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                  "SIGNOFF_VREFH", "SIGNOFF_VREFL", "SIGNOFF_TEMP"]
        missing = [key for key in needed if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        return cls(
            os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"],
            os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VREFH"]),
            float(os.environ["SIGNOFF_VREFL"]),
            float(os.environ["SIGNOFF_TEMP"]),
        )


def deck_text(corner, title, bench, params=None):
    """A run of one bench file at the corner: its header and cells, the bench, then the bench's
    parameters, which override the bench's own defaults."""
    lines = ["* " + title, ".include %s" % corner.header, ".include %s" % corner.netlist,
             ".include %s" % (ROOT / "cells" / "gabdiv.spice"), ".include %s" % (ROOT / "benches" / bench)]
    if params:
        lines.append(".param " + " ".join("%s=%s" % item for item in params.items()))
    return "\n".join(lines) + "\n.end\n"


def parse_results(text, expected, prefix="result_"):
    """Figures printed as 'result_name = value', or as 'name = value' with no prefix. Every
    expected one must be a finite number, printed once or always alike."""
    pattern = re.compile(NUMBER_LINE % prefix)
    values = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            if prefix and line.strip().startswith(prefix):
                raise SimulationError("unparsed result line: %r" % line.strip())
            continue
        name, raw = match.groups()
        if name not in expected and not prefix:
            continue
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError("result %s is not a number: %r" % (name, raw)) from None
        if not math.isfinite(value):
            raise SimulationError("result %s is not finite: %r" % (name, raw))
        if name in values and values[name] != value:
            raise SimulationError("result %s is printed twice, as %r and %r" % (name, values[name], value))
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError("missing results: %s" % ", ".join(missing))
    return values


def check_log(text):
    for line in text.splitlines():
        if FATAL.match(line):
            raise SimulationError("ngspice: %s" % line.strip())


def run(corner, name, deck, expected, prefix="result_"):
    """Run one deck in its own folder with one thread, and return its checked results."""
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError("ngspice exited with %d in %s" % (done.returncode, folder))
    try:
        check_log(text)
        return parse_results(text, expected, prefix)
    except SimulationError as error:
        raise SimulationError("%s (log: %s)" % (error, folder / "run.log")) from None
