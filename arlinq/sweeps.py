# ==============================================================================
# sweeps.py : full block sweeps against the short characterisation
# ==============================================================================

import argparse
import functools
import importlib
import subprocess
import sys
from pathlib import Path

from . import ngspice
from .measure import MeasurementError

BLOCKS       = ("dco", "dtc", "tdc", "counter")
ENDS         = "settle-ends"
END_FCW      = (24.41, 25.59)
END_CORNERS  = ("slow", "fast")


def end_name(fcw):
    return f"settle_{round(fcw * 100)}"


def settle_end(folder, corner_name, fcw):
    """Figures of the settling run at one FCW, run as its own process with its log kept."""
    folder = Path(folder) / f"fcw-{fcw}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "arlinq.settle", corner_name, "--fcw", str(fcw), "--dir", str(folder)]
    done = subprocess.run(command, cwd=ngspice.ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "settle.log").write_text(done.stdout)
    values = {f"{end_name(fcw)}_{key}": value for key, value in ngspice.figures(done.stdout).items()}
    if done.returncode != 0:
        errors = [line for line in done.stdout.splitlines() if line.startswith("Error")]
        raise ngspice.SimulationError(f"FCW {fcw}: {(errors or [f'exit code {done.returncode}'])[-1]}")
    return values


def run(folder, corner, blocks=BLOCKS, corner_name=None):
    """Every block's full sweep beside its short characterisation, side by side, and at slow
    and fast the settling run at both ends of the FCW range.

    A sweep that fails is reported with its error, and the others still run.
    """
    def one(name, task):
        try:
            return task(), None
        except (ngspice.SimulationError, MeasurementError, OSError) as error:
            return {}, str(error)

    tasks = {name: functools.partial(lambda name: importlib.import_module(f"arlinq.{name}").sweep(
        Path(folder) / name, corner), name) for name in blocks if name in BLOCKS}
    if ENDS in blocks:
        if corner_name not in END_CORNERS:
            raise MeasurementError(f"the settling runs at the FCW ends are made at {' and '.join(END_CORNERS)}")
        tasks.update({f"{ENDS} {fcw}": functools.partial(settle_end, Path(folder) / "settle", corner_name, fcw)
                      for fcw in END_FCW})
    results = ngspice.side_by_side(*(functools.partial(one, name, task) for name, task in tasks.items()))
    return dict(zip(tasks, results))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Full block sweeps at one corner, each with its "
                                                 "difference from the short characterisation.")
    parser.add_argument("corner", choices=sorted(ngspice.corners()))
    parser.add_argument("--dir")
    parser.add_argument("--block", action="append", choices=(*BLOCKS, ENDS))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir or ngspice.ROOT / "run" / "sweeps" / arguments.corner)
    corner = ngspice.corners()[arguments.corner]
    selected = arguments.block or (*BLOCKS, *((ENDS,) if arguments.corner in END_CORNERS else ()))

    failed = 0
    try:
        results = run(folder, corner, tuple(selected), arguments.corner)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, (values, error) in results.items():
        if error:
            print(f"Error: {name}: {error}")
            failed += 1
        for key, value in values.items():
            print(f"{key} = {value:.6g}")
    print(f"cpu_seconds = {ngspice.child_seconds():.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
