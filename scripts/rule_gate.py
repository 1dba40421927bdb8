"""Runs the own rule checks on a GDS and fails on any violation or any check that cannot run."""

import re
import subprocess
import sys
from pathlib import Path

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
FIGURE = re.compile(r"^(\w+) = (\d+)$")


def run(check, gds, cell):
    result = subprocess.run([sys.executable, str(RULES), check, gds, cell],
                            capture_output=True, text=True, timeout=600)
    lines = result.stdout.strip().splitlines()
    match = FIGURE.match(lines[0]) if len(lines) == 1 else None
    if result.returncode != 0 or match is None:
        print(f"rule_gate: {check} did not give a figure (exit {result.returncode}): "
              f"{result.stderr.strip() or result.stdout.strip()}", file=sys.stderr)
        return None
    print(lines[0])
    return int(match.group(2))


def main(gds, cell):
    counts = [run(check, gds, cell) for check in ("latchup", "spacing")]
    if None in counts:
        return 2
    return 1 if any(counts) else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
