import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from faltrim.model import BIAS_RESISTOR, CASCODE, TAP_UNITS, UNIT
from faltrim.session import Session, SpiceError
from faltrim.trim import CORNERS, INIT_LINES, ROOT, kit_header

QUANTITIES = (
    "core_offset_mv",
    "core_mirror_pct",
    "copy_pct",
    "tap1_pct",
    "tap2_pct",
    "tap3_pct",
    "tap4_pct",
    "tail_pct",
    "unit_r_pct",
)
SEED = 1

# UNITS AS DRAWN
M3_UNIT = "sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58"
TAIL_UNIT = "sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6"
TRIM_UNIT = "sky130_fd_pr__res_high_po w=0.69 l=118.21"
MIRROR_CELL = ROOT / "cells" / "faltrim_mirror.spice"

# BIAS
CORE_CURRENT = 10e-6
TAIL_CURRENT = 40e-6
TAP_VOLTAGE = 1.0
# Tail drain of the tap-1 OTA in the gm bench's operating point, on the nominal die trimmed
# at each corner (codes 32, 51 and 11).
TAIL_VOLTAGE = {"tt": 1.170, "ss": 1.294, "ff": 1.002}

# A nominal copy may differ from the others by this much before the deck counts as broken.
NOMINAL_TOLERANCE = 1e-6


class SpreadError(RuntimeError):
    """A mismatch run or a table of spreads that cannot be trusted."""


# DECK

def sample_lines(sample, corner):
    """Return the blocks of one sample, every unit its own instance."""
    lines = [f"* SAMPLE {sample}"]

    # core offset
    lines.append(f"Ioffset1_{sample} m1_{sample} 0 {CORE_CURRENT}")
    lines += [f"XM1_{sample}_{unit} m1_{sample} m1_{sample} vdd vdd {UNIT}" for unit in range(8)]
    lines.append(f"Ioffset2_{sample} m2_{sample} 0 {CORE_CURRENT}")
    lines += [f"XM2_{sample}_{unit} m2_{sample} m2_{sample} vdd vdd {UNIT}" for unit in range(32)]

    # core mirror
    lines.append(f"Im3_{sample} vdd m3_{sample} {CORE_CURRENT}")
    lines += [f"XM3_{sample}_{unit} m3_{sample} m3_{sample} 0 0 {M3_UNIT}" for unit in range(4)]
    lines.append(f"Em4_{sample} m4_{sample} 0 m3_{sample} 0 1")
    lines += [f"XM4_{sample}_{unit} m4_{sample} m3_{sample} 0 0 {M3_UNIT}" for unit in range(4)]

    # replica of the core's diode side
    lines += [f"XMr_{sample}_{unit} replica_{sample} pgate_{sample} vdd vdd {UNIT}" for unit in range(8)]
    lines.append(f"XMrc_{sample} pgate_{sample} pcas_{sample} replica_{sample} replica_{sample} {CASCODE}")
    lines.append(f"XRbp_{sample} pgate_{sample} pcas_{sample} 0 {BIAS_RESISTOR}")
    lines.append(f"Ireplica_{sample} pcas_{sample} 0 {CORE_CURRENT}")

    # distribution mirror
    taps = " ".join(f"itap{tap}_{sample}" for tap in range(1, 5))
    lines.append(f"Xmirror_{sample} vdd 0 vdd pgate_{sample} pcas_{sample} {taps} faltrim_mirror")
    lines += [f"Vtap{tap}_{sample} itap{tap}_{sample} 0 {TAP_VOLTAGE}" for tap in range(1, 5)]

    # OTA tail
    lines.append(f"Idiode_{sample} diode_{sample} 0 {TAIL_CURRENT}")
    lines += [f"XMdiode_{sample}_{unit} diode_{sample} diode_{sample} vdd vdd {TAIL_UNIT}" for unit in range(4)]
    lines.append(f"Vtail_{sample} tail_{sample} 0 {TAIL_VOLTAGE[corner]}")
    lines += [f"XMtail_{sample}_{unit} tail_{sample} diode_{sample} vdd vdd {TAIL_UNIT}" for unit in range(4)]

    # trim unit
    lines.append(f"Iunit_{sample} 0 unit_{sample} {CORE_CURRENT}")
    lines.append(f"XRunit_{sample} unit_{sample} 0 0 {TRIM_UNIT}")
    return lines


def spreads_deck(corner, samples, seed=None):
    """Return the lines of the deck with a sample's blocks repeated, nominal when seed is None."""
    if samples < 1:
        raise ValueError(f"{samples} samples")
    title = f"faltrim block spreads {corner}" + (f" seed {seed}" if seed is not None else " nominal")
    lines = [title, *kit_header(corner, seed).splitlines(), f".include {MIRROR_CELL}"]
    # Use KLU, because Sparse 1.3 spends most of the op reordering a matrix this size.
    lines += [".options klu", "Vdd vdd 0 {vdd}"]
    for sample in range(samples):
        lines += sample_lines(sample, corner)
    lines.append(".end")
    return lines


# SIMULATION

# The mirror draws the copy's cascode as eight fingers and the reference as two, each an instance.
def copy_current(sample):
    return [f"@m.xmirror_{sample}.xmcopycas_{finger}.msky130_fd_pr__pfet_01v8_lvt[id]" for finger in range(1, 9)]


def reference_current(sample):
    return [f"@m.xmirror_{sample}.xmref_{finger}.msky130_fd_pr__nfet_01v8[id]" for finger in range(1, 3)]


def read_raw(session, samples):
    """Return each copy's quantity before it is taken against nominal, as arrays."""
    value = session.value
    raw = {name: [] for name in QUANTITIES}
    for sample in range(samples):
        raw["core_offset_mv"].append(1e3 * (value(f"m2_{sample}") - value(f"m1_{sample}")))
        raw["core_mirror_pct"].append(-value(f"em4_{sample}#branch") / CORE_CURRENT)
        raw["copy_pct"].append(sum(value(name) for name in copy_current(sample)) / CORE_CURRENT)
        reference = sum(value(name) for name in reference_current(sample))
        for tap, units in enumerate(TAP_UNITS, start=1):
            raw[f"tap{tap}_pct"].append(-value(f"vtap{tap}_{sample}#branch") / (units * reference))
        raw["tail_pct"].append(value(f"vtail_{sample}#branch") / TAIL_CURRENT)
        raw["unit_r_pct"].append(value(f"unit_{sample}") / CORE_CURRENT)
    return {name: np.array(values, dtype=float) for name, values in raw.items()}


def simulate(corner, samples, seed, folder):
    """Run one op of the deck and return the raw values of every copy."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    name = "nominal" if seed is None else "mismatch"
    deck = spreads_deck(corner, samples, seed)
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")

    session = Session(folder)
    behaviour = session.variable("ngbehavior")
    if "hsa" not in behaviour:
        raise SpiceError(f"ngbehavior is '{behaviour}', the kit needs hsa")
    try:
        session.load(deck)
        lines = session.operating_point()
        wanted = f"TEMP = {CORNERS[corner]['temp']:.6f}"
        if not any(wanted in line for line in lines):
            raise SpiceError(f"op did not report {wanted}")
        raw = read_raw(session, samples)
    finally:
        (folder / f"{name}.log").write_text("\n".join(session.log) + "\n")
    for quantity, values in raw.items():
        if values.shape != (samples,) or not np.all(np.isfinite(values)):
            raise SpreadError(f"{name} run: {quantity} is not finite in every copy")
        if quantity != "core_offset_mv" and not np.all(values > 0):
            raise SpreadError(f"{name} run: {quantity} has a copy with no current")
    return raw


def against_nominal(mismatch, nominal):
    """Return the spreads: the offset less its nominal, and the ratios over theirs less one."""
    values = {}
    for quantity in QUANTITIES:
        copies = nominal[quantity]
        reference = float(np.mean(copies))
        if np.ptp(copies) > NOMINAL_TOLERANCE * max(1.0, abs(reference)):
            raise SpreadError(f"the nominal copies of {quantity} differ by {np.ptp(copies):g}")
        if quantity == "core_offset_mv":
            values[quantity] = mismatch[quantity] - reference
        else:
            values[quantity] = 100.0 * (mismatch[quantity] / reference - 1.0)
    return values


def run_spreads(corner, samples, seed=SEED, folder=ROOT / "build" / "yield"):
    """Run the mismatch and nominal decks of a corner and write spreads_CORNER.csv in folder.

    Returns a dict of arrays, one value a sample, keyed by QUANTITIES.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    if seed is None:
        raise ValueError("a mismatch run needs a seed")
    folder = Path(folder)
    work = folder / f"spreads_{corner}"
    mismatch = simulate(corner, samples, seed, work)
    nominal = simulate(corner, samples, None, work)
    values = against_nominal(mismatch, nominal)
    for quantity in QUANTITIES:
        if np.ptp(values[quantity]) == 0 and samples > 1:
            raise SpreadError(f"every copy of {quantity} is the same, so mismatch was not drawn")
    check_values(values, samples)
    write_table(folder / f"spreads_{corner}.csv", values)
    return values


# TABLE

def check_values(values, samples=None):
    """Raise SpreadError unless values holds every quantity with the same count of finite samples."""
    missing = [quantity for quantity in QUANTITIES if quantity not in values]
    extra = [quantity for quantity in values if quantity not in QUANTITIES]
    if missing or extra:
        raise SpreadError(f"quantities missing {missing}, unknown {extra}")
    counts = {len(np.asarray(values[quantity])) for quantity in QUANTITIES}
    if len(counts) != 1:
        raise SpreadError(f"the quantities hold different counts of samples: {sorted(counts)}")
    count = counts.pop()
    if samples is not None and count != samples:
        raise SpreadError(f"{count} samples, not {samples}")
    if count < 2:
        raise SpreadError(f"{count} samples give no sigma")
    for quantity in QUANTITIES:
        if not np.all(np.isfinite(np.asarray(values[quantity], dtype=float))):
            raise SpreadError(f"{quantity} holds a value that is not finite")
    return count


def write_table(path, values):
    check_values(values)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    count = len(values[QUANTITIES[0]])
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(QUANTITIES)
        for index in range(count):
            writer.writerow([f"{float(values[quantity][index]):.9g}" for quantity in QUANTITIES])


def read_table(path, samples=None):
    """Return the spreads of a table as a dict of arrays, or raise SpreadError."""
    path = Path(path)
    with open(path, newline="") as table:
        rows = [row for row in csv.reader(table) if row]
    if not rows:
        raise SpreadError(f"{path.name} is empty")
    header = [word.strip() for word in rows[0]]
    if header != list(QUANTITIES):
        raise SpreadError(f"{path.name} has the columns {header}, not {list(QUANTITIES)}")
    columns = {quantity: [] for quantity in QUANTITIES}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(QUANTITIES):
            raise SpreadError(f"{path.name} line {number} has {len(row)} fields, not {len(QUANTITIES)}")
        for quantity, word in zip(QUANTITIES, row):
            try:
                value = float(word)
            except ValueError:
                raise SpreadError(f"{path.name} line {number}: {quantity} is '{word}'") from None
            if not math.isfinite(value):
                raise SpreadError(f"{path.name} line {number}: {quantity} is {word}")
            columns[quantity].append(value)
    values = {quantity: np.array(column) for quantity, column in columns.items()}
    check_values(values, samples)
    return values


def summary(values):
    """Return (mean, sigma) of every quantity, sigma with n - 1."""
    check_values(values)
    return {
        quantity: (float(np.mean(values[quantity])), float(np.std(values[quantity], ddof=1)))
        for quantity in QUANTITIES
    }


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m faltrim.spreads",
        description="Mismatch spreads of the macro's blocks at one corner.",
    )
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default=str(ROOT / "build" / "yield"), help="folder of spreads_CORNER.csv")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        values = run_spreads(arguments.corner, arguments.samples, arguments.seed, arguments.out)
    except (SpiceError, SpreadError, OSError, KeyError, ValueError) as error:
        print(f"spreads failed: {error}", file=sys.stderr)
        return 1
    print(f"{'quantity':<16} {'mean':>10} {'sigma':>10}")
    for quantity, (mean, sigma) in summary(values).items():
        print(f"{quantity:<16} {mean:>10.4f} {sigma:>10.4f}")
    print(f"spreads of {arguments.samples} samples at {arguments.corner} took "
          f"{time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
