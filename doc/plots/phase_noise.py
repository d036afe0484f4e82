# ==============================================================================
# phase_noise.py : lane clock phase noise by source
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from arlinq import ngspice, noise
from arlinq.model import analog, loop
from arlinq.model import noise as model_noise

FCW = loop.FCW_SPUR
LABELS = {"tdc": "TDC quantisation", "dtc": "DTC and reference", "dco": "DCO devices",
          "dsm": "fine-bank modulator", "total": "all"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise by source from a finished blocks bench folder.")
    parser.add_argument("blocks", help="blocks bench folder whose noise subfolder holds the noise decks' tables")
    parser.add_argument("corner")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    parser.add_argument("--label", default="", help="run that made the tables, for the title")
    arguments = parser.parse_args(argv)

    corner = ngspice.corners()[arguments.corner]
    parameters = analog.parameters_from_blocks(arguments.blocks)
    band = loop.preset_band(parameters, FCW)
    fine = loop.nearest_fine(parameters, band, FCW)
    folder = Path(arguments.blocks) / "noise"
    _, dco_sources, _, _ = noise.dco_noise(folder, parameters, corner, band, fine, simulate=False)
    dtc_white, dtc_flicker, _, _ = noise.dtc_noise(folder, parameters, corner, FCW, simulate=False)

    sources = model_noise.Sources(
        tdc_variance=model_noise.tdc_quantisation(parameters, FCW), dtc_variance=dtc_white, dtc_flicker=dtc_flicker,
        dco_white=sum(value[0] for value in dco_sources.values()),
        dco_flicker=sum(value[1] for value in dco_sources.values()),
        dsm_step=loop.local_fine_step(parameters, band, fine), ckv_hz=parameters.frequency(band, fine))
    alpha, rho = loop.tracking_gains()
    gain = loop.loop_gain(parameters, FCW, fine)[0]
    frequencies = model_noise.grid()
    spectra = model_noise.lane_phase_noise(sources, alpha, rho, loop.LATENCY, gain, parameters.reference_hz,
                                           frequencies)
    found = model_noise.jitter(sources, alpha, rho, loop.LATENCY, gain, parameters.reference_hz)

    figure, axis = plt.subplots(figsize=(7.0, 4.5))
    for name, level in spectra.items():
        share = found[name] * 1e12
        axis.semilogx(frequencies, level, linewidth=1.6 if name == "total" else 0.9,
                      color="black" if name == "total" else None, label=f"{LABELS[name]} ({share:.3f} ps rms)")
    axis.set_xlabel("offset from the lane clock (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(np.max(spectra["total"]) - 70, np.max(spectra["total"]) + 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    title = f"Lane clock phase noise by source at {arguments.corner}, FCW {FCW} (estimate, model)"
    axis.set_title(f"{title}\n{arguments.label}" if arguments.label else title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
