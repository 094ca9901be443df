import argparse
import concurrent.futures
import multiprocessing
import re
import sys
from pathlib import Path

import numpy as np

from faltrim import run
from faltrim.measure import MeasureError
from faltrim.session import SpiceError
from faltrim.trim import CELL_FILES, CORNERS, ROOT, DieRejected, resolve_includes, standalone_setup, trim_die

TEMPERATURES = (0, 27, 85)
# Large steps in V, differential at the input. The stage's output is four times each.
STEPS = (0.05, 0.075, 0.1, 0.125, 0.15)
GAIN_ERROR_LIMIT = 1.0
RECORD = ROOT / "doc" / "window.rst"


class WindowError(RuntimeError):
    """A condition of the sweep that gave no figure."""


def largest_output(steps, errors, limit=GAIN_ERROR_LIMIT):
    """Return the largest differential output in V whose gain error stays under limit.

    steps are the input steps in V, in rising order, and errors their gain errors in %.
    The output is four times the step. Between the last step under the limit and the first
    one over it, the crossing is interpolated linearly. A sweep that meets the limit at its
    largest step returns that step's output, and one that misses at its smallest returns 0.
    """
    steps = np.asarray(steps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if steps.size != errors.size or steps.size < 2:
        raise ValueError("steps and errors must be equal in length, two or more")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(errors))):
        raise ValueError("steps and errors must be finite")
    if np.any(np.diff(steps) <= 0) or steps[0] <= 0:
        raise ValueError("steps must be positive and rising")
    over = np.flatnonzero(errors >= limit)
    if over.size == 0:
        return 4 * float(steps[-1])
    first = int(over[0])
    if first == 0:
        return 0.0
    low, high = errors[first - 1], errors[first]
    share = (limit - low) / (high - low)
    return 4 * float(steps[first - 1] + share * (steps[first] - steps[first - 1]))


def header_at(header_text, temperature):
    """Return a header with its .temp line at temperature."""
    lines = header_text.splitlines()
    places = [index for index, line in enumerate(lines) if re.match(r"^\s*\.temp\b", line, re.IGNORECASE)]
    if len(places) != 1:
        raise WindowError(f"the header has {len(places)} .temp lines, not one")
    lines[places[0]] = f".temp {temperature}"
    return "\n".join(lines) + "\n"


def run_condition(job):
    """Trim the nominal die of a corner at 27 C, then run the stage at each step at one temperature."""
    corner, temperature, folder = job
    folder = Path(folder)
    header, netlist, init_folder = standalone_setup(corner, None, folder)
    # The deck's fixture includes the top cell itself, so the netlist holds the leaves only.
    leaves = [name for name in CELL_FILES if name != "faltrim"]
    netlist.write_text("\n".join(resolve_includes(ROOT / "cells" / f"{name}.spice") for name in leaves))
    init_lines = (init_folder / ".spiceinit").read_text() + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    result, _ = trim_die(header, netlist, folder / "trim", init_folder)
    condition_header = folder / "condition.spice"
    condition_header.write_text(header_at(header.read_text(), temperature))
    errors = []
    for step in STEPS:
        step_folder = folder / f"step_{step * 1000:g}mV"
        step_folder.mkdir(parents=True, exist_ok=True)
        (step_folder / ".spiceinit").write_text(init_lines)
        parameters = {"large_step": step, "compare_27": 0}
        figures = run.run_deck("stage", result.code, condition_header, netlist, step_folder, parameters=parameters)
        figures.update(run.post_stage(step_folder, figures))
        errors.append(figures["swing_gain_err_pct"])
    return corner, temperature, result.code, errors


def write_record(path, results):
    """Write the window record as reStructuredText."""
    lines = [
        "Output window",
        "=============",
        "",
        "This record is written by ``make window`` (``python3 -m faltrim.window``) and is not",
        "part of CI. Each condition trims the nominal die of its corner at 27 C and 1.8 V, then",
        "runs the stage bench at the corner's supply and the temperature given, with the large",
        "step set to each value below. The macro and the OTAs are schematics (the core too).",
        "The largest differential output with a gain error under 1% is interpolated linearly",
        "between the two steps that bracket 1%.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Temperature",
        "     - Code",
    ]
    for step in STEPS:
        lines.append(f"     - {4 * step:.2f} V out")
    lines.append("     - Largest output under 1%")
    for corner, temperature, code, errors in results:
        lines += [f"   * - {corner}", f"     - {temperature} C", f"     - {code}"]
        lines += [f"     - {error:.3f}%" for error in errors]
        largest = largest_output(STEPS, errors)
        more = " or more" if errors[-1] < GAIN_ERROR_LIMIT else ""
        lines.append(f"     - {largest:.2f} V{more}")
    lines += ["", "Gain errors are of the worst of the four stages.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m faltrim.window", description="Sweep the stage's step at each corner and temperature.")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    parser.add_argument("--work", default=ROOT / "build" / "window", help="work folder")
    parser.add_argument("--record", default=RECORD, help="record to write")
    arguments = parser.parse_args(argv)

    jobs = [
        (corner, temperature, Path(arguments.work) / f"{corner}_{temperature}")
        for corner in CORNERS
        for temperature in TEMPERATURES
    ]
    results = []
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs, mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(run_condition, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, temperature, _ = futures[future]
            try:
                results.append(future.result())
            except (SpiceError, DieRejected, MeasureError, run.BenchError, WindowError, OSError) as error:
                print(f"window failed at {corner}, {temperature} C: {error}", file=sys.stderr)
                return 1
            print(f"{corner} {temperature} C: " + " ".join(f"{value:.3f}%" for value in results[-1][3]))
    order = {corner: index for index, corner in enumerate(CORNERS)}
    results.sort(key=lambda item: (order[item[0]], item[1]))
    write_record(arguments.record, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
