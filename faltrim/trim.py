import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from faltrim.session import Session, SpiceError

R_TARGET_OHM = 11240.0

TEST_CURRENT = 10e-6
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 1.8
CODE_BITS = 6
LAST_CODE = (1 << CODE_BITS) - 1
MONOTONIC_CODES = (0, 31, 32, 63)

# Largest step of the array, at code 0, and the allowance for unit mismatch in steps.
LARGEST_STEP = 0.0079
UNIT_MISMATCH_STEPS = 0.1
RESIDUAL_LIMIT = 0.5 * LARGEST_STEP + UNIT_MISMATCH_STEPS * LARGEST_STEP

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = "sky130A/libs.tech/combined"
CORNERS = {
    "tt": {"process": "tt", "rescap": "typical", "parameters": "nom", "vdd": 1.8, "temp": 27},
    "ss": {"process": "ss", "rescap": "high", "parameters": "high", "vdd": 1.62, "temp": 0},
    "ff": {"process": "ff", "rescap": "low", "parameters": "low", "vdd": 1.98, "temp": 85},
}
INIT_LINES = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)
CELL_FILES = ("faltrim_core", "faltrim_startup", "faltrim_mirror", "faltrim_biasgen", "faltrim")


class DieRejected(RuntimeError):
    """The die fails the trim procedure."""

    def __init__(self, message, readings=None, code=None, residual=None):
        super().__init__(message)
        self.readings = dict(readings or {})
        self.code = code
        self.residual = residual


@dataclass
class TrimResult:
    code: int
    resistance: float
    residual: float
    readings: dict = field(default_factory=dict)


# SEARCH

def trim_search(read_resistance, target=R_TARGET_OHM):
    """Trim one die with read_resistance(code) -> ohms, and return a TrimResult.

    Raises DieRejected when R does not fall with the code, or when the residual at
    the chosen code exceeds RESIDUAL_LIMIT.
    """
    readings = {}

    def read(code):
        if code not in readings:
            value = float(read_resistance(code))
            if not value > 0:
                raise DieRejected(f"reading {value} ohm at code {code}", readings)
            readings[code] = value
        return readings[code]

    # monotonic check
    corners = [read(code) for code in MONOTONIC_CODES]
    if not all(high > low for high, low in zip(corners, corners[1:])):
        listed = ", ".join(f"R{code} = {read(code):.2f}" for code in MONOTONIC_CODES)
        raise DieRejected(f"R does not fall with the code: {listed}", readings)

    # successive approximation, MSB first
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if read(trial) >= target:
            code = trial

    # nearer of the final code and the next one up
    candidates = [code] + ([code + 1] if code < LAST_CODE else [])
    code = min(candidates, key=lambda candidate: abs(read(candidate) - target))
    resistance = read(code)
    residual = (resistance - target) / target
    if abs(residual) > RESIDUAL_LIMIT:
        raise DieRejected(
            f"residual {100 * residual:+.3f}% at code {code} exceeds "
            f"{100 * RESIDUAL_LIMIT:.3f}%",
            readings, code, residual,
        )
    return TrimResult(code, resistance, residual, readings)


# HEADER AND NETLIST

def kit_header(corner, seed=None, pdk_root=None):
    """Return a header like signoff's for a corner, a mismatch sample when seed is set."""
    setting = CORNERS[corner]
    kit = Path(pdk_root or os.environ["PDK_ROOT"]) / KIT_LIBRARY
    process, rescap, parameters = setting["process"], setting["rescap"], setting["parameters"]
    lines = [
        f"* {corner}" + (f" sample {seed}" if seed is not None else ""),
        f".param MC_MM_SWITCH={1 if seed is not None else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{parameters}.spice",
        f".include {kit}/continuous/parameters_cap_{parameters}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{model}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def resolve_includes(path, seen=()):
    """Return a SPICE file's text with its .include lines replaced by the files."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            out.append(resolve_includes(target, seen + (path,)).rstrip("\n"))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def build_netlist(cells=ROOT / "cells"):
    """Return the macro's subcircuits."""
    parts = []
    for name in CELL_FILES:
        parts.append(f"* {name}\n" + resolve_includes(Path(cells) / f"{name}.spice"))
    return "\n".join(parts)


def trim_header(header_text, temperature=TRIM_TEMPERATURE):
    """Return a header with its .param vdd line at the trim supply and its .temp line at temperature."""
    lines = header_text.splitlines()
    found = {"temp": False, "vdd": False}
    for index, line in enumerate(lines):
        if re.match(r"^\s*\.temp\b", line, re.IGNORECASE):
            lines[index] = f".temp {temperature}"
            found["temp"] = True
        elif re.match(r"^\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            lines[index] = f".param vdd={TRIM_SUPPLY}"
            found["vdd"] = True
    missing = [name for name, present in found.items() if not present]
    if missing:
        raise ValueError("header has no line for " + " and ".join(missing))
    return "\n".join(lines) + "\n"


def holds_macro(netlist_path):
    """Whether the netlist defines the subcircuit faltrim itself."""
    return re.search(r"^\s*\.subckt\s+faltrim\s", Path(netlist_path).read_text(), re.IGNORECASE | re.MULTILINE) is not None


def inner_net(netlist_path, block, net):
    """Return the name under which a deck around Xdut reads a net inside one of the macro's blocks.

    The macro extracted as one cell is flat, a faltrim that places no faltrim_core, and its
    extraction names a block's net block_net.
    """
    placed = re.search(r"^\s*x\S*\s.*\sfaltrim_core\s*$", Path(netlist_path).read_text(), re.IGNORECASE | re.MULTILINE)
    flat = holds_macro(netlist_path) and placed is None
    return f"xdut.{block}_{net}" if flat else f"xdut.{block}.{net}"


def netlist_includes(netlist_path, top=ROOT / "cells" / "faltrim.spice"):
    """Return the .include lines for the cells, adding the top cell when the netlist lacks it.

    signoff lists only the leaf blocks as cells, so its netlist may hold no faltrim.
    """
    netlist_path = Path(netlist_path).resolve()
    lines = [f".include {netlist_path}"]
    if not holds_macro(netlist_path):
        lines.append(f".include {Path(top).resolve()}")
    return lines


def macro_lines(title, header_path, netlist_path, supply):
    """Return the head of a deck around the macro: title, header, cells, the macro and its supply."""
    return [
        title,
        f".include {header_path}",
        *netlist_includes(netlist_path),
        "Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 "
        "itap4 vbn vcn vcp faltrim",
        f"Vdd vdd 0 {supply}",
    ]


def code_lines():
    """Return a source and a 1 kOhm resistor for each code pin, every bit at 0."""
    lines = ["* CODE"]
    for bit in reversed(range(CODE_BITS)):
        lines += [f"Vt{bit} t{bit}in 0 0", f"Rt{bit} t{bit}in t{bit} 1k"]
    return lines


def bias_pin_lines(tap_voltage=1.0):
    """Return the OTA common mode, the taps held at tap_voltage and the open gate outputs."""
    lines = ["* BIAS PINS", "Vcmi vcmiin 0 0.6", "Rcmi vcmiin vcmi 10k"]
    lines += [f"Vtap{tap} itap{tap} 0 {tap_voltage}" for tap in range(1, 5)]
    return lines + ["Rvbn vbn 0 1G", "Rvcn vcn 0 1G", "Rvcp vcp 0 1G"]


def trim_deck(header_path, netlist_path):
    """Return the lines of the test-mode deck around the macro."""
    lines = macro_lines("faltrim production trim", header_path, netlist_path, TRIM_SUPPLY)
    lines += [
        "* MODE",
        "Ven enin 0 0",
        "Ren enin en 1k",
        f"Vtmode tmodein 0 {TRIM_SUPPLY}",
        "Rtmode tmodein tmode 1k",
    ]
    lines += code_lines()
    lines += [
        "* TESTER",
        f"Itest tforce 0 {TEST_CURRENT}",
        "Ctforce tforce 0 50p",
        "Ctsense_p tsense_p 0 50p",
        "Ctsense_n tsense_n 0 50p",
        "Rmeter tsense_p tsense_n 1G",
    ]
    return lines + bias_pin_lines() + [".end"]


# DIE SESSION

class Die:
    """One die in one ngspice session, so that its mismatch draw holds throughout."""

    def __init__(self, header_path, netlist_path, folder, init_folder=None, temperature=TRIM_TEMPERATURE):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "trim_header.spice"
        header.write_text(trim_header(Path(header_path).read_text(), temperature))
        self.temperature = temperature
        deck = trim_deck(header.resolve(), netlist_path)
        (folder / "trim.sp").write_text("\n".join(deck) + "\n")
        self.session = Session(init_folder)
        behaviour = self.session.variable("ngbehavior")
        if "hsa" not in behaviour:
            raise SpiceError(f"ngbehavior is '{behaviour}', the kit needs hsa")
        self.session.load(deck)
        self.code = None
        self.checked_temperature = False
        self.rbot = inner_net(netlist_path, "xcore", "rbot")

    def set_code(self, code):
        if not 0 <= code <= LAST_CODE:
            raise ValueError(f"code {code} out of range")
        for bit in range(CODE_BITS):
            level = TRIM_SUPPLY if code >> bit & 1 else 0
            self.session.command(f"alter vt{bit} dc = {level}")
        self.code = code

    def operate(self, code):
        self.set_code(code)
        lines = self.session.operating_point()
        if not self.checked_temperature:
            wanted = f"TEMP = {self.temperature:.6f}"
            if not any(wanted in line for line in lines):
                raise SpiceError(f"op did not report {wanted}")
            self.checked_temperature = True

    def resistance(self, code):
        """Return the tester's reading V / I_test at a code."""
        self.operate(code)
        voltage = self.session.value("tsense_p") - self.session.value("tsense_n")
        return voltage / TEST_CURRENT

    def true_resistance(self, code):
        """Return the resistance that the core sees, from its inner nets."""
        self.operate(code)
        voltage = self.session.value("vdd") - self.session.value(self.rbot)
        return voltage / TEST_CURRENT


def write_log(path, die, readings):
    """Write the session's output and the readings by code."""
    log = list(die.session.log)
    log += [f"reading code {code} = {value:.4f} ohm" for code, value in readings.items()]
    Path(path).write_text("\n".join(log) + "\n")


def trim_die(header_path, netlist_path, folder, init_folder=None, target=R_TARGET_OHM):
    """Trim a die and read its true resistance in the same session.

    Returns (TrimResult, true resistance). Raises DieRejected or SpiceError.
    """
    die = Die(header_path, netlist_path, folder, init_folder)
    readings = {}

    def read(code):
        readings[code] = die.resistance(code)
        return readings[code]

    try:
        result = trim_search(read, target)
        true_resistance = die.true_resistance(result.code)
    finally:
        write_log(Path(folder) / "trim.log", die, readings)
    return result, true_resistance


def read_array(header_path, netlist_path, folder, init_folder=None, codes=None, temperature=TRIM_TEMPERATURE):
    """Return the tester's readings of a die at codes (0 to 63 by default), all in one session."""
    die = Die(header_path, netlist_path, folder, init_folder, temperature)
    codes = list(range(LAST_CODE + 1)) if codes is None else list(codes)
    readings = {}
    try:
        for code in codes:
            readings[code] = die.resistance(code)
    finally:
        write_log(Path(folder) / "array.log", die, readings)
    return [readings[code] for code in codes]


def standalone_setup(corner, seed, folder):
    """Write a header, a netlist and a .spiceinit for a run outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit_header(corner, seed))
    netlist = folder / "cells.spice"
    netlist.write_text(build_netlist())
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    return header, netlist, folder


def signoff_setup():
    """Return (header, netlist, folder, init folder) from signoff's environment."""
    try:
        return (
            Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]),
            os.environ["SPICE_USERINIT_DIR"],
        )
    except KeyError as error:
        raise SystemExit(f"signoff variable {error.args[0]} is not set") from None


def error_percent(resistance, target=R_TARGET_OHM):
    return 100.0 * (resistance - target) / target


def trim_and_report(header, netlist, folder, init_folder, report=True):
    """Trim a die and print its code, residual and r_err_pct when report is set.

    Returns (exit status, TrimResult or None): 2 for a rejected die, 1 for a failed simulation.
    """
    try:
        result, true_resistance = trim_die(header, netlist, folder, init_folder)
    except DieRejected as rejection:
        if report and rejection.code is not None:
            print(f"code = {rejection.code}")
            print(f"residual_pct = {100 * rejection.residual:.4f}")
        print(f"die rejected: {rejection}", file=sys.stderr)
        return 2, None
    except SpiceError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1, None
    if report:
        print(f"code = {result.code}")
        print(f"residual_pct = {100 * result.residual:.4f}")
        print(f"r_err_pct = {error_percent(true_resistance):.4f}")
    return 0, result


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m faltrim.trim", description="Trim one die.")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="build a header for this corner")
    parser.add_argument("--seed", type=int, help="mismatch sample; nominal when left out")
    parser.add_argument("--dir", help="work folder (default build/trim/CORNER[_SEED])")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    if arguments.corner:
        name = arguments.corner + (f"_{arguments.seed}" if arguments.seed is not None else "")
        folder = Path(arguments.dir or ROOT / "build" / "trim" / name)
        try:
            header, netlist, init_folder = standalone_setup(arguments.corner, arguments.seed, folder)
        except (OSError, KeyError, ValueError) as error:
            print(f"cannot build the trim deck: {error}", file=sys.stderr)
            return 1
    else:
        header, netlist, folder, init_folder = signoff_setup()

    status, _ = trim_and_report(header, netlist, folder, init_folder)
    if status:
        return status
    print(f"trim took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
