# ==============================================================================
# blocks.py : block characterisation at one corner, for sign-off
# ==============================================================================

import functools
import os
import sys
from pathlib import Path

from . import counter, dco, dtc, ngspice, noise, tables, tdc
from .measure import MeasurementError
from .model import analog as model_analog
from .model import loop as model_loop

LOWEST_PRIORITY = 19
BIAS_DECK       = ngspice.ROOT / "benches" / "bias.cir"


def characterise(folder, corner=None):
    """Every block's short characterisation, each in its own folder, side by side."""
    folder = Path(folder)
    (loaded, count), bank, delay, quantiser, bias = ngspice.side_by_side(
        functools.partial(tables.clock_chain, folder / "dco-divider", folder / "counter", corner),
        functools.partial(dco.characterise, folder / "dco", corner, every_band=True),
        functools.partial(dtc.characterise, folder / "dtc", corner),
        functools.partial(tdc.characterise, folder / "tdc", corner),
        functools.partial(ngspice.run_bench, BIAS_DECK, folder / "bias", corner))
    return {"dco": dco.figures(bank), "counter": counter.figures(count), "dtc": dtc.figures(delay),
            "tdc": tdc.figures(quantiser), "bias": bias,
            "loaded": {"dco_loaded_band": loaded.band, "dco_loaded_preset": loaded.preset,
                       "dco_loaded_slope_mhz": loaded.slope / 1e6,
                       "dco_loaded_startup_gain": loaded.startup_gain}}


def gather(groups):
    """One figure set from the groups, refused when two of them print the same name."""
    found = {}
    for name, figures in groups.items():
        twice = sorted(set(found) & set(figures))
        if twice:
            raise MeasurementError(f"{name}: {', '.join(twice)} printed by another block as well")
        found.update(figures)
    return found


def derived(values):
    """Figures that combine two blocks of the same corner."""
    needed = ("tdc_span_ps", "dtc_step_ps")
    absent = [name for name in needed if name not in values]
    if absent:
        raise MeasurementError(f"the block characterisation gave no {', '.join(absent)}")
    span, step = values["tdc_span_ps"], values["dtc_step_ps"]
    if not (span > 0 and step > 0):
        raise MeasurementError(f"TDC span {span} ps and DTC step {step} ps must both be positive")
    return {"tdc_span_steps": span / step}


def model_figures(folder, values, corner=None):
    """Loop model rows from this corner's DCO, DTC, TDC and counter tables, and the noise
    estimates with the jitter at the DCO codes of lock."""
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
        raise MeasurementError(f"the model gives {', '.join(twice)}, which a block printed")
    return computed


def main():
    # The block decks run at the lowest priority. In a sign-off run they share
    # the cores with the settling and ten-cycle runs, which set its length, and
    # only fill the cores that those leave.
    os.nice(LOWEST_PRIORITY)

    folder = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "run" / "blocks"))
    corner = None if os.environ.get("SIGNOFF_HEADER") else ngspice.corners()[sys.argv[1] if len(sys.argv) > 1 else "tt"]
    try:
        values = gather(characterise(folder, corner))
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
