"""Runnable copies of the bench decks and their ngspice runs."""

import math
import os
import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


# Lines of an ngspice log that end a run as failed. ngspice -b exits with 0
# after many of them, so the log is read as well as the exit status.
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted"
    r"|.*no such vector|.*measure .* failed|.*could not find|.*unknown subckt|.*not found\b)",
    re.IGNORECASE)


def render(deck, header, netlist, root, out, parameters=None):
    """Write a copy of deck with the corner header and the cell netlist included.

    The title stays the first line, the two includes follow it, then a .param
    line for each of the given parameters, $ROOT becomes the project root, and
    the control block runs on one thread.
    """
    deck, out = Path(deck), Path(out)
    for source in (deck, header, netlist):
        if not Path(source).is_file():
            raise SpiceError(f"{source}: no such file")
    lines = deck.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck}: empty deck")

    body = [line.replace("$ROOT", str(Path(root).resolve())) for line in lines[1:]]
    controls = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise SpiceError(f"{deck}: {len(controls)} .control lines, one expected")
    body.insert(controls[0] + 1, "set num_threads=1")

    settings = []
    for name, value in (parameters or {}).items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise SpiceError(f"{name!r} is not a parameter name")
        if not math.isfinite(float(value)):
            raise SpiceError(f"parameter {name} is {value}")
        settings.append(f".param {name}={float(value)!r}")

    text = [lines[0],
            f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}"] + settings + body
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out


# The kit's compact models are OSDI modules that ngspice loads at start from
# the .spiceinit of the run folder.
def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"


def spiceinit(folder):
    modules = sorted(kit_models().glob("*.osdi"))
    if not modules:
        raise SpiceError(f"{kit_models()}: no OSDI modules of the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in modules]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failures(log_text):
    return [line for line in log_text.splitlines() if FAILURE.match(line)]


def run(deck, folder):
    """Run ngspice -b on deck inside folder, with its log beside it."""
    deck, folder = Path(deck).resolve(), Path(folder)
    if not deck.is_file():
        raise SpiceError(f"{deck}: no such deck")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / (deck.stem + ".log")
    spiceinit(folder)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {status}, see {log}")
    bad = failures(text)
    if bad:
        raise SpiceError(f"{deck.name}: {bad[0].strip()} (see {log})")
    return log
