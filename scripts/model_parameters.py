#!/usr/bin/env python3
"""Pulse model parameters at one corner from the core, short and shaper runs."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scupl import fit, spice  # noqa: E402

# bench, record or log that the fit reads
BENCHES = {
    "model_core": "core.txt",
    "model_short": "short.txt",
    "shaper": "shaper.log",
}


def simulate(bench, header, netlist, out):
    folder = out / bench
    deck = spice.render(ROOT / "benches" / f"{bench}.sp", header, netlist, ROOT, folder / f"{bench}.sp")
    start = time.monotonic()
    spice.run(deck, folder)
    return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner models, temperature and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="scupl_shaper and scupl_core (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("-j", "--jobs", type=int, default=1, choices=(1, 2), help="ngspice runs at once")
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        parser.error("a header and a netlist are needed")

    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = {bench: pool.submit(simulate, bench, arguments.header, arguments.netlist, arguments.out)
                    for bench in BENCHES}
            seconds = {bench: run.result() for bench, run in runs.items()}
        for bench in BENCHES:
            print(f"{bench}_seconds = {seconds[bench]:.1f}")
        parameters = fit.fit_corner(*(arguments.out / bench / name for bench, name in BENCHES.items()))
    except (spice.SpiceError, fit.FitError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1

    for name in fit.PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
