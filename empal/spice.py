"""A command bench's own ngspice deck, run at the corner that signoff sets."""

import math
import re
import subprocess
from pathlib import Path

FAILURES = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix", re.I | re.M)


class SpiceError(ValueError):
    pass


def write_deck(template, folder, header, netlist, name, lines=()):
    """The template with the corner's models and cells, then any further lines, included
    after its title line."""
    title, body = Path(template).read_text().split("\n", 1)
    deck = Path(folder) / name
    extra = "".join(f"{line}\n" for line in lines)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}")
    # No .spiceinit is written here. One in the run folder would replace the start-up
    # file that signoff names in SPICE_USERINIT_DIR, which holds the kit's ngbehavior
    # and the single thread.
    return deck


def check_log(returncode, log, name="the run"):
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} ({name})")
    failure = FAILURES.search(log)
    if failure:
        raise SpiceError(f"ngspice reports {failure.group(0).strip()!r} ({name})")
    return log


def run_deck(deck):
    """Runs the deck in its folder, keeps its log beside it, and fails on any ngspice error."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_file = deck.with_suffix(".log")
    log_file.write_text(log)
    return check_log(done.returncode, log, log_file.name)


def read_printed(text, names):
    """Values of the 'name = number' lines of a log: each name exactly once, finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S*)\s*$", text)
        if len(values) != 1:
            raise SpiceError(f"the run printed {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise SpiceError(f"the run printed {name} = {values[0]!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"the run printed {name} = {values[0]}")
        found[name] = value
    return found
