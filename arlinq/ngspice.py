# ==============================================================================
# ngspice.py : corner headers and ngspice runs for the benches
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "arlinq.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.limits.toml"
CELLS = ROOT / "build" / "cells"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?\d+)?|nan|inf))(?:\s|$)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|is not a valid .* line|Too (few|many) parameters", re.M)

# The Icarus shim of d_cosim prints this when ngspice rejects a time step that the logic has
# already run past, and carries on. Decks with d_cosim check the logic's outputs themselves.
SHIM_REVERSAL = re.compile(r"^Error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in Icarus Shim VPI!$")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    """The corners and crossings of the locked limits, by name."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        for corner in tomllib.loads(path.read_text())["corner"]:
            if corner["name"] in found:
                raise SimulationError(f"{path}: corner {corner['name']} named twice")
            found[corner["name"]] = corner
    return found


def corner_from_environment():
    """The corner that signoff names in SIGNOFF_* variables."""
    if "SIGNOFF_CORNER" not in os.environ:
        raise SimulationError("SIGNOFF_CORNER is not set")
    return corners()[os.environ["SIGNOFF_CORNER"]]


def header(corner, seed=None):
    """Model sections, temperature and parameters of one corner, as signoff writes them."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def stdcell_library():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def spiceinit(folder):
    """The kit's start-up lines, with one thread a run."""
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(body, header_file, netlist_files):
    """A deck: the body's title, the corner, the cells, then the rest of the body."""
    lines = Path(body).read_text().replace("$ROOT", str(ROOT)).split("\n")
    includes = [f'.include "{header_file}"', *(f'.include "{path}"' for path in netlist_files)]
    return "\n".join([lines[0], *includes, *lines[1:]])


def run(deck_text, folder, name="run"):
    """Run one deck in its own folder. Returns the printed figures and the log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if ERROR.search(line) and not SHIM_REVERSAL.match(line.strip())]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{deck}: ngspice failed: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    return figures(log), log


def figures(log):
    """Every 'name = number' line of a log; a later value replaces an earlier one."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


BENCH_CELLS = ("coil", "sampler_load")


def cell_netlists():
    """The cells for a deck: signoff's netlist when signoff runs the bench, else the built ones."""
    if os.environ.get("SIGNOFF_NETLIST"):
        given = [Path(os.environ["SIGNOFF_NETLIST"]), *(CELLS / f"{name}.spice" for name in BENCH_CELLS)]
    else:
        given = sorted(CELLS.glob("*.spice"))
    missing = [str(path) for path in given if not path.is_file()]
    if missing or not given:
        raise SimulationError(f"missing cell netlists: {missing or CELLS}; run make netlists")
    return [*given, stdcell_library()]


def corner_header(folder, corner=None, seed=None):
    """The header file for a run: signoff's when it runs the bench, else one written for the corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(folder) / "header.spice"
    path.write_text(header(corner, seed))
    return path


def side_by_side(*tasks):
    """Results of the tasks, each called in a thread of its own.

    A task runs its decks one after another, each as an ngspice process of one thread, so the
    figures are those of the same decks run in sequence.
    """
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        running = [pool.submit(task) for task in tasks]
        return [job.result() for job in running]


def normal_priority():
    """Undo the niceness that the run was started with, where the user may do so.

    CI starts the sign-off at the lowest priority, and the loop runs, which set its length,
    take back the normal one, so the divider samples and the block decks only fill the cores
    that the loop runs leave. Returns the niceness in force afterwards.
    """
    current = os.nice(0)
    if current > 0:
        try:
            current = os.nice(-current)
        except PermissionError:
            pass
    return current


def child_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(body, folder, corner=None, seed=None):
    """Compose a bench body with the corner and the cells, run it, and return its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(body, corner_header(folder, corner, seed), cell_netlists())
    values, _ = run(text, folder, Path(body).stem)
    return values


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench deck at one corner with the built cells.")
    parser.add_argument("body")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir")
    arguments = parser.parse_args(argv)
    corner = corners()[arguments.corner]
    stem = Path(arguments.body).stem
    folder = Path(arguments.dir or ROOT / "run" / f"{stem}-{arguments.corner}{'-s%d' % arguments.seed if arguments.seed else ''}")
    try:
        values = run_bench(arguments.body, folder, corner, arguments.seed)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
