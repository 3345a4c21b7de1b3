"""Deck writer and ngspice runner for the command benches."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
LEAF_CELLS = ["gd_bias", "gd_switches", "gd_sh", "gd_buf", "gd_trim"]

RESULT = re.compile(r"^result_(\w+)\s*=\s*(\S+)\s*$")
FATAL = re.compile(
    r"^\s*(error\b|.*simulation interrupted|.*timestep too small|.*singular matrix"
    r"|.*no such vector|.*could not find|.*unknown model|.*measure .* failed|.*aborted)",
    re.IGNORECASE,
)

# kit library sections for each process corner
LIB_SECTIONS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
}


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner of the run: from signoff's environment, or typical for the demo."""

    def __init__(self, header, netlist, folder, name, vdd, seed, vrefh=2.5, vrefl=0.5):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.name = name
        self.vdd = vdd
        self.seed = seed
        self.vrefh = vrefh
        self.vrefl = vrefl

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                  "SIGNOFF_VREFH", "SIGNOFF_VREFL"]
        missing = [key for key in needed if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        return cls(
            os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"],
            os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]),
            os.environ.get("SIGNOFF_SEED", ""),
            float(os.environ["SIGNOFF_VREFH"]),
            float(os.environ["SIGNOFF_VREFL"]),
        )

    @classmethod
    def typical(cls, folder):
        """Typical corner written here, for runs outside signoff."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        sections = LIB_SECTIONS["tt"]
        lines = ["* tt, 3.3 V, 27 C"]
        lines += [
            ".lib %s %s" % (MODELS / "cornerMOSlv.lib", sections["mos"]),
            ".lib %s %s" % (MODELS / "cornerMOShv.lib", sections["mos"]),
            ".lib %s %s" % (MODELS / "cornerRES.lib", sections["res"]),
            ".lib %s %s" % (MODELS / "cornerCAP.lib", sections["cap"]),
            ".lib %s %s" % (MODELS / "cornerHBT.lib", sections["hbt"]),
            ".lib %s %s" % (MODELS / "cornerDIO.lib", sections["dio"]),
            ".include %s" % (MODELS / "sg13g2_bondpad.lib"),
            ".temp 27",
            ".param vdd=3.3 vrefh=2.5 vrefl=0.5",
        ]
        header = folder / "header.spice"
        header.write_text("\n".join(lines) + "\n")
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "cells" / (cell + ".spice")).read_text() for cell in LEAF_CELLS))
        return cls(header, netlist, folder, "tt", 3.3, "")


def deck_text(corner, title, body, environment=("benches/testbench.sp", "benches/phases.sp")):
    lines = ["* " + title, ".include %s" % corner.header, ".include %s" % corner.netlist,
             ".include %s" % (ROOT / "cells" / "gabdiv.spice")]
    lines += [".include %s" % (ROOT / path) for path in environment]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def read_at(node, name, time):
    """Control lines that read v(node) at one instant into result_name to 12 digits. meas keeps
    7 digits, so a coarse reading is refined by a second one of the small remainder."""
    return "\n".join([
        "meas tran %s_coarse find v(%s) at=%g" % (name, node, time),
        "let %s_rest = v(%s) - %s_coarse" % (name, node, name),
        "meas tran %s_fine find %s_rest at=%g" % (name, name, time),
        "let result_%s = %s_coarse + %s_fine" % (name, name, name),
    ])


def parse_results(text, expected):
    """Figures printed as 'result_name = value'; every expected one must be a finite number."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            if line.strip().startswith("result_"):
                raise SimulationError("unparsed result line: %r" % line.strip())
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError("result %s is not a number: %r" % (name, raw)) from None
        if not math.isfinite(value):
            raise SimulationError("result %s is not finite: %r" % (name, raw))
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError("missing results: %s" % ", ".join(missing))
    return values


def check_log(text):
    for line in text.splitlines():
        if FATAL.match(line):
            raise SimulationError("ngspice: %s" % line.strip())


def run(corner, name, deck, expected):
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
        return parse_results(text, expected)
    except SimulationError as error:
        raise SimulationError("%s (log: %s)" % (error, folder / "run.log")) from None
