# ============================================================================
# spice.py    Decks of the command benches, run through ngspice
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasureError, supply

FAILURE = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted")


@dataclass
class Run:
    """What signoff gives a command bench: its run folder, supply, mode, header and cell netlists."""
    folder: Path
    vdd: float
    speed: int
    header: str
    netlist: str


def signoff_run(environment=None):
    """The command bench's Run from the environment that signoff sets. Outside signoff it raises."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED") if not environment.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: this is a signoff command bench")
    try:
        speed = int(float(environment["SIGNOFF_SPEED"]))
    except ValueError:
        raise MeasureError(f"SIGNOFF_SPEED is {environment['SIGNOFF_SPEED']!r}, not a mode") from None
    return Run(Path(environment["SIGNOFF_DIR"]), supply(environment.get("SIGNOFF_VDD")), speed,
               environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])


def deck_body(path):
    """The deck less its title line and .end, with its includes made absolute, to follow the sign-off header.

    An include that names no folder and is not beside the deck is one that the bench writes
    into its run folder, and is left as it is.
    """
    path = Path(path).resolve()
    if not path.is_file():
        raise MeasureError(f"no deck at {path}")
    lines = []
    for line in path.read_text().splitlines()[1:]:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not Path(match[1]).is_absolute() and (path.parent / match[1]).exists():
            line = f'.include "{(path.parent / match[1]).resolve()}"'
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def simulate(folder, name, title, header, netlist, body, extra=""):
    """Write name.sp in folder, run it in batch mode, and return its log. A failed run raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n{extra}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if FAILURE.match(line)]
    if done.returncode or problems:
        raise MeasureError(f"ngspice failed in the {name} run: {(problems or ['exit code %d' % done.returncode])[0].strip()}")
    return text


def printed(log, name):
    """A value that the run printed as 'name = number'. One missing or unreadable raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]!r} is not a number") from None
