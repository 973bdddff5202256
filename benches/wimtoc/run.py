# ----------------------------------------------------------------------------
# run.py: ngspice decks of the command benches
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such command|Undefined parameter", re.M)


CPU_SECONDS = []          # every ngspice run of this process, for the benches' own CPU figures

# ngspice's own verdict on a failed operating point. A failed gmin stepping is not one:
# source stepping may still complete, and a later "Timestep too small" is then a stall.
NO_OPERATING_POINT = re.compile(r"Transient op failed|operating point could not be simulated|source stepping failed")


class Corner:
    """The corner that the sign-off tool sets in the environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.cscale = float(environ["SIGNOFF_CSCALE"])
            self.cwire = float(environ["SIGNOFF_CWIRE"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the bench runs under signoff, which sets SIGNOFF_*: {error}") from None


def deck(corner, title, body, levels=("spice/vco.spice",), temp=None):
    """Text of a deck on the corner's models and the bench's cells, at temp where given."""
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f'.include "{ROOT / level}"' for level in levels]
    return "\n".join(lines + [body.strip(), ".end", ""])


def ngspice(corner, name, text, stop=None):
    """Run one deck in the corner's folder; returns (log text, CPU seconds).

    An aborted transient can still exit 0, so the log is read for errors and, for a
    transient, for the last time point.
    """
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU_SECONDS.append(seconds)
    if done.returncode != 0 or FATAL.search(log):
        found = FATAL.search(log)
        raise MeasureError(f"ngspice failed on {name}: {found[0] if found else 'exit ' + str(done.returncode)}; see {corner.folder / name}.log")
    if stop is not None:
        ends = [float(value) for value in re.findall(r"^ENDTIME\s*=\s*(\S+)", log, re.M)]
        if not ends or ends[-1] < stop * 0.999:
            raise MeasureError(f"{name} stopped before {stop:g} s; see {corner.folder / name}.log")
    return log, seconds


def ngspice_with_aids(corner, name, text_of, aids, stop=None, start_held=None):
    """ngspice on the deck text_of(aid) for each aid in turn until its operating point
    converges; returns (log text, CPU seconds of every attempt). The log of a failed
    operating point is kept as NAME_no_operating_point_K.log, and any other failure
    ends the runs. start_held, where given, reads the finished run and returns why its
    starting state is not the one the deck sets, or None; such a run counts as a failed
    operating point."""
    seconds = 0.0
    for attempt, aid in enumerate(aids):
        path = corner.folder / f"{name}.log"
        try:
            log, spent = ngspice(corner, name, text_of(aid), stop)
        except MeasureError:
            seconds += CPU_SECONDS[-1]
            if not NO_OPERATING_POINT.search(path.read_text()):
                raise
        else:
            seconds += spent
            wrong = start_held() if start_held else None
            if wrong is None:
                return log, seconds
            path.write_text(f"{log}\nstarting state not held: {wrong}\n")
        path.rename(corner.folder / f"{name}_no_operating_point_{attempt}.log")
    raise MeasureError(f"{name}: no operating point with any aid")
