# ---------------------------------------------------------------------------
# spicerun.py   batch ngspice runs for the bench drivers
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such vector|Could not find include file|doAnalyses: ", re.M)


# leaves simulated from their layout, as the models configuration lists them
DRAWN = {"cco": "build/extracted/cco_merged.spice"}


class SimulationError(RuntimeError):
    pass


def leaf_path(root, cell):
    """Netlist of a leaf for a run outside signoff: extracted where drawn."""
    return Path(root) / DRAWN.get(cell, f"build/xschem/{cell}.spice")


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def includes(self, *more):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in more]
        return "\n".join(lines)


def run(deck, folder, name):
    """Run one deck in batch mode. Returns the log text and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}), see {log}")
    return text, cpu


def figure(name, value):
    """A figure for signoff, alone on its line."""
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, file=sys.stderr, flush=True)


def entry(main, name, *errors):
    """Run a bench driver, turning its simulation and measure errors into exit 1."""
    try:
        main()
    except (SimulationError, *errors) as error:
        note(f"{name}: {error}")
        sys.exit(1)
