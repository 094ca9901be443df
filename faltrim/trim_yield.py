import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

from faltrim import model, spreads
from faltrim.model import TEMPERATURES, ModelError
from faltrim.session import Session, SpiceError
from faltrim.trim import (
    CODE_BITS,
    CORNERS,
    R_TARGET_OHM,
    ROOT,
    TRIM_SUPPLY,
    TRIM_TEMPERATURE,
    DieRejected,
    standalone_setup,
    trim_search,
)

DIES = 10000
BATCH = 250
SPREAD_SAMPLES = 100
SEED = 1
SUPPLIES = (1.62, 1.8, 1.98)
CORNER_ORDER = ("tt", "ss", "ff")
MAIN_UNITS = 4
LIMITS = (ROOT / "signoff" / "faltrim.limits.toml", ROOT / "signoff" / "faltrim.toml")
ROWS = ("trim_r_error", "gm_tap1", "gm_tap1_temp", "tap1_rated")
# The specification's binding rows. gm_tap1_temp is a stretch row, and tap1_rated rates a
# typical die, so both are counted but set no die's verdict.
GATING_ROWS = ("trim_r_error", "gm_tap1")
TRANSISTOR_ROW = "gm_tap1_mismatch"
TRANSISTOR_SAMPLES = 10
# 95% interval of a sigma taken from ten samples, over the true sigma (chi-square with 9 degrees)
SIGMA_INTERVAL = (0.548, 1.454)


class YieldError(RuntimeError):
    """A yield run that cannot give its record."""


class NeedReading(Exception):
    """The search asks for a code that this round has not read yet."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


# LIMITS

def read_rows(paths=LIMITS, names=ROWS):
    """Return {row: spec table} for the named rows of the specification and the project."""
    rows = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if spec["name"] in names:
                rows[spec["name"]] = spec
    missing = [name for name in names if name not in rows]
    if missing:
        raise YieldError("no row " + ", ".join(missing) + " in the limits")
    return rows


def within(value, row):
    return (row.get("min", -np.inf) <= value) & (value <= row.get("max", np.inf))


# DIES

def draw_dies(spread, count, rng):
    """Return each die's mismatch as the model's instance parameters, drawn from the block spreads.

    spread holds (mean, sigma) by quantity in the units of faltrim.spreads.
    """
    def normal(quantity, scale, size=None):
        mean, sigma = spread[quantity]
        return scale * rng.normal(mean, sigma, size=(count,) if size is None else (count, size))

    dies = {
        "offset": normal("core_offset_mv", 1e-3),
        "mirror": normal("core_mirror_pct", 1e-2),
        "copy": normal("copy_pct", 1e-2),
        "tail": normal("tail_pct", 1e-2),
    }
    for tap in range(1, 5):
        dies[f"tap{tap}"] = normal(f"tap{tap}_pct", 1e-2)
    # main units in parallel, each shunt's units in series
    main = 1.0 + normal("unit_r_pct", 1e-2, MAIN_UNITS)
    dies["rmain"] = MAIN_UNITS / np.sum(1.0 / main, axis=1) - 1.0
    for bit in range(CODE_BITS):
        units = 1 << (CODE_BITS - 1 - bit)
        dies[f"rshunt{bit}"] = np.mean(normal("unit_r_pct", 1e-2, units), axis=1)
    return dies


def batch_deck(card, dies, start, stop):
    lines = ["faltrim trim-yield dies", ".options klu", card, f"Vdd vdd 0 {TRIM_SUPPLY}"]
    lines += [f"Vtap{tap} tap{tap} 0 1.0" for tap in range(2, 5)]
    for die in range(start, stop):
        lines += [f"Vb{bit}_{die} b{bit}_{die} 0 0" for bit in range(CODE_BITS)]
        lines.append(f"Vtap1_{die} tap1_{die} 0 1.0")
        bits = " ".join(f"b{bit}_{die}" for bit in reversed(range(CODE_BITS)))
        mismatch = " ".join(f"{name}={values[die]:.9g}" for name, values in dies.items())
        lines.append(
            f"Ndie{die} vdd 0 {bits} tap1_{die} tap2 tap3 tap4 icore_{die} gm_{die} r_{die} faltrim_fit {mismatch}"
        )
    return lines + [".end"]


class Batch:
    """A batch of dies in one ngspice session, each at its own code."""

    def __init__(self, card, dies, start, stop, init_folder):
        self.session = Session(init_folder)
        self.session.load(batch_deck(card, dies, start, stop))
        self.codes = {die: 0 for die in range(start, stop)}
        self.condition = None

    def set_codes(self, codes):
        for die, code in codes.items():
            old = self.codes[die]
            for bit in range(CODE_BITS):
                if (old ^ code) >> bit & 1:
                    self.session.command(f"alter vb{bit}_{die} dc = {TRIM_SUPPLY * (code >> bit & 1)}")
            self.codes[die] = code

    def operate(self, celsius, supply):
        if self.condition != (celsius, supply):
            self.session.command(f"option temp={celsius}")
            self.session.command(f"alter vdd dc = {supply}")
            self.condition = (celsius, supply)
        model.check_temperature(self.session.operating_point(), celsius)

    def read(self, prefix, dies):
        return np.array([self.session.value(f"{prefix}_{die}") for die in dies])

    def tap1(self, dies):
        return np.array([-self.session.value(f"vtap1_{die}#branch") for die in dies])


def trim_batch(batch):
    """Trim every die of a batch by the production search, reading R from the model.

    Returns ({die: code}, {die: reason}) for the trimmed and the rejected dies.
    """
    readings = {die: {} for die in batch.codes}
    trimmed, rejected = {}, {}
    while True:
        wanted = {}
        for die, cache in readings.items():
            if die in trimmed or die in rejected:
                continue

            def read(code, cache=cache):
                if code not in cache:
                    raise NeedReading(code)
                return cache[code]

            try:
                trimmed[die] = trim_search(read).code
            except NeedReading as need:
                wanted[die] = need.code
            except DieRejected as rejection:
                rejected[die] = str(rejection)
        if not wanted:
            return trimmed, rejected
        batch.set_codes(wanted)
        batch.operate(TRIM_TEMPERATURE, TRIM_SUPPLY)
        for die, value in zip(wanted, batch.read("r", wanted)):
            readings[die][wanted[die]] = 1e3 * value


def judge_batch(batch, trimmed):
    """Return each trimmed die's R after trim, and its gm and tap-1 current at every condition."""
    dies = sorted(trimmed)
    batch.set_codes({die: trimmed[die] for die in dies})
    results = {"die": np.array(dies)}
    for celsius in TEMPERATURES:
        for supply in SUPPLIES:
            batch.operate(celsius, supply)
            results[("gm", celsius, supply)] = 1e-6 * batch.read("gm", dies)
            results[("tap1", celsius, supply)] = batch.tap1(dies)
            if (celsius, supply) == (TRIM_TEMPERATURE, TRIM_SUPPLY):
                results["r"] = 1e3 * batch.read("r", dies)
    return results


def judge(results, rows, corner):
    """Return a boolean array of passes for each row, over the trimmed dies."""
    r_error = 100.0 * (results["r"] / R_TARGET_OHM - 1.0)
    gm_all = np.array([results[("gm", t, v)] for t in TEMPERATURES for v in SUPPLIES]) * 1e6
    gm_nominal = np.array([results[("gm", t, TRIM_SUPPLY)] for t in TEMPERATURES]) * 1e6
    verdict = {
        "trim_r_error": within(r_error, rows["trim_r_error"]),
        "gm_tap1": np.all(within(gm_all, rows["gm_tap1"]), axis=0),
        "gm_tap1_temp": np.all(within(gm_nominal, rows["gm_tap1_temp"]), axis=0),
    }
    if corner in rows["tap1_rated"].get("corners", CORNER_ORDER):
        verdict["tap1_rated"] = within(results[("tap1", TRIM_TEMPERATURE, TRIM_SUPPLY)] * 1e6, rows["tap1_rated"])
    return verdict


# TRANSISTOR SAMPLES

def read_transistor_samples(path, row=TRANSISTOR_ROW):
    """Return {(corner, temperature): [gm in uS]} of a sign-off run's values.csv for a mismatch row."""
    samples = {}
    for (corner, celsius, _), value in read_conditions(path, row):
        samples.setdefault((corner, celsius), []).append(value)
    return samples


def check_transistors(model_gm, model_nominal, transistor, transistor_nominal):
    """Compare the spread of ten transistor samples with the model's, both against their own nominal die.

    Returns a dict of figures and a verdict: the samples' sigma within the 95% interval of a
    ten-sample sigma, and their mean shift within three standard errors of the model's.
    """
    model_shift = np.asarray(model_gm) - model_nominal
    transistor_shift = np.asarray(transistor) - transistor_nominal
    sigma = float(np.std(model_shift, ddof=1))
    sample_sigma = float(np.std(transistor_shift, ddof=1))
    ratio = sample_sigma / sigma
    difference = float(np.mean(transistor_shift) - np.mean(model_shift))
    error = 3.0 * sigma / np.sqrt(len(transistor_shift))
    passed = SIGMA_INTERVAL[0] <= ratio <= SIGMA_INTERVAL[1] and abs(difference) <= error
    return {
        "model_sigma": sigma,
        "sample_sigma": sample_sigma,
        "ratio": ratio,
        "shift": difference,
        "allowed_shift": error,
        "passed": passed,
    }


# ONE CORNER

def nominal_spread():
    return {quantity: (0.0, 0.0) for quantity in spreads.QUANTITIES}


def run_dies(card, dies, count, init_folder, batch_size=BATCH):
    """Trim and judge count dies in batches; returns (results of the trimmed dies, {die: reason})."""
    merged, rejected = {}, {}
    for start in range(0, count, batch_size):
        batch = Batch(card, dies, start, min(count, start + batch_size), init_folder)
        trimmed, refused = trim_batch(batch)
        rejected.update(refused)
        if not trimmed:
            continue
        results = judge_batch(batch, trimmed)
        for key, values in results.items():
            merged.setdefault(key, []).append(values)
    return {key: np.concatenate(values) for key, values in merged.items()}, rejected


def run_corner(corner, count, seed, work):
    """Spreads, model fit and dies of one corner, in this process."""
    work = Path(work)
    values = spreads.run_spreads(corner, SPREAD_SAMPLES, SEED, work)
    spread = spreads.summary(values)
    header, netlist, init_folder = standalone_setup(corner, None, work / corner)
    blocks = model.measure_blocks(header, netlist, work / corner, init_folder)
    card = model.model_card(blocks["parameters"])
    model.load_osdi(model.compile_model(work / corner))
    rng = np.random.default_rng([seed, CORNER_ORDER.index(corner)])
    dies = draw_dies(spread, count, rng)
    results, rejected = run_dies(card, dies, count, init_folder)
    nominal, refused = run_dies(card, draw_dies(nominal_spread(), 1, rng), 1, init_folder)
    if refused:
        raise YieldError(f"{corner}: the nominal die was rejected by the trim: {refused}")
    return {
        "corner": corner,
        "spread": spread,
        "results": results,
        "rejected": rejected,
        "nominal": nominal,
        "count": count,
        "transistor_gm": blocks["gm"],
    }


def run_corner_safely(arguments):
    try:
        return run_corner(*arguments)
    except (SpiceError, ModelError, spreads.SpreadError, YieldError, OSError) as error:
        raise YieldError(f"{arguments[0]}: {error}") from None


# RECORD

def corner_summary(run, rows):
    verdict = judge(run["results"], rows, run["corner"])
    trimmed = len(run["results"].get("die", []))
    failures = {name: int(trimmed - np.count_nonzero(passed)) for name, passed in verdict.items()}
    good = np.all([verdict[name] for name in GATING_ROWS], axis=0) if trimmed else np.array([], bool)
    gm = np.array([run["results"][("gm", t, v)] for t in TEMPERATURES for v in SUPPLIES]) * 1e6
    return {
        "trimmed": trimmed,
        "rejected": len(run["rejected"]),
        "failures": failures,
        "good": int(np.count_nonzero(good)),
        "gm_low": float(gm.min()) if trimmed else float("nan"),
        "gm_high": float(gm.max()) if trimmed else float("nan"),
    }


def transistor_checks(runs, values_path):
    """Check each corner's ten transistor samples of gm_tap1_mismatch against the model's spread."""
    samples = read_transistor_samples(values_path)
    nominal = read_transistor_samples(values_path, "gm_tap1")
    nominal_conditions = read_conditions(values_path, "gm_tap1")
    checks = {}
    for run in runs:
        corner = run["corner"]
        supply = CORNERS[corner]["vdd"]
        for celsius in (0, 85):
            key = (corner, float(celsius))
            transistor = samples.get(key, [])
            if len(transistor) != TRANSISTOR_SAMPLES:
                raise YieldError(f"{values_path} holds {len(transistor)} samples of {TRANSISTOR_ROW} at {corner}, {celsius} C")
            reference = [value for (where, value) in nominal_conditions if where == (corner, float(celsius), supply)]
            if len(reference) != 1:
                raise YieldError(f"{values_path} holds no single gm_tap1 value at {corner}, {celsius} C, {supply} V")
            model_gm = run["results"][("gm", celsius, supply)] * 1e6
            model_nominal = float(run["nominal"][("gm", celsius, supply)][0] * 1e6)
            checks[key] = check_transistors(model_gm, model_nominal, transistor, reference[0])
            checks[key]["samples"] = list(transistor)
    return checks


def read_conditions(path, row):
    """Return [((corner, temperature, supply), value)] of a row in a sign-off run's values.csv."""
    found = []
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            if record.get("row") != row:
                continue
            words = dict(word.split("=", 1) for word in record["where"].split() if "=" in word)
            corner = record["where"].split()[0]
            supply = float(words.get("vdd", CORNERS[corner]["vdd"]))
            found.append(((corner, float(words["temp"]), supply), float(record["value"])))
    return found


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write_record(path, runs, rows, checks, count, seed, values_path):
    summaries = {run["corner"]: corner_summary(run, rows) for run in runs}
    names = [name for name in ROWS if any(name in summary["failures"] for summary in summaries.values())]
    lines = [
        "Trim-yield record",
        "=================",
        "",
        "Generated by ``make yield`` (``python3 -m faltrim.trim_yield``) from the runs named below.",
        "Edit the generator, not this file.",
        "",
        "Runs",
        "----",
        "",
        f"- At each corner we fitted the Verilog-A model from the model bench's block runs on the",
        "  schematic, at the corner's process and supply.",
        f"- The spreads come from ``python3 -m faltrim.spreads --samples {SPREAD_SAMPLES} --seed {SEED}`` at each",
        "  corner, 100 mismatch samples of each block on the schematic.",
        f"- {count} dies at each corner draw from normal laws with those means and sigmas (NumPy seed {seed}),",
        "  each unit of the trim array on its own. Each die is trimmed at 27 C and 1.8 V by the",
        "  production search reading the model's R, then judged at 0, 27 and 85 C and 1.62, 1.8 and",
        "  1.98 V.",
        f"- The transistor samples are the {TRANSISTOR_ROW} row of the last run of",
        "  ``signoff run signoff/faltrim.toml`` (core extracted, the other blocks as schematics),",
        f"  read from ``{values_path}``.",
        "",
        "Dies and failures",
        "-----------------",
        "",
        "A die fails a row if any of its conditions falls outside the row's limits. A good die",
        "meets the specification's trim_r_error and gm_tap1 and is not rejected at trim. The",
        "stretch row gm_tap1_temp and the project's tap1_rated, which rates a typical die, are",
        "counted but set no die's verdict. tap1_rated is judged at tt only, as the row states. The",
        "gm range runs over every die and condition.",
        "",
    ]
    header = ["Corner", "Dies", "Rejected at trim"] + [f"Fail {name}" for name in names]
    header += ["Good", "Yield", "gm range uS"]
    body = []
    for run in runs:
        summary = summaries[run["corner"]]
        cells = [run["corner"], str(run["count"]), str(summary["rejected"])]
        cells += [str(summary["failures"][name]) if name in summary["failures"] else "n/a" for name in names]
        cells += [str(summary["good"]), f"{100.0 * summary['good'] / run['count']:.2f}%"]
        cells.append(f"{summary['gm_low']:.1f} to {summary['gm_high']:.1f}")
        body.append(cells)
    lines += table(header, body) + ["", "Spreads used", "------------", "", "Mean and sigma of the 100 samples at each corner.", ""]
    header = ["Quantity"] + [f"{run['corner']} mean" for run in runs] + [f"{run['corner']} sigma" for run in runs]
    body = []
    for quantity in spreads.QUANTITIES:
        body.append(
            [quantity]
            + [f"{run['spread'][quantity][0]:+.4f}" for run in runs]
            + [f"{run['spread'][quantity][1]:.4f}" for run in runs]
        )
    lines += table(header, body)
    lines += [
        "",
        "Model against the transistor samples",
        "------------------------------------",
        "",
        "Each side is taken against its own nominal die, so that the check compares spreads only.",
        f"It passes if the samples' sigma lies within {SIGMA_INTERVAL[0]} to {SIGMA_INTERVAL[1]} times the",
        "model's (the 95% interval of a ten-sample sigma) and their mean shift lies within three",
        "standard errors of the model's.",
        "",
    ]
    header = ["Corner", "Temp", "Model sigma uS", "Samples sigma uS", "Ratio", "Shift uS", "Allowed uS", "Verdict"]
    body = []
    for (corner, celsius), check in sorted(checks.items(), key=lambda item: (CORNER_ORDER.index(item[0][0]), item[0][1])):
        body.append([
            corner, f"{celsius:g} C", f"{check['model_sigma']:.3f}", f"{check['sample_sigma']:.3f}",
            f"{check['ratio']:.2f}", f"{check['shift']:+.3f}", f"{check['allowed_shift']:.3f}",
            "pass" if check["passed"] else "fail",
        ])
    lines += table(header, body)
    lines += ["", ".. image:: trim_yield.png", "   :width: 100%", ""]
    Path(path).write_text("\n".join(lines) + "\n")
    return summaries


def plot(path, runs, rows, checks):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3), sharey=True)
    low, high = rows["gm_tap1"]["min"], rows["gm_tap1"]["max"]
    for axis, run in zip(np.atleast_1d(axes), runs):
        supply = CORNERS[run["corner"]]["vdd"]
        for celsius, colour in ((0, "tab:blue"), (85, "tab:red")):
            gm = run["results"][("gm", celsius, supply)] * 1e6
            axis.hist(gm, bins=np.linspace(low - 5, high + 5, 61), color=colour, alpha=0.6, label=f"{celsius} C")
            # the ten transistor samples, as ticks under the histogram
            samples = checks[(run["corner"], float(celsius))]["samples"]
            axis.plot(samples, np.full(len(samples), -60.0), "|", color=colour, markersize=8)
        for limit in (low, high):
            axis.axvline(limit, color="black", linewidth=0.8)
        axis.set_title(f"{run['corner']}, {supply} V", fontsize=9)
        axis.set_xlabel("tap-1 gm (uS), ticks: transistor samples", fontsize=8)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("dies", fontsize=8)
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})


# COMMAND LINE

def main(argv=None):
    import concurrent.futures
    import multiprocessing

    parser = argparse.ArgumentParser(prog="python3 -m faltrim.trim_yield", description="Trim-yield record of the model over mismatch dies.")
    parser.add_argument("--dies", type=int, default=DIES, help="dies at each corner")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--corners", nargs="+", default=list(CORNER_ORDER), choices=CORNER_ORDER)
    parser.add_argument("--values", default="build/signoff/faltrim/spec/values.csv", help="a sign-off run's values.csv")
    parser.add_argument("--work", default=str(ROOT / "build" / "yield"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    values_path = Path(arguments.values)
    if not values_path.is_file():
        print(f"yield failed: {values_path} is missing; run signoff on signoff/faltrim.toml first", file=sys.stderr)
        return 1
    try:
        rows = read_rows()
        jobs = [(corner, arguments.dies, arguments.seed, arguments.work) for corner in arguments.corners]
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(len(jobs), mp_context=context, max_tasks_per_child=1) as pool:
            runs = list(pool.map(run_corner_safely, jobs))
        checks = transistor_checks(runs, values_path)
        out = Path(arguments.out)
        summaries = write_record(out / "trim_yield.rst", runs, rows, checks, arguments.dies, arguments.seed, arguments.values)
        plot(out / "trim_yield.png", runs, rows, checks)
    except (YieldError, OSError, KeyError, ValueError) as error:
        print(f"yield failed: {error}", file=sys.stderr)
        return 1
    for corner, summary in summaries.items():
        print(f"{corner}: {summary['good']} good of {arguments.dies}, failures {summary['failures']}, rejected {summary['rejected']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
