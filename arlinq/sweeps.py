# ==============================================================================
# sweeps.py : full block sweeps against the short characterisation
# ==============================================================================

import argparse
import functools
import importlib
import sys
from pathlib import Path

from . import ngspice
from .measure import MeasurementError

BLOCKS = ("dco", "dtc", "tdc", "counter")


def run(folder, corner, blocks=BLOCKS):
    """Every block's full sweep beside its short characterisation, side by side.

    A block whose sweep fails is reported with its error, and the others still run.
    """
    def one(name):
        try:
            return importlib.import_module(f"arlinq.{name}").sweep(Path(folder) / name, corner), None
        except (ngspice.SimulationError, MeasurementError, OSError) as error:
            return {}, str(error)

    results = ngspice.side_by_side(*(functools.partial(one, name) for name in blocks))
    return dict(zip(blocks, results))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Full block sweeps at one corner, each with its "
                                                 "difference from the short characterisation.")
    parser.add_argument("corner", choices=sorted(ngspice.corners()))
    parser.add_argument("--dir")
    parser.add_argument("--block", action="append", choices=BLOCKS)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir or ngspice.ROOT / "run" / "sweeps" / arguments.corner)
    corner = ngspice.corners()[arguments.corner]

    failed = 0
    for name, (values, error) in run(folder, corner, tuple(arguments.block or BLOCKS)).items():
        if error:
            print(f"Error: {name}: {error}")
            failed += 1
        for key, value in values.items():
            print(f"{key} = {value:.6g}")
    print(f"cpu_seconds = {ngspice.child_seconds():.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
