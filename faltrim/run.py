import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from faltrim import measure
from faltrim.session import SpiceError, error_lines
from faltrim.trim import (
    ROOT,
    holds_macro,
    read_array,
    signoff_setup,
    trim_and_report,
)

FIGURE_PATTERN = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"
)
PARAMETER_PATTERN = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench that could not give its figures."""


# FILES

def read_columns(path, columns):
    """Return the numeric rows of a wrdata file as an array with the given columns."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            continue
        if len(values) != columns:
            raise BenchError(f"{path.name}: a row has {len(values)} columns, not {columns}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path.name} holds no data")
    return np.array(rows)


def parse_figures(lines):
    """Return the `name = number` lines of a log as a dict, in order."""
    figures = {}
    for line in lines:
        match = FIGURE_PATTERN.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# POST FUNCTIONS

def post_settling(folder, figures):
    """Settling of the core current, for startup and wake.

    The deck prints `t0 = seconds` (the end of the supply ramp, or the enable edge)
    and writes current.txt with `wrdata current.txt ICORE` after `set wr_singlescale`:
    two columns, time in s and the core current in A, positive as it flows.
    """
    if "t0" not in figures:
        raise BenchError("the deck printed no t0")
    data = read_columns(Path(folder) / "current.txt", 2)
    seconds, final = measure.settling_time(data[:, 0], data[:, 1], figures["t0"])
    if final < measure.MINIMUM_FINAL_CURRENT:
        print(f"the core rests at zero ({final:g} A), so t99_us is the whole record after t0", file=sys.stderr)
    return {"t99_us": seconds * 1e6, "final_ua": final * 1e6}


GATE_LINES = ("vbn", "vcn", "vcp")


def post_wake(folder, figures):
    """Settling of the core current and of the OTA gate lines after en rises.

    Besides current.txt (see post_settling), the deck writes lines.txt with
    `wrdata lines.txt v(vbn) v(vcn) v(vcp)` after `set wr_singlescale`: four columns,
    time in s and each line in V. lines_t99_us is the latest of the three lines.
    """
    results = post_settling(folder, figures)
    data = read_columns(Path(folder) / "lines.txt", 1 + len(GATE_LINES))

    # Without the core the lines never reach their running values, and may still drift at the
    # end of the record, so they read as the whole record too.
    if results["final_ua"] * 1e-6 < measure.MINIMUM_FINAL_CURRENT:
        whole_record = float(data[-1, 0] - figures["t0"])
        print("the core rests at zero, so lines_t99_us is the whole record after t0", file=sys.stderr)
        results["lines_t99_us"] = whole_record * 1e6
        return results

    latest, lines = measure.latest_settling(
        data[:, 0], [data[:, column] for column in range(1, 1 + len(GATE_LINES))], figures["t0"])
    for name, (seconds, final) in zip(GATE_LINES, lines):
        if final < measure.MINIMUM_FINAL_VOLTAGE:
            print(f"{name} rests at zero ({final:g} V), so its t99 is the whole record after t0", file=sys.stderr)
        results[f"{name}_t99_us"] = seconds * 1e6
        results[f"{name}_final"] = final
    results["lines_t99_us"] = latest * 1e6
    return results


def post_loop(folder, figures):
    """Peak loop gain across pdrv and pgate by double injection.

    The deck breaks the loop with two sources that meet at a node x,
    `Vinj x pdrv dc 0 ac 1` and `Vf x pgate dc 0`, and injects `Iinj 0 x dc 0 ac 0`.
    It runs one AC analysis as it stands (voltage injection), then sets Vinj to ac 0
    and Iinj to ac 1 and runs a second (current injection). tian.txt, written by wrdata
    after `set wr_singlescale`, holds nine columns: frequency in Hz, then the real and
    imaginary parts of
      1. v(pgate) in the first run
      2. v(pdrv) in the first run
      3. i(vf) in the second run
      4. i(vinj) in the second run
    for example `wrdata tian.txt ac1.forward_voltage ac1.return_voltage i(vf) i(vinj)`
    after `let forward_voltage = v(pgate)` and `let return_voltage = v(pdrv)` in the
    first run.
    """
    data = read_columns(Path(folder) / "tian.txt", 9)
    pairs = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(4)]
    return {"tmax": measure.peak_loop_gain(*pairs)}


def post_supply(folder, figures):
    """Core current drift over supply, from a slow supply ramp.

    The deck prints `t0 = seconds`, where the ramp starts from a running core, and
    writes supply.txt by wrdata after `set wr_singlescale`: three columns, time in s,
    vdd in V across 1.62 V to 1.98 V (1.8 V included or straddled) and the core current
    in A. Rows before t0 (the power-up) are left out.
    """
    if "t0" not in figures:
        raise BenchError("the deck printed no t0")
    data = read_columns(Path(folder) / "supply.txt", 3)
    ramp = data[data[:, 0] >= figures["t0"]]
    return {"drift_pct": measure.supply_drift(ramp[:, 1], ramp[:, 2])}


def post_whole(folder, figures):
    """Worst gm error of the four OTA input pairs from the deck's gm1..gm4 in S."""
    names = [f"gm{index}" for index in range(1, 5)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("the deck printed no " + ", ".join(missing))
    return {"gm_err_pct": measure.gm_error([figures[name] for name in names])}


TAPS = 4


def post_compliance(folder, figures):
    """Each tap's current change over its output range, from a slow ramp up and back down.

    The deck prints `t0 = seconds`, where the ramp starts from a running core, and writes
    compliance.txt by wrdata after `set wr_singlescale`: six columns, time in s, the taps'
    shared output node in V, and the four tap currents in A, positive as they sink. Rows
    before t0 (the power-up) are left out. The ramp must turn outside 0.55 V to 1.5 V, because
    the node's charging current cancels between the two branches only where both carry it.
    """
    if "t0" not in figures:
        raise BenchError("the deck printed no t0")
    data = read_columns(Path(folder) / "compliance.txt", 2 + TAPS)
    ramp = data[data[:, 0] >= figures["t0"]]
    changes = [measure.compliance_change(ramp[:, 1], ramp[:, 1 + tap]) for tap in range(1, TAPS + 1)]
    results = {f"tap{tap}_pct": change for tap, change in enumerate(changes, start=1)}
    results["worst_pct"] = max(changes)
    return results


STAGES = 4
REFERENCE_TEMPERATURE = 27.0
STAGE_CYCLES = ("small_positive", "small_negative", "large_positive", "large_negative")
STAGE_PHASES = tuple(
    f"{cycle}_{instant}"
    for cycle in STAGE_CYCLES
    for instant in ("sample_end", "amplify_start", "amplify_end")
)
ANALYSIS_PATTERN = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def analysis_temperatures(lines):
    """Return the temperatures that ngspice reports for each analysis of a log, in order."""
    return [float(match.group(1)) for match in map(ANALYSIS_PATTERN.search, lines) if match]


def stage_record(path, figures):
    """Return each stage's time constant, small-step gain and large-step gain from one record.

    Each measured cycle's amplify phase is judged against the input that it sampled. The time
    constant is the mean over the two small steps, because the large steps put the cascodes
    nearer their edges.
    """
    data = read_columns(path, 1 + 2 * STAGES)
    time = data[:, 0]
    taus, small_gains, large_gains = [], [], []
    for stage in range(1, STAGES + 1):
        stage_input, stage_output = data[:, 2 * stage - 1], data[:, 2 * stage]
        sampled, settled, constants = {}, {}, []
        for cycle in STAGE_CYCLES:
            start, end = figures[f"{cycle}_amplify_start"], figures[f"{cycle}_amplify_end"]
            sampled[cycle] = measure.value_at(time, stage_input, figures[f"{cycle}_sample_end"])
            settled[cycle] = measure.value_at(time, stage_output, end)
            if cycle.startswith("small"):
                constants.append(measure.settling_constant(time, stage_output, start, end))
        taus.append(float(np.mean(constants)))
        small_gains.append(measure.stage_gain(
            sampled["small_positive"], sampled["small_negative"],
            settled["small_positive"], settled["small_negative"]))
        large_gains.append(measure.stage_gain(
            sampled["large_positive"], sampled["large_negative"],
            settled["large_positive"], settled["large_negative"]))
    return taus, small_gains, large_gains


def post_stage(folder, figures):
    """Settling time constant, small-step gain and large-step gain of the four stages.

    The deck prints the instants of four measured cycles in s: for each of small_positive,
    small_negative, large_positive and large_negative its sample_end, amplify_start and
    amplify_end. stage.txt, written by wrdata after `set wr_singlescale`, holds nine
    columns: time in s, then for each stage from 1 to 4 its differential input and its
    differential output in V. When the deck ran a second analysis at 27 C on the same die,
    stage_27.txt holds the same columns, and each stage's time-constant drift from 27 C is
    given too. stage.log must report each analysis at the temperature meant.
    """
    missing = [name for name in STAGE_PHASES if name not in figures]
    if missing:
        raise BenchError("the deck printed no " + ", ".join(missing))
    folder = Path(folder)
    taus, small_gains, large_gains = stage_record(folder / "stage.txt", figures)
    spread, worst, errors = measure.stage_figures(taus, small_gains)
    _, swing_worst, swing_errors = measure.stage_figures(taus, large_gains)
    results = {}
    for stage in range(1, STAGES + 1):
        results[f"tau_{stage}_ns"] = taus[stage - 1] * 1e9
        results[f"gain_{stage}"] = small_gains[stage - 1]
        results[f"gain_err_{stage}_pct"] = errors[stage - 1]
        results[f"swing_gain_{stage}"] = large_gains[stage - 1]
        results[f"swing_gain_err_{stage}_pct"] = swing_errors[stage - 1]
    results["tau_spread_pct"] = spread
    results["gain_err_pct"] = worst
    results["swing_gain_err_pct"] = swing_worst

    reference = folder / "stage_27.txt"
    temperatures = analysis_temperatures((folder / "stage.log").read_text(errors="replace").splitlines())
    expected = 2 if figures.get("compare_27") == 1 else 1
    if len(temperatures) != expected:
        raise BenchError(f"stage.log reports {len(temperatures)} analyses, not {expected}")
    if expected == 2:
        if temperatures[1] != REFERENCE_TEMPERATURE:
            raise BenchError(f"the reference analysis ran at {temperatures[1]:g} C, not 27 C")
        reference_taus, _, _ = stage_record(reference, figures)
        drifts = measure.tau_drifts(taus, reference_taus)
        for stage in range(1, STAGES + 1):
            results[f"tau_27_{stage}_ns"] = reference_taus[stage - 1] * 1e9
            results[f"tau_drift_{stage}_pct"] = drifts[stage - 1]
        results["tau_drift_pct"] = max(abs(drift) for drift in drifts)
    results["temperature"] = temperatures[0]
    return results


def stage_parameters(header_text):
    """Ask the stage deck for a second analysis at 27 C when the row's temperature is another."""
    return {"compare_27": int(header_temperature(header_text) != REFERENCE_TEMPERATURE)}


BENCH_PARAMETERS = {"stage": stage_parameters}

POST = {
    "startup": post_settling,
    "wake": post_wake,
    "loop": post_loop,
    "supply": post_supply,
    "compliance": post_compliance,
    "whole": post_whole,
    "stage": post_stage,
}


# DECK

def header_parameters(header_text):
    """Return the names of the parameters that a header sets, in lower case."""
    names = set()
    for line in header_text.splitlines():
        match = PARAMETER_PATTERN.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def compose_deck(deck_text, header_path, includes, code, header_names=(), parameters=None):
    """Return the bench deck with the header, the cell includes, the trimmed code and parameters.

    Each entry of parameters replaces the deck's own `.param NAME=` line, which must stand
    once, as the code's does. A deck's own default for a parameter that the header sets (a
    row's `at` value, such as tramp) is dropped, because a later .param would override the
    header's.
    """
    header_names = {name.lower() for name in header_names}
    settings = {"code": code, **(parameters or {})}
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    title, body = lines[0], lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    for name, value in settings.items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE)
        places = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(places) != 1:
            raise BenchError(f"the deck has {len(places)} `.param {name}=` lines, not one")
        body[places[0]] = f".param {name}={value}"
    kept = []
    for line in body:
        match = PARAMETER_PATTERN.match(line)
        if match and match.group(1).lower() in header_names and match.group(1).lower() not in settings:
            continue
        kept.append(line)
    out = [title, f".include {header_path}"] + list(includes) + kept + [".end"]
    return "\n".join(out) + "\n"


def header_temperature(header_text):
    """Return the temperature of a header's .temp line."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            try:
                return float(words[1])
            except ValueError:
                break
    raise BenchError("the header has no readable .temp line")


def without_top_cell(deck_text, decks=ROOT / "benches"):
    """Return the deck with its fixture written in place, less the fixture's include of the top cell.

    A netlist that defines faltrim (the macro extracted as one cell) takes the schematic top
    cell's place, and ngspice would otherwise read two subcircuits named faltrim.
    """
    out, found = [], False
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).name == "fixture.spice":
            fixture = Path(decks) / "fixture.spice"
            rows = fixture.read_text().splitlines()
            kept = [row for row in rows
                    if not (row.split()[:1] == [".include"] and Path(row.split()[-1]).name == "faltrim.spice")]
            if len(kept) != len(rows) - 1:
                raise BenchError(f"{fixture} does not include the top cell once")
            out.extend(kept)
            found = True
        else:
            out.append(line)
    if not found:
        raise BenchError("the deck includes no fixture, so its top cell cannot be left out")
    return "\n".join(out) + "\n"


def run_deck(bench, code, header_path, netlist_path, folder, decks=ROOT / "benches", parameters=None):
    """Run benches/BENCH.sp at a code in its own ngspice process and return its figures."""
    folder = Path(folder)
    deck = Path(decks) / f"{bench}.sp"
    if not deck.exists():
        raise BenchError(f"{deck} does not exist")
    includes = [f".include {Path(netlist_path).resolve()}"]
    names = header_parameters(Path(header_path).read_text())
    deck_text = deck.read_text()
    if holds_macro(netlist_path):
        deck_text = without_top_cell(deck_text, decks)
    text = compose_deck(deck_text, Path(header_path).resolve(), includes, code, names, parameters)
    (folder / f"{bench}.sp").write_text(text)
    log = folder / f"{bench}.log"
    with open(log, "w") as output:
        process = subprocess.run(
            ["ngspice", "-b", f"{bench}.sp"],
            cwd=folder, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
    lines = log.read_text(errors="replace").splitlines()
    errors = error_lines(lines)
    if errors:
        raise SpiceError(f"{bench}: " + " | ".join(errors[:5]))
    if process.returncode != 0:
        raise SpiceError(f"{bench}: ngspice exited with {process.returncode}, see {log}")
    return parse_figures(lines)


# TRIM ARRAY

def run_dnl(header, netlist, folder, init_folder):
    """DNL of the trim array over all 64 codes, read by the tester in one session."""
    readings = read_array(header, netlist, folder, init_folder)
    worst, smallest, code = measure.dnl_figures(readings)
    return {"worst_lsb": worst, "min_step_lsb": smallest, "worst_code": code}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m faltrim.run",
        description="Trim this die, then run one bench at its code. The dnl bench reads every code untrimmed.",
    )
    parser.add_argument("bench")
    parser.add_argument("--decks", default=ROOT / "benches", help="folder of the plain decks")
    arguments = parser.parse_args(argv)
    header, netlist, folder, init_folder = signoff_setup()

    # The array bench reads every code untrimmed, so it skips the trim.
    if arguments.bench == "dnl":
        try:
            figures = run_dnl(header, netlist, folder, init_folder)
        except (SpiceError, measure.MeasureError) as error:
            print(f"dnl failed: {error}", file=sys.stderr)
            return 1
        print(f"worst_lsb = {figures['worst_lsb']:.4f}")
        print(f"min_step_lsb = {figures['min_step_lsb']:.4f}")
        print(f"worst_code = {figures['worst_code']}")
        return 0

    status, result = trim_and_report(header, netlist, folder, init_folder, report=arguments.bench == "trim")
    if status or arguments.bench == "trim":
        return status

    try:
        parameters = BENCH_PARAMETERS.get(arguments.bench, lambda text: {})(header.read_text())
        figures = run_deck(arguments.bench, result.code, header, netlist, folder, arguments.decks, parameters)
        post = POST.get(arguments.bench)
        if post:
            figures.update(post(folder, figures))
    except (SpiceError, BenchError, measure.MeasureError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name != "code":
            print(f"{name} = {value:.10g}")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
