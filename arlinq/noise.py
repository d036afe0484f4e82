# ==============================================================================
# noise.py : DCO phase noise and DTC edge jitter, estimated
# ==============================================================================

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice
from .measure import MeasurementError
from .model import loop as model_loop
from .model import noise as model_noise

ISF_BODY        = ngspice.ROOT / "benches" / "dco_isf.cir"
DTC_BODY        = ngspice.ROOT / "benches" / "dtc_noise.cir"
ISF_WAVE        = "dco_isf_run{}.txt"
DTC_WAVE        = "dtc_noise_wave.txt"
DEVICE_TABLE    = "device_noise.txt"
DEVICE_COLUMNS  = ("entry", "psd_low", "psd_high")
BIAS_TABLE      = "device_bias.txt"
BIAS_COLUMNS    = ("entry", "ids", "gm")

ISF_KICKS       = 12            # into each node
ISF_GAP         = 5             # CKV periods from one kick to the next
ISF_CHARGE      = 4e-15         # C
ISF_START       = 2e-9
ISF_STEP        = 0.8e-12       # about 200 points a CKV period
ISF_RELTOL      = 1e-4
ISF_EDGE        = 1e-12         # rise and fall of each kick triangle
ISF_READ        = 2             # crossings averaged on either side of a kick
HARMONICS       = 4
BIAS_POINTS     = 32
NOISE_LOW       = 1e6           # Hz, where flicker is read
BOLTZMANN       = 1.380649e-23
HYSTERESIS      = 0.05          # V, on TANKP - TANKN

# coil cell: differential inductance and the frequency at which coil_q is set
COIL_INDUCTANCE = 2 * 0.375e-9 * (1 + 0.6)
COIL_Q_AT       = 6.25e9

TAIL_FINGERS    = 58
SEGMENT_FINGERS = (1, 2, 4, 8, 16)

DTC_STEP        = 2e-12
DTC_SPAN        = 1.6e-9        # from the FREF edge to the end of the run
DTC_FIRST       = 1e-9 + 50e-12 # middle of the first FREF rise at the source
DTC_WHITE_HZ    = 1e9
REFERENCE_HZ    = 125e6
BAND_LOW_HZ     = 10e3
BAND_HIGH_HZ    = 62.5e6

ESTIMATE_NOTE   = ("note: {name} is an estimate from simulated sensitivities and device noise "
                   "(ngspice has no periodic noise analysis and its devices are silent in transient)")


class Device(NamedTuple):
    kind: str            # nmos or pmos
    w: float
    l: float
    ng: int
    m: int
    vd: float
    vg: float
    vs: float
    vb: float


class DeviceNoise(NamedTuple):
    ids: np.ndarray      # A, magnitude
    gm: np.ndarray       # S
    white: np.ndarray    # A^2/Hz
    flicker: np.ndarray  # A^2, so the flicker PSD is flicker / f


class Isf(NamedTuple):
    phases: np.ndarray       # fraction of a CKV period after the rising crossing of TANKP - TANKN
    sensitivity: np.ndarray  # rad of CKV a coulomb
    settle: float            # largest drift over a read window, as a fraction of the largest shift


# ------------------------------------------------------------------------------
# Templates and runs
# ------------------------------------------------------------------------------

def fill(body, values, folder):
    """The template with every ${NAME} replaced, written to folder under its own name."""
    text = Path(body).read_text()
    for name, value in values.items():
        text = text.replace("${%s}" % name, str(value))
    left = sorted(set(re.findall(r"\$\{([A-Z_]+)\}", text)))
    if left:
        raise MeasurementError(f"{body}: no value for {', '.join(left)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(body).name
    path.write_text(text)
    return path


def ckv_period(parameters, band, fine):
    return 1.0 / parameters.frequency(band, fine)


def isf_values(period, band, fine, runs=2):
    spacing = 2 * ISF_GAP * period + period / ISF_KICKS
    return {"BAND": int(band), "FINE": int(fine), "CHARGE": f"{ISF_CHARGE:.6e}", "START": f"{ISF_START:.6e}",
            "SPACING": f"{spacing:.9e}", "RUNS": int(runs), "STEP": f"{ISF_STEP:.3e}",
            "STOP": f"{ISF_START + ISF_KICKS * spacing:.9e}", "RELTOL": f"{ISF_RELTOL:g}"}


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def rising_crossings(waves):
    return measure.edges(waves.time, waves.vector("v(tankp)") - waves.vector("v(tankn)"), 0.0, "rising", HYSTERESIS)


def kick_times(start, spacing, count, node):
    """Peaks of the kick triangles: node 0 is the tank, node 1 the tail."""
    return start + ISF_EDGE + spacing * (np.arange(count) + 0.5 * node)


def kick_shifts(reference, kicked, times, charge):
    """Phase and CKV phase shift a coulomb of every kick, read against the unkicked run.

    The shift of a kick is the change of the crossing-time difference between the two runs
    from the crossings just before it to the crossings just before the next kick. The phase
    of a kick is taken from the kicked run's own crossings before it.
    """
    times = np.sort(np.asarray(times, dtype=float))
    if not charge > 0:
        raise MeasurementError(f"kick charge {charge} must be positive")
    count = min(reference.size, kicked.size)
    if count < 4 or abs(reference.size - kicked.size) > 1:
        raise MeasurementError(f"{reference.size} crossings unkicked against {kicked.size} kicked")
    reference, kicked = reference[:count], kicked[:count]
    difference = kicked - reference
    if np.any(np.abs(difference) > 0.25 * np.median(np.diff(reference))):
        raise MeasurementError("the kicked run drifts more than a quarter period from the unkicked run")

    phases, shifts, drifts = [], [], []
    bounds = np.append(times, kicked[-1] + 1.0)
    for number, time in enumerate(times):
        before = np.flatnonzero(kicked < time)
        after = np.flatnonzero((kicked > time) & (kicked < bounds[number + 1]))
        if before.size < ISF_READ or after.size < ISF_READ + 1:
            raise MeasurementError(f"kick {number} at {time:.4g} s has too few crossings around it")
        last = before[-1]
        period = kicked[last] - kicked[last - 1]
        phases.append(((time - kicked[last]) / period) % 1.0)
        window = after[-ISF_READ:]
        drifts.append(np.ptp(difference[window]))
        step = difference[window].mean() - difference[before[-ISF_READ:]].mean()
        shifts.append(-2 * math.pi * step / period)
    shifts = np.array(shifts)
    largest = np.max(np.abs(shifts))
    if not largest > 0:
        raise MeasurementError("no kick moved the phase")
    return Isf(np.array(phases), shifts / charge, float(np.max(drifts) * 2 * math.pi / np.median(np.diff(reference)) / largest))


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients (mean, cosines, sines) of the least-squares Fourier series through the points."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.size != values.size or not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise MeasurementError("the ISF table is not finite or its columns differ in length")
    if phases.size < 2 * harmonics + 1:
        raise MeasurementError(f"{phases.size} kicks cannot fix {harmonics} harmonics")
    basis = fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    angle = 2 * math.pi * np.asarray(phases, dtype=float)[:, None] * np.arange(1, harmonics + 1)
    return np.hstack([np.ones((angle.shape[0], 1)), np.cos(angle), np.sin(angle)])


def fourier_values(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ coefficients


# ------------------------------------------------------------------------------
# Device noise at bias points
# ------------------------------------------------------------------------------

def device_deck(devices, frequency_high, frequency_low=NOISE_LOW):
    """Body of a deck that gives ids, gm and the drain noise current of every device at its bias.

    The drain is held by a source through a sense source, so the noise is the short-circuit
    drain current. The default sparse solver is kept, since KLU breaks .noise.
    """
    lines = ["device_noise bench: drain noise current of single devices at bias points"]
    for index, device in enumerate(devices):
        kind = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[device.kind]
        lines += [f"Vd{index} d{index} 0 dc {device.vd:.9g}",
                  f"Vn{index} d{index} x{index} dc 0",
                  f"Vg{index} g{index} 0 dc {device.vg:.9g} ac 1",
                  f"Vs{index} s{index} 0 dc {device.vs:.9g}",
                  f"Vb{index} b{index} 0 dc {device.vb:.9g}",
                  f"X{index} x{index} g{index} s{index} b{index} {kind} w={device.w:.6g} l={device.l:.6g} "
                  f"ng={device.ng} m={device.m}",
                  f"H{index} out{index} 0 Vn{index} 1"]
    lines += [".control", f'echo "{" ".join(BIAS_COLUMNS)}" > {BIAS_TABLE}', "op"]
    for index, device in enumerate(devices):
        name = f"@n.x{index}.nsg13_lv_{device.kind}"
        lines += [f"let ids = abs({name}[ids])", f"let gm = abs({name}[gm])",
                  f'echo "{index} $&ids $&gm" >> {BIAS_TABLE}']
    lines += ["destroy all", f'echo "{" ".join(DEVICE_COLUMNS)}" > {DEVICE_TABLE}']
    for index in range(len(devices)):
        lines += [f"noise v(out{index}) vg{index} lin 2 {frequency_low:.6g} {frequency_high:.6g}",
                  "setplot noise1", "let low = onoise_spectrum[0]^2", "let high = onoise_spectrum[1]^2",
                  f'echo "{index} $&low $&high" >> {DEVICE_TABLE}', "destroy all"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def _entries(path, names, count):
    columns = measure.read_columns(path, names)
    entry = columns["entry"]
    if entry.size != count or np.any(entry != np.arange(count)):
        raise MeasurementError(f"{path}: {entry.size} entries, {count} expected in order")
    for name in names[1:]:
        if not np.all(np.isfinite(columns[name])) or np.any(columns[name] < 0):
            raise MeasurementError(f"{path}: {name} is not finite and positive in every entry")
    return columns


def read_device_noise(folder, count, frequency_high, frequency_low=NOISE_LOW):
    folder = Path(folder)
    columns = _entries(folder / DEVICE_TABLE, DEVICE_COLUMNS, count)
    bias = _entries(folder / BIAS_TABLE, BIAS_COLUMNS, count)
    low, high = columns["psd_low"], columns["psd_high"]
    flicker = np.maximum(low - high, 0.0) / (1 / frequency_low - 1 / frequency_high)
    white = np.maximum(high - flicker / frequency_high, 0.0)
    return DeviceNoise(bias["ids"], bias["gm"], white, flicker)


def device_noise(folder, devices, frequency_high, corner=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / "device_noise.cir"
    body.write_text(device_deck(devices, frequency_high))
    text = ngspice.compose(body, ngspice.corner_header(folder, corner), [])
    ngspice.run(text, folder, "device_noise")
    return read_device_noise(folder, len(devices), frequency_high)


# ------------------------------------------------------------------------------
# DCO phase noise
# ------------------------------------------------------------------------------

def tail_fingers(band):
    return TAIL_FINGERS + sum(m for bit, m in enumerate(SEGMENT_FINGERS) if (int(band) >> bit) & 1)


def bias_cycle(waves, crossings, middle, points=BIAS_POINTS):
    """Node voltages at evenly spread phases of the period that starts at the crossing nearest middle."""
    index = int(np.argmin(np.abs(crossings[:-1] - middle)))
    start, period = crossings[index], crossings[index + 1] - crossings[index]
    times = start + period * np.arange(points) / points
    return {name: np.interp(times, waves.time, waves.vector(f"v({name})"))
            for name in ("tankp", "tankn", "xdco.tail", "xdco.vb_tail")}


def dco_devices(bias, band):
    """Cross-coupled device, clamp device and tail at each bias point, in that order."""
    devices = []
    for p, n, tail, gate in zip(bias["tankp"], bias["tankn"], bias["xdco.tail"], bias["xdco.vb_tail"]):
        devices.append(Device("nmos", 120e-6, 0.13e-6, 24, 1, p, n, tail, 0.0))
        devices.append(Device("nmos", 16e-6, 0.13e-6, 4, 1, p, p, n, 0.0))
        devices.append(Device("nmos", 2e-6, 0.5e-6, 1, tail_fingers(band), tail, gate, 0.0, 0.0))
    return devices


def coil_noise(frequency, coil_q, temperature):
    """Noise current across the tank (A^2/Hz) from the coil's series loss, at the oscillation."""
    series = 2 * math.pi * COIL_Q_AT * COIL_INDUCTANCE / coil_q
    reactance = 2 * math.pi * frequency * COIL_INDUCTANCE
    return 4 * BOLTZMANN * (temperature + 273.15) * series / (reactance ** 2 + series ** 2)


def phase_noise_sources(tank, tail, noise, coil, points=BIAS_POINTS):
    """White (rad^2 Hz) and flicker (rad^2 Hz^2) coefficients of the DCO phase, by source.

    S_phi(f) = white / f^2 + flicker / f^3, from the linear time-varying model with the
    cyclostationary noise of every device at its bias along the cycle.
    """
    phases = np.arange(points) / points
    half = points // 2
    s_p = fourier_values(tank, phases)
    s_n = fourier_values(tank, phases + 0.5)
    s_t = fourier_values(tail, phases)

    def rolled(values):
        return np.roll(values, -half)

    pair = (noise.white[0::3], noise.flicker[0::3])
    clamp = (noise.white[1::3], noise.flicker[1::3])
    bottom = (noise.white[2::3], noise.flicker[2::3])
    sources = {
        "pair":  [(s_t - s_p, *pair), (s_t - s_n, *map(rolled, pair))],
        "clamp": [(s_n - s_p, *clamp), (s_p - s_n, *map(rolled, clamp))],
        "tail":  [(-s_t, *bottom)],
        "coil":  [(s_n - s_p, np.full(points, coil), np.zeros(points))],
    }
    scale = (2 * math.pi) ** 2
    result = {}
    for name, terms in sources.items():
        white = sum(np.mean(s ** 2 * w) for s, w, _ in terms) / scale
        flicker = sum(np.mean(s * np.sqrt(k)) ** 2 for s, _, k in terms) / scale
        result[name] = (float(white), float(flicker))
    return result


def pn_dbc_hz(white, flicker, offset):
    return 10 * math.log10((white / offset ** 2 + flicker / offset ** 3) / 2)


def isf_tables(folder, spacing, runs=2):
    """Unkicked waves and crossings, and the kick tables of the tank and the tail for every kicked run."""
    folder = Path(folder)
    waves = [measure.read_wrdata(folder / ISF_WAVE.format(run)) for run in range(runs)]
    crossings = [rising_crossings(wave) for wave in waves]
    tables = {}
    for run in range(1, runs):
        charge = ISF_CHARGE * (1.0 if run == 1 else 0.5)
        tables[run] = [kick_shifts(crossings[0], crossings[run], kick_times(ISF_START, spacing, ISF_KICKS, node), charge)
                       for node in (0, 1)]
    return waves[0], crossings[0], tables


def dco_noise(folder, parameters, corner, band, fine, runs=2, simulate=True):
    """Run the ISF deck and the device noise deck; return the ISF tables and the phase-noise sources."""
    folder = Path(folder)
    period = ckv_period(parameters, band, fine)
    values = isf_values(period, band, fine, runs)
    spacing = float(values["SPACING"])
    if simulate:
        ngspice.run_bench(fill(ISF_BODY, values, folder / "isf"), folder / "isf", corner)
    waves, crossings, tables = isf_tables(folder / "isf", spacing, runs)
    tank = fourier_fit(tables[1][0].phases, tables[1][0].sensitivity)
    tail = fourier_fit(tables[1][1].phases, tables[1][1].sensitivity)

    bias = bias_cycle(waves, crossings, ISF_START + ISF_KICKS * spacing / 2)
    frequency = 1.0 / float(np.median(np.diff(crossings)))
    noise = device_noise(folder / "devices", dco_devices(bias, band), frequency, corner)
    coil = coil_noise(frequency, corner["params"]["coil_q"], corner["temp"])
    sources = phase_noise_sources(tank, tail, noise, coil)
    return tables, sources, noise, bias


# ------------------------------------------------------------------------------
# DTC and reference edge jitter
# ------------------------------------------------------------------------------

class Node(NamedTuple):
    name: str
    drivers: tuple       # (kind, w, l, ng, m, drain, gate, source, bulk), nodes by name


def _nmos(w, ng, drain, gate, source):
    return ("nmos", w, 0.13e-6, ng, 1, drain, gate, source, "0")


def _pmos(w, ng, drain, gate, source):
    return ("pmos", w, 0.13e-6, ng, 1, drain, gate, source, "vdd")


def _stage(prefix, entry, out):
    return [Node(f"{prefix}.mid", (_pmos(8e-6, 4, f"{prefix}.mid", entry, f"{prefix}.up1"),
                                   _pmos(16e-6, 8, f"{prefix}.up1", f"{prefix}.enb", "vdd"))),
            Node(out, (_nmos(5e-6, 4, out, f"{prefix}.mid", "0"),))]


def dtc_path(code):
    """Switching nodes of a FREF rise at one code, in order, each with the devices that move it."""
    stage = f"xdut.xstage[{code}]"
    entry = f"xdut.chain[{code + 1}]"
    nodes = [Node("xdut.frefn", (_nmos(1.25e-6, 1, "xdut.frefn", "fref", "0"),)),
             Node("xdut.frefp", (_pmos(13e-6, 7, "xdut.frefp", "xdut.frefn", "vdd"),)),
             Node(entry, (_nmos(1.5e-6, 2, entry, f"ek{code}", f"{stage}.feed"),
                          _nmos(1.5e-6, 2, f"{stage}.feed", "xdut.frefp", "0")))]
    for number in range(code, -1, -1):
        nodes += _stage(f"xdut.xstage[{number}]", f"xdut.chain[{number + 1}]", f"xdut.chain[{number}]")
    nodes += _stage("xdut.xend", "xdut.chain[0]", "xdut.chend")
    nodes += [Node("xdut.obuf1", (_pmos(3e-6, 2, "xdut.obuf1", "xdut.chend", "vdd"),)),
              Node("xdut.obuf2", (_nmos(3e-6, 2, "xdut.obuf2", "xdut.obuf1", "0"),)),
              Node("fref_dly", (_pmos(8e-6, 4, "fref_dly", "xdut.obuf2", "vdd"),))]
    return nodes


def dtc_vectors(code):
    names = {"fref", "vdd"}
    for node in dtc_path(code):
        names.add(node.name)
        for driver in node.drivers:
            names.update(name for name in driver[5:] if name != "0")
    return sorted(names)


def _vector(name):
    return f'v("{name}")' if "[" in name else f"v({name})"


def edge_points(waves, path, supply, after):
    """Crossing time, slope and driver bias of each switching node, at half the supply."""
    found = []
    for node in path:
        value = waves.vector(f"v({node.name})")
        rising = measure.edges(waves.time, value, supply / 2, "rising")
        falling = measure.edges(waves.time, value, supply / 2, "falling")
        candidates = [(time, +1) for time in rising if time > after] + [(time, -1) for time in falling if time > after]
        if not candidates:
            raise MeasurementError(f"{node.name} does not switch after the FREF edge")
        time, _ = min(candidates)
        slope = abs(np.interp(time, waves.time, np.gradient(value, waves.time)))
        biases = []
        for kind, w, l, ng, m, drain, gate, source, bulk in node.drivers:
            def at(name):
                return 0.0 if name == "0" else float(np.interp(time, waves.time, waves.vector(f"v({name})")))
            biases.append(Device(kind, w, l, ng, m, at(drain), at(gate), at(source), at(bulk)))
        found.append((node.name, time, slope, biases))
    return found


def node_jitter(slope, supply, current, white, flicker, temperature):
    """White variance (s^2) and flicker coefficient (s^2, so the PSD is it over f) of one crossing.

    The node holds kT/C when its ramp starts, and the driver's white noise is integrated on
    its capacitance over the ramp to the crossing. Flicker moves the driving current slowly,
    which stretches the ramp.
    """
    if not (slope > 0 and current > 0):
        raise MeasurementError(f"a switching node has slope {slope} V/s and current {current} A")
    capacitance = current / slope
    ramp = supply / 2 / slope
    kt = BOLTZMANN * (temperature + 273.15)
    variance = (kt * capacitance + white * ramp / 2) / current ** 2
    return variance, flicker * (ramp / current) ** 2


def dtc_noise(folder, parameters, corner, fcw, simulate=True):
    """Edge jitter of the FREF buffer and DTC, mean over the codes in use at fcw."""
    folder = Path(folder)
    codes = [int(code) for code in model_loop.codes_in_use(parameters, fcw)]
    top = max(codes)
    vectors = " ".join(_vector(name) for name in dtc_vectors(top))
    body = fill(DTC_BODY, {"CODE": top, "STOP": f"{DTC_FIRST + DTC_SPAN:.6e}", "STEP": f"{DTC_STEP:.3e}",
                           "VECTORS": vectors}, folder / "dtc")
    if simulate:
        ngspice.run_bench(body, folder / "dtc", corner)
    waves = measure.read_wrdata(folder / "dtc" / DTC_WAVE)
    supply = float(np.median(waves.vector("v(vdd)")))
    path = dtc_path(top)
    points = edge_points(waves, path, supply, DTC_FIRST)

    devices = [device for _, _, _, biases in points for device in biases]
    noise = device_noise(folder / "dtc-devices", devices, DTC_WHITE_HZ, corner)
    per_node, index = {}, 0
    for name, _, slope, biases in points:
        count = len(biases)
        current = float(noise.ids[index])
        white = float(np.sum(noise.white[index:index + count]))
        flicker = float(np.sum(noise.flicker[index:index + count]))
        per_node[name] = node_jitter(slope, supply, current, white, flicker, corner["temp"])
        index += count

    stage_nodes = {number: (f"xdut.xstage[{number}].mid", f"xdut.chain[{number}]") for number in range(top + 1)}
    fixed = [node.name for node in path if not any(node.name in pair for pair in stage_nodes.values())]
    white, flicker = [], []
    for code in codes:
        names = fixed + [name for number in range(code + 1) for name in stage_nodes[number]]
        white.append(sum(per_node[name][0] for name in names))
        flicker.append(sum(per_node[name][1] for name in names))
    return float(np.mean(white)), float(np.mean(flicker)), per_node, codes


def band_rms(white_variance, flicker, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, reference_hz=REFERENCE_HZ):
    """RMS of a sampled white variance and a flicker PSD (flicker / f), from low to high."""
    return math.sqrt(white_variance * (high - low) / (reference_hz / 2) + flicker * math.log(high / low))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def noise_figures(folder, parameters, corner, band, fine, fcw=25.125, simulate=True):
    """Noise figures of one corner: DCO phase noise, DTC jitter and the loop's jitter by source.

    corner is the corner's entry of the limits (None under signoff, which names it in the
    environment). Every figure is an estimate, and the log says so. With simulate false the
    tables already in folder are read again.
    """
    if corner is None:
        corner = ngspice.corner_from_environment()
    folder = Path(folder)
    _, sources, _, _ = dco_noise(folder, parameters, corner, band, fine, simulate=simulate)
    white = sum(value[0] for value in sources.values())
    flicker = sum(value[1] for value in sources.values())
    dtc_white, dtc_flicker, _, _ = dtc_noise(folder, parameters, corner, fcw, simulate=simulate)

    values = {
        "dco_pn_1mhz_dbc_hz":  pn_dbc_hz(white, flicker, 1e6),
        "dco_pn_10mhz_dbc_hz": pn_dbc_hz(white, flicker, 10e6),
        "dco_noise_clamp_pct": 100 * sources["clamp"][0] / white,
        "dtc_jitter_fs":       band_rms(dtc_white, dtc_flicker) * 1e15,
    }
    values.update(model_noise.figures(parameters, fcw, fine, dco_white=white, dco_flicker=flicker,
                                      dtc_white=dtc_white, dtc_flicker=dtc_flicker))
    for name in values:
        print(ESTIMATE_NOTE.format(name=name))
    return values
