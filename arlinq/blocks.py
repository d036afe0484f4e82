# ==============================================================================
# blocks.py : block benches at one corner, for sign-off
# ==============================================================================

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice

BENCHES = ("tdc", "dtc", "dco", "counter", "bias")
WORKERS = 2


def measure(folder, corner=None):
    """Run every block bench in its own folder, two at a time, and gather the figures."""

    def one(name):
        return ngspice.run_bench(ngspice.ROOT / "benches" / f"{name}.cir", Path(folder) / name, corner)

    # The TDC bench is the longest, so it starts first and the others follow it on
    # the second worker. More workers would only crowd the cores that the other
    # corners and the loop runs of a sign-off use at the same time.
    found = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for values in pool.map(one, BENCHES):
            found.update(values)
    return found


def derived(values):
    """Figures that combine two benches of the same corner."""
    needed = ("tdc_span_ps", "dtc_step_ps")
    absent = [name for name in needed if name not in values]
    if absent:
        raise ngspice.SimulationError(f"the block benches printed no {', '.join(absent)}")
    return {"tdc_span_steps": values["tdc_span_ps"] / values["dtc_step_ps"]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "run" / "blocks"))
    corner = None if os.environ.get("SIGNOFF_HEADER") else ngspice.corners()[sys.argv[1] if len(sys.argv) > 1 else "tt"]
    try:
        values = measure(folder, corner)
        values.update(derived(values))
    except ngspice.SimulationError as error:
        print(f"Error: {error}")
        return 1
    values["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
