# ==============================================================================
# counter.py : counter clock path, stop gate and COUNT timing
# ==============================================================================

import math
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import dco, fit, measure, ngspice
from .measure import MeasurementError

DECK        = "settle_dco.cir"
SWEEP_DECK  = "counter_sweep.cir"
PACER       = "benches/settle/arlinq_lead_pacer.sv"
TABLE_FILE  = "counter_table.txt"
LEAD_FILE   = "pacer_leads.txt"
WAVES_FILE  = "run0.txt"

SAVED = ["v(tankp)", "v(tankn)", "v(ip)", "v(in)", "v(ckfb)", "v(fref_dly)", "v(ck_tdc)", "v(early)",
         "v(ckr_probe)", *(f"v(count{bit})" for bit in range(8)), *(f"v(state_probe{bit})" for bit in range(8))]

# Sixteen tests five CK periods apart visit every Johnson state once, so the
# COUNT margins cover the whole count. The near leads bracket the skip boundary
# and leave at least three passed tests more than 5 ps above it, where the
# detector slope is read.
LEADS_SPREAD     = (-0.45, -0.3, 0.2, 0.45)     # CKFB periods
LEADS_NEAR       = tuple(value * 1e-12 for value in (-24.0, -20.0, -17.0, -14.0, -11.0, -8.0, -5.0, -2.0,
                                                     2.0, 8.0, 20.0, 35.0))
TESTS            = len(LEADS_SPREAD) + len(LEADS_NEAR)

DETECTOR_FIRST   = 3.4e-9    # the pacer's delay pulse; the CKFB period settles by about 4.3 ns at slow
PATH_START       = DETECTOR_FIRST
PERIOD_SPREAD    = 0.25      # of a CKFB period, beyond which a pulse was dropped or added
DETECTOR_SPACING = 5         # CK periods from one test to the next
DETECTOR_HIGH    = 2.0       # CK periods that FREF_DLY stays high
DETECTOR_TAIL    = 1.5e-9    # after the last slot, for its EARLY, COUNT and a CKR that slipped
DETECTOR_STEP    = "3p"
DETECTOR_EDGE    = 30e-12
DETECTOR_TRTOL   = 7         # ngspice's own, which the bridges would lower to 1
EARLY_READ       = 20e-12    # EARLY is read this long before the next test
SLOPE_EXCLUSION  = 5e-12     # tests this close to the skip boundary give no slope
# The 3 ps step reads the gate delay to about 0.4 ps either way, which would move a slope
# over 3 ps by 0.25, so a slope is taken over at least 10 ps.
SLOPE_SPAN       = 10e-12


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class GateSweep(NamedTuple):
    lead: np.ndarray       # s, watched CK rise less FREF_DLY rise
    delay: np.ndarray      # s, from the CK rise that was passed to CK_TDC
    passed: np.ndarray     # bool, the watched CK rise was passed
    early: np.ndarray      # bool, EARLY after the test
    stop_lead: np.ndarray  # s, CK rise that was passed less FREF_DLY rise


class GateTable(NamedTuple):
    lead: np.ndarray     # s, rising
    delay: np.ndarray    # s, CK rise to CK_TDC


class Margins(NamedTuple):
    lead: np.ndarray         # s, lead of each test
    retime: np.ndarray       # s, first CK fall after FREF_DLY to the CKR rise
    setup: np.ndarray        # s, last state change to the CKR rise
    hold: np.ndarray         # s, CKR rise to the next state change
    stop_to_ckr: np.ndarray  # s, CK_TDC rise to the CKR rise
    retimed: np.ndarray      # bool, CKR rose within the test


class CounterTable(NamedTuple):
    frequency: float   # Hz, tank
    divider: float     # s, tank rise to CKFB rise
    gate: float        # s, CK rise to CK_TDC rise at the largest lead of the table
    count: float       # s, first CK fall after FREF_DLY (the fall that CKR retimes) to COUNT
    early: float       # s, FREF_DLY rise to EARLY
    table: GateTable
    boundary: float    # s, lead below which the gate skips the watched CK rise
    aperture: float    # s, lead below which EARLY reads late
    setup: float       # s, smallest over the sweep
    hold: float        # s, smallest over the sweep
    sweep: GateSweep
    margins: Margins


def ckfb_period(table):
    return 2.0 / table.frequency


# ------------------------------------------------------------------------------
# Lead sweep
# ------------------------------------------------------------------------------

def lead_grid(period):
    """Leads of the sweep in seconds, rising."""
    return np.sort(np.array([*(share * period for share in LEADS_SPREAD), *LEADS_NEAR]))


def slipped(margins, period):
    """Tests whose CKR rose a CK period or more after the first CK fall after FREF_DLY.

    At slow CKR rises more than half a period after its CK fall, past the next CK rise, so
    only a whole period tells a slip.
    """
    return np.asarray(margins.retimed, dtype=bool) & (np.asarray(margins.retime) >= period)


def aperture_of(sweep, margins, period):
    """Lead below which EARLY reads 0, from the tests whose CKR came at the first CK fall.

    A test whose CKR slips a CK period passes the next CK rise before CKR, so it reads EARLY 1
    at any lead, and it is left out.
    """
    kept = np.asarray(margins.retimed, dtype=bool) & ~slipped(margins, period)
    return flip_point(np.asarray(sweep.lead)[kept], np.asarray(sweep.early)[kept], "EARLY")


def run_order(leads):
    """Leads from the largest down.

    FREF_DLY is then low for at least SPACING - HIGH periods between tests. At slow CKR falls
    about two CK periods after FREF_DLY, and with leads from the ends inwards a test that
    followed a large negative lead found CKR still high.
    """
    return np.sort(np.asarray(leads, dtype=float))[::-1]


def gate_sweep(fref_dly, ck, ck_tdc, early):
    """Lead, stop delay and decision of every FREF_DLY rise of a lead sweep.

    The watched CK rise is the one nearest to FREF_DLY, so a lead lies within half a CK period
    either way. A test is passed when the first CK_TDC rise after FREF_DLY follows the watched
    rise by about the delay of the test with the largest lead, and skipped when it follows the
    next rise by that delay. early holds EARLY as read after each test.
    """
    fref_dly, ck, ck_tdc = (measure._window(edges) for edges in (fref_dly, ck, ck_tdc))
    early = np.asarray(early)
    if early.shape != fref_dly.shape or not np.all((early == 0) | (early == 1)):
        raise MeasurementError(f"{early.size} EARLY readings for {fref_dly.size} FREF_DLY rises")
    after = np.searchsorted(ck, fref_dly)
    if np.any(after == 0) or np.any(after >= ck.size):
        raise MeasurementError("a FREF_DLY rise has no CK rise on one side")
    before = ck[after - 1]
    watched = np.where(ck[after] - fref_dly <= fref_dly - before, after, after - 1)
    lead = ck[watched] - fref_dly

    index = np.searchsorted(ck_tdc, fref_dly)
    following = np.append(fref_dly[1:], np.inf)
    if np.any(index >= ck_tdc.size) or np.any(ck_tdc[np.minimum(index, ck_tdc.size - 1)] >= following):
        raise MeasurementError("a FREF_DLY rise is followed by no CK_TDC pulse")
    stop = ck_tdc[index]

    # Judge each test against the one with the largest lead, whose decision settles long before
    # its CK rise, because a latched gate can take close to a CK period at slow.
    period = float(np.median(np.diff(ck)))
    since = stop - ck[watched]
    reference = since[np.argmax(lead)]
    if not 0 < reference < period:
        raise MeasurementError("the CK_TDC pulse of the largest lead does not follow its CK rise within a period")
    passed = since < reference + period / 2
    timed = np.where(passed, watched, watched + 1)
    if np.any(timed >= ck.size) or np.any(np.abs(stop - ck[np.minimum(timed, ck.size - 1)] - reference) >= period / 2):
        raise MeasurementError("a CK_TDC pulse follows neither the watched CK rise nor the next")
    return GateSweep(lead, stop - ck[timed], passed, early.astype(bool), ck[timed] - fref_dly)


def flip_point(lead, flags, what):
    """Lead midway between the largest lead without the flag and the smallest lead with it.

    The flag must hold at every lead above the point and at none below.
    """
    lead = measure._finite(lead, f"{what} leads", 2)
    flags = np.asarray(flags)
    if flags.shape != lead.shape:
        raise MeasurementError(f"{what}: {flags.size} flags for {lead.size} leads")
    flags = flags.astype(bool)
    if np.all(flags) or not np.any(flags):
        raise MeasurementError(f"{what}: the sweep does not cross the boundary")
    low, high = np.max(lead[~flags]), np.min(lead[flags])
    if low >= high:
        raise MeasurementError(f"{what}: the flag changes more than once over the sweep")
    return float((low + high) / 2)


def gate_table(sweep, points=3):
    """CK to CK_TDC delay against the lead of the CK rise that was passed.

    A skipped test passes the next rise, almost a period after FREF_DLY, and gives the far end.
    """
    lead = np.asarray(sweep.stop_lead)
    delay = np.asarray(sweep.delay)
    if lead.size < points:
        raise MeasurementError(f"only {lead.size} tests, {points} needed for a gate-delay table")
    order = np.argsort(lead)
    lead, delay = lead[order], delay[order]
    if np.any(np.diff(lead) <= 0):
        raise MeasurementError("two tests have the same lead")
    if np.any(delay <= 0):
        raise MeasurementError("a CK_TDC pulse comes before the CK rise that it follows")
    return GateTable(lead, delay)


def table_delay(table, lead):
    """Gate delay at a lead, linear between the table points and held beyond its ends."""
    lead_points = measure._finite(table.lead, "table leads", 2)
    delays = measure._finite(table.delay, "table delays", 2)
    if lead_points.size != delays.size or np.any(np.diff(lead_points) <= 0):
        raise MeasurementError("a gate-delay table needs rising leads, one delay each")
    return np.interp(lead, lead_points, delays)


def retime_margins(retime, changes):
    """Setup and hold of the COUNT flops at each CKR rise.

    Setup runs from the last state change at or before the rise, hold from the rise to the
    first change after it. changes holds every J crossing of the Johnson register.
    """
    retime = measure._window(retime)
    changes = measure._window(changes)
    if retime.size == 0:
        raise MeasurementError("no CKR rise to take setup and hold at")
    before = np.searchsorted(changes, retime, side="right") - 1
    if np.any(before < 0) or np.any(before + 1 >= changes.size):
        raise MeasurementError("a CKR rise has no state change on one side")
    return retime - changes[before], changes[before + 1] - retime


# ------------------------------------------------------------------------------
# Clock-path deck
# ------------------------------------------------------------------------------

def detector_start(fcw=fit.FCW):
    """Earliest FREF_DLY rise of the sweep proper; the pacer's delay pulse comes before it."""
    return DETECTOR_FIRST + 2.5 * fit.ckfb_period(fcw)


def detector_stop(fcw=fit.FCW, tests=TESTS):
    return DETECTOR_FIRST + (1 + DETECTOR_SPACING * tests) * fit.ckfb_period(fcw) + DETECTOR_TAIL


def pacer_image(folder, leads):
    """Icarus image of the lead pacer, built in folder, with leads (s) in run order."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    listed = folder / LEAD_FILE
    listed.write_text("".join(f"{lead * 1e12:.3f}\n" for lead in leads))
    image = folder / "pacer.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "arlinq_lead_pacer",
               f"-Parlinq_lead_pacer.TESTS={len(leads)}",
               f"-Parlinq_lead_pacer.FIRST_PS={DETECTOR_FIRST * 1e12:.1f}",
               f"-Parlinq_lead_pacer.SPACING={DETECTOR_SPACING}",
               f"-Parlinq_lead_pacer.HIGH_CYCLES={DETECTOR_HIGH}",
               f'-Parlinq_lead_pacer.LEADS="{listed}"', str(ngspice.ROOT / PACER)]
    done = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout)
    if done.returncode != 0 or not image.is_file():
        raise ngspice.SimulationError(f"iverilog failed: {(done.stdout.strip().splitlines() or ['no output'])[0]}")
    return image


def clock_figures(waves, vdd, first, tests=TESTS):
    """Frequency, clock path delays, detector sweep and COUNT margins from a clock-path run."""
    # The clock path is measured from the pacer's pulse on. Before it the CKFB buffer's coupling
    # still settles, and at slow and FCW 25.59 it dropped a pulse at 2.07 ns.
    def crossings(name, edge, threshold=vdd / 2, other=None, start=PATH_START):
        value = waves.vector(name) - (waves.vector(other) if other else 0.0)
        found = measure.edges(waves.time, value, threshold, edge, hysteresis=0.1 * vdd if not other else 0.05)
        return found[found >= start]

    def both(name, start=first):
        return np.sort(np.concatenate([crossings(name, edge, start=start) for edge in ("rising", "falling")]))

    tank = crossings("v(tankp)", "rising", 0.0, "v(tankn)")
    quadrant = crossings("v(ip)", "rising", 0.0, "v(in)")
    ckfb = crossings("v(ckfb)", "rising")
    ckfb_fall = crossings("v(ckfb)", "falling")
    fref_dly = crossings("v(fref_dly)", "rising", start=first)
    ck_tdc = crossings("v(ck_tdc)", "rising", start=first)
    ckr = crossings("v(ckr_probe)", "rising", start=first)
    early_edges = both("v(early)")
    count = np.unique(np.concatenate([both(f"v(count{bit})") for bit in range(8)]))

    frequency = measure.mean_frequency(tank)
    period = 2.0 / frequency
    odd = np.flatnonzero(np.abs(np.diff(ckfb) / period - 1) > PERIOD_SPREAD)
    if odd.size:
        raise MeasurementError(f"CKFB drops or adds a pulse at {ckfb[odd[0]] * 1e9:.2f} ns")
    if abs(measure.mean_frequency(ckfb) * 2 / frequency - 1) > 0.01:
        raise MeasurementError("CKFB is not the tank frequency divided by two")
    if fref_dly.size != tests:
        raise MeasurementError(f"{fref_dly.size} FREF_DLY rises in the sweep, {tests} expected")
    if early_edges.size == 0:
        raise MeasurementError("EARLY never changed, so its delay cannot be fitted")
    if count.size == 0:
        raise MeasurementError("COUNT never changed, so its delay cannot be fitted")

    # EARLY as the logic would read it, just before the next test and at the end
    reads = np.append(fref_dly[1:] - EARLY_READ, waves.time[-1])
    if reads[-1] - fref_dly[-1] < DETECTOR_TAIL / 2:
        raise MeasurementError("the run ends before the last test's EARLY has settled")
    early = (np.interp(reads, waves.time, waves.vector("v(early)")) > vdd / 2).astype(int)

    sweep = gate_sweep(fref_dly, ckfb, ck_tdc, early)
    table = gate_table(sweep)

    # the first CK fall after each FREF_DLY rise is the one that CKR retimes
    after = np.searchsorted(ckfb_fall, fref_dly)
    if np.any(after >= ckfb_fall.size):
        raise MeasurementError("a FREF_DLY rise has no CK fall after it")
    retime_fall = ckfb_fall[after]

    # A test whose CKR did not rise (CKR still high from the test before) has no margin at all.
    # The state changes start two periods early, so the first test has one before its CKR.
    states = np.unique(np.concatenate([both(f"v(state_probe{bit})", first - 2 * period) for bit in range(8)]))
    per_test = np.diff(np.searchsorted(ckr, np.append(fref_dly, np.inf)))
    if np.any(ckr < fref_dly[0]) or np.any(per_test > 1):
        raise MeasurementError("a CKR rise lies outside the tests, or a test holds two")
    retimed = per_test == 1
    if not np.any(retimed):
        raise MeasurementError("CKR never rose in the sweep")
    setup, hold = np.zeros(tests), np.zeros(tests)
    setup[retimed], hold[retimed] = retime_margins(ckr, states)
    stop = ck_tdc[np.searchsorted(ck_tdc, fref_dly)]
    retime, stop_to_ckr = np.zeros(tests), np.zeros(tests)
    retime[retimed] = ckr - retime_fall[retimed]
    stop_to_ckr[retimed] = ckr - stop[retimed]
    margins = Margins(sweep.lead, retime, setup, hold, stop_to_ckr, retimed)

    # COUNT and EARLY delays from the tests whose CKR came at the first CK fall
    regular = retimed & ~slipped(margins, period)
    count_delay = mean_response(retime_fall, fref_dly, count, regular, "COUNT")
    early_delay = mean_response(fref_dly, fref_dly, early_edges, regular, "EARLY")

    divider = np.mean(fit.latest_before(tank, quadrant)) + np.mean(fit.latest_before(quadrant, ckfb))
    return CounterTable(frequency, float(divider), float(table.delay[-1]), count_delay, early_delay,
                        table, flip_point(sweep.lead, sweep.passed, "stop gate"),
                        aperture_of(sweep, margins, period),
                        float(np.min(setup)), float(np.min(hold)), sweep, margins)


def mean_response(causes, tests, effects, kept, what):
    """Mean delay from each kept test's cause to the first effect before the next test."""
    causes, tests, effects = (measure._window(edges) for edges in (causes, tests, effects))
    index = np.searchsorted(effects, causes)
    following = np.append(tests[1:], np.inf)
    found = index < effects.size
    found[found] &= effects[index[found]] < following[found]
    found &= np.asarray(kept, dtype=bool)
    if not np.any(found):
        raise MeasurementError(f"{what} changed in no test whose CKR came at the first CK fall")
    return float(np.mean(effects[index[found]] - causes[found]))


def characterise(folder, corner=None, *, band, fine, fcw=fit.FCW):
    """Counter table at one code pair: the clock-path deck with FREF_DLY swept over a CKFB period.

    Writes the table to folder/counter_table.txt and returns it.
    """
    folder = Path(folder)
    vdd = fit.vdd_of(corner)
    leads = run_order(lead_grid(fit.ckfb_period(fcw)))
    image = pacer_image(folder, leads)
    values = {"VVP": image.name, "EDGE": fit._seconds(DETECTOR_EDGE), "TRTOL": DETECTOR_TRTOL,
              "RUNS": fit.dco_runs([(band, fine)], SAVED, detector_stop(fcw, leads.size), DETECTOR_STEP)}
    ngspice.run_bench(fit.render(DECK, folder, values), folder, corner)
    table = clock_figures(fit._waves(folder / WAVES_FILE), vdd, detector_start(fcw), leads.size)
    write_table(folder, table)
    return table


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

SCALARS = ("frequency", "divider", "gate", "count", "early", "boundary", "aperture")
COLUMNS = ("lead", "delay", "passed", "early", "stop_lead", "retime", "setup", "hold", "stop_to_ckr", "retimed")
FLAGS   = ("passed", "early", "retimed")


def write_table(folder, table):
    """The table as text: one scalar a line, then one row a test. Times in seconds."""
    lines = [f"{name:<10} {getattr(table, name):.9e}" for name in SCALARS]
    lines.append(" ".join(COLUMNS))
    sweep, margins = table.sweep, table.margins
    for row in zip(sweep.lead, sweep.delay, sweep.passed, sweep.early, sweep.stop_lead,
                   margins.retime, margins.setup, margins.hold, margins.stop_to_ckr, margins.retimed):
        lines.append(" ".join(str(int(value)) if name in FLAGS else f"{float(value):.9e}"
                              for name, value in zip(COLUMNS, row)))
    path = Path(folder) / TABLE_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(folder):
    """The table that write_table left in folder, rebuilt and checked."""
    path = Path(folder) / TABLE_FILE
    text = measure.read_text(path)

    lines = [line.split() for line in text.splitlines() if line.strip()]
    scalars = {}
    for number, words in enumerate(lines[:len(SCALARS)], 1):
        if len(words) != 2 or words[0] not in SCALARS or words[0] in scalars:
            raise MeasurementError(f"{path}: line {number} is no scalar of the table")
        scalars[words[0]] = _number(words[1], path, number)
    if len(scalars) != len(SCALARS):
        raise MeasurementError(f"{path}: {len(SCALARS) - len(scalars)} scalars missing")
    if len(lines) <= len(SCALARS) or tuple(lines[len(SCALARS)]) != COLUMNS:
        raise MeasurementError(f"{path}: no column line {' '.join(COLUMNS)}")

    rows = []
    for number, words in enumerate(lines[len(SCALARS) + 1:], len(SCALARS) + 2):
        if len(words) != len(COLUMNS):
            raise MeasurementError(f"{path}: line {number} holds {len(words)} values, {len(COLUMNS)} expected")
        rows.append([_number(word, path, number) for word in words])
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} tests, at least 3 needed")
    columns = np.array(rows).T
    for name in FLAGS:
        flags = columns[COLUMNS.index(name)]
        if not np.all((flags == 0) | (flags == 1)):
            raise MeasurementError(f"{path}: {name} holds values other than 0 and 1")

    lead, delay, passed, early, stop_lead, retime, setup, hold, stop_to_ckr, retimed = columns
    sweep = GateSweep(lead, delay, passed.astype(bool), early.astype(bool), stop_lead)
    table = gate_table(sweep)
    margins = Margins(lead, retime, setup, hold, stop_to_ckr, retimed.astype(bool))
    if scalars["frequency"] <= 0 or np.any(setup < 0) or np.any(hold < 0):
        raise MeasurementError(f"{path}: a frequency, setup or hold out of range")
    return CounterTable(scalars["frequency"], scalars["divider"], float(table.delay[-1]), scalars["count"],
                        scalars["early"], table, scalars["boundary"], scalars["aperture"],
                        float(np.min(setup)), float(np.min(hold)), sweep, margins)


def _number(word, path, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasurementError(f"{path}: line {line}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: line {line}: {word} is not finite")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def retime_delay(table):
    """Largest delay from the CK fall to CKR over the tests whose CKR came at the first fall."""
    kept = np.asarray(table.margins.retimed, dtype=bool) & ~slipped(table.margins, ckfb_period(table))
    if not np.any(kept):
        raise MeasurementError("CKR rose at the first CK fall in no test")
    return float(np.max(np.asarray(table.margins.retime)[kept]))


def detector_slopes(sweep, boundary, exclusion=SLOPE_EXCLUSION, span=SLOPE_SPAN):
    """Slope of the TDC interval against the lead between neighbouring tests.

    The interval is the lead of the CK rise that was passed plus the gate delay. Only tests
    that pass the same CK rise (both the watched rise or both the next) are paired, every
    test within exclusion of the skip boundary is left out, and each test is paired with the
    nearest later one at least span away.
    """
    lead = measure._finite(sweep.lead, "sweep leads", 2)
    stop_lead = np.asarray(sweep.stop_lead, dtype=float)
    delay = np.asarray(sweep.delay, dtype=float)
    passed = np.asarray(sweep.passed, dtype=bool)
    if not (stop_lead.shape == delay.shape == passed.shape == lead.shape):
        raise MeasurementError(f"sweep columns of unequal length ({lead.size} leads)")
    if not (np.all(np.isfinite(stop_lead)) and np.all(np.isfinite(delay)) and math.isfinite(boundary)):
        raise MeasurementError("a sweep delay, lead or the boundary is not finite")
    kept = np.abs(lead - boundary) >= exclusion
    slopes = []
    for group in (passed, ~passed):
        chosen = np.flatnonzero(kept & group)
        chosen = chosen[np.argsort(stop_lead[chosen])]
        position, interval = stop_lead[chosen], stop_lead[chosen] + delay[chosen]
        if np.any(np.diff(position) <= 0):
            raise MeasurementError("two tests pass the same CK rise at the same lead")
        partner = np.searchsorted(position, position + span - 1e-15)
        first = np.flatnonzero(partner < position.size)
        slopes.extend((interval[partner[first]] - interval[first]) / (position[partner[first]] - position[first]))
    if not slopes:
        raise MeasurementError(f"no two tests pass the same CK rise {span * 1e12:.0f} ps apart and more "
                               f"than {exclusion * 1e12:.0f} ps from the boundary")
    return np.array(slopes)


def margin_fraction(table):
    """Smaller of COUNT setup and hold over every test of the sweep, over the CKFB period."""
    setup = measure._finite(table.margins.setup, "setup", 1)
    hold = measure._finite(table.margins.hold, "hold", 1)
    if setup.size != hold.size or setup.size != np.asarray(table.sweep.lead).size:
        raise MeasurementError(f"{setup.size} setups and {hold.size} holds for "
                               f"{np.asarray(table.sweep.lead).size} tests")
    return float(min(np.min(setup), np.min(hold)) / ckfb_period(table))


def figures(table):
    """Printed figures of a counter table."""
    period = ckfb_period(table)
    slopes = detector_slopes(table.sweep, table.boundary)
    return {
        "counter_stop_delay_ps":    table.gate * 1e12,
        "counter_boundary_ps":      table.boundary * 1e12,
        "counter_aperture_ps":      table.aperture * 1e12,
        "counter_setup_ps":         table.setup * 1e12,
        "counter_hold_ps":          table.hold * 1e12,
        "counter_margin_fraction":  margin_fraction(table),
        "counter_slope_min":        float(np.min(slopes)),
        "counter_slope_max":        float(np.max(slopes)),
        "counter_divider_delay_ps": table.divider * 1e12,
        "counter_retime_ps":        retime_delay(table) * 1e12,
        "counter_retime_slips":     float(np.count_nonzero(slipped(table.margins, period))),
        "counter_retime_misses":    float(np.count_nonzero(~np.asarray(table.margins.retimed, dtype=bool))),
        "counter_gate_points":      float(table.table.lead.size),
    }


# ------------------------------------------------------------------------------
# Full sweep
# ------------------------------------------------------------------------------

def preset(folder, corner=None, fcw=fit.FCW):
    """Band and FINE code of the loop's preset, from the DCO loaded as in the loop."""
    bank = dco.characterise(Path(folder), corner, fcw, load="divider")
    return bank.band, bank.preset


def sweep(folder, corner=None, fcw=fit.FCW):
    """The 3.5 GHz and watchdog deck beside the short characterisation, with their differences."""
    folder = Path(folder)

    def short():
        band, fine = preset(folder / "preset", corner, fcw)
        return characterise(folder / "path", corner, band=band, fine=fine, fcw=fcw)

    def full():
        return ngspice.run_bench(ngspice.ROOT / "benches" / SWEEP_DECK, folder / "sweep", corner)

    table, printed = ngspice.side_by_side(short, full)
    found = figures(table)
    if "counter_stop_delay_ps" not in printed:
        raise MeasurementError("the sweep deck printed no counter_stop_delay_ps")
    result = {**{f"{name}_sweep" if name in found else name: value for name, value in printed.items()},
              **found,
              "counter_stop_delay_difference_ps": printed["counter_stop_delay_ps"] - found["counter_stop_delay_ps"]}
    return result
