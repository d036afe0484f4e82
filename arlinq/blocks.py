# ==============================================================================
# blocks.py : block benches at one corner, for sign-off
# ==============================================================================

import functools
import importlib
import os
import sys
from pathlib import Path

from . import ngspice, noise
from .measure import MeasurementError
from .model import analog as model_analog
from .model import loop as model_loop

BENCHES = ("tdc", "dco", "dtc", "counter", "bias")
TABLE_BENCHES = ("tdc", "dco", "dtc")
LOWEST_PRIORITY = 19


def bench_figures(name, folder, corner=None):
    """Run one block deck and return its figures, those of its tables computed in Python."""
    folder = Path(folder)
    printed = ngspice.run_bench(ngspice.ROOT / "benches" / f"{name}.cir", folder, corner)
    if name not in TABLE_BENCHES:
        return printed
    computed = importlib.import_module(f"arlinq.{name}").figures(folder)
    twice = sorted(set(printed) & set(computed))
    if twice:
        raise MeasurementError(f"{name}: the deck prints {', '.join(twice)}, which its tables give")
    return {**printed, **computed}


def measure(folder, corner=None):
    """Run every block bench in its own folder, side by side, and gather the figures."""
    runs = ngspice.side_by_side(*(functools.partial(bench_figures, name, Path(folder) / name, corner)
                                  for name in BENCHES))
    found = {}
    for name, figures in zip(BENCHES, runs):
        twice = sorted(set(found) & set(figures))
        if twice:
            raise MeasurementError(f"{name}: {', '.join(twice)} printed by another block bench as well")
        found.update(figures)
    return found


def derived(values):
    """Figures that combine two benches of the same corner."""
    needed = ("tdc_span_ps", "dtc_step_ps")
    absent = [name for name in needed if name not in values]
    if absent:
        raise MeasurementError(f"the block benches printed no {', '.join(absent)}")
    span, step = values["tdc_span_ps"], values["dtc_step_ps"]
    if not (span > 0 and step > 0):
        raise MeasurementError(f"TDC span {span} ps and DTC step {step} ps must both be positive")
    return {"tdc_span_steps": span / step}


def model_figures(folder, values, corner=None):
    """Loop model rows from the tables of this corner's DCO, DTC, TDC and counter benches,
    and the noise estimates with the jitter at the DCO codes of lock."""
    parameters = model_analog.parameters_from_blocks(folder)
    computed = model_loop.figures(parameters)
    band = model_loop.preset_band(parameters, model_loop.FCW_SPUR)
    fine = model_loop.nearest_fine(parameters, band, model_loop.FCW_SPUR)
    estimates = noise.noise_figures(Path(folder) / "noise", parameters, corner, band, fine, model_loop.FCW_SPUR)
    twice = sorted(set(computed) & set(estimates))
    if twice:
        raise MeasurementError(f"the loop model and the noise estimate both give {', '.join(twice)}")
    computed.update(estimates)
    twice = sorted(set(values) & set(computed))
    if twice:
        raise MeasurementError(f"the model gives {', '.join(twice)}, which a block bench printed")
    return computed


def main():
    # The block decks run at the lowest priority. In a sign-off run they share
    # the cores with the settling and ten-cycle runs, which set its length, and
    # only fill the cores that those leave.
    os.nice(LOWEST_PRIORITY)

    folder = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "run" / "blocks"))
    corner = None if os.environ.get("SIGNOFF_HEADER") else ngspice.corners()[sys.argv[1] if len(sys.argv) > 1 else "tt"]
    try:
        values = measure(folder, corner)
        values.update(derived(values))
        values.update(model_figures(folder, values, corner))
    except (ngspice.SimulationError, MeasurementError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    values["cpu_seconds"] = ngspice.child_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
