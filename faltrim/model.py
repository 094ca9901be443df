import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from faltrim.run import parse_figures
from faltrim.session import Session, SpiceError, error_lines
from faltrim.trim import (
    CODE_BITS,
    LAST_CODE,
    ROOT,
    DieRejected,
    bias_pin_lines,
    code_lines,
    macro_lines,
    netlist_includes,
    read_array,
    signoff_setup,
    trim_search,
)

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CELSIUS_ZERO = 273.15

# DESIGN
K = 4
M1_UNITS = 8
TAP_UNITS = (4, 2, 1, 1)
PAIR_UNITS = 16
UNIT = "sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78"
CASCODE = "sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58"
PAIR_UNIT = "sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38"
BIAS_RESISTOR = "sky130_fd_pr__res_high_po w=0.69 l=51.96"

# BLOCK RUNS
TEMPERATURES = (0, 27, 85)
FIT_TEMPERATURE = 27
SIDE_CURRENTS = (4e-6, 24e-6, 0.5e-6)
SIDE2_VSG = (0.25, 0.95, 0.004, 0.02)     # first and last VSG, fine and coarse step, V
PAIR_CURRENTS = (0.6e-6, 2.5e-6)
GAIN_CURRENT = 10e-6
TAP_VOLTAGE = 1.0
# M2's cascode drains into ncas, 0.87 V to 1.13 V in the core, so the M2 side holds it at 1.0 V.
M2_CASCODE_DRAIN = 1.0
SUPPLIES = (1.62, 1.8, 1.98)

# FIT CHECKS
# The side fits keep the sweep within 15% of the core's currents at codes 0 and 63.
FIT_MARGIN = 0.15
WORST_VSG_RESIDUAL = 2e-3
WORST_ARRAY_RESIDUAL = 1e-3
WORST_ARRAY_TEMPERATURE = 2e-3

MODEL_SOURCE = ROOT / "models" / "faltrim.va"
TEMPERATURE_PATTERN = re.compile(r"Doing analysis at TEMP = ([-+0-9.]+)")


class ModelError(RuntimeError):
    """A fit, a model run or a reading that cannot give the model's figures."""


# EKV

def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + CELSIUS_ZERO)


def ekv_vsg(current, threshold, slope, specific, celsius):
    level = np.sqrt(np.asarray(current, float) / specific)
    return threshold + 2.0 * slope * thermal_voltage(celsius) * np.log(np.expm1(level))


def ekv_current(vsg, threshold, slope, specific, celsius):
    overdrive = (np.asarray(vsg, float) - threshold) / (2.0 * slope * thermal_voltage(celsius))
    return specific * np.logaddexp(0.0, overdrive) ** 2


def ekv_gm(current, slope, specific, celsius):
    level = np.sqrt(np.asarray(current, float) / specific)
    return current / (slope * thermal_voltage(celsius)) * -np.expm1(-level) / level


# FITS

def least_squares(residual, start, steps=300):
    """Levenberg-Marquardt on residual(p) -> array, from start; returns the parameters."""
    p = np.array(start, float)
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise ModelError("the fit's starting point gives no finite residual")
    cost = r @ r
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((r.size, p.size))
        for index in range(p.size):
            step = 1e-7 * max(1.0, abs(p[index]))
            trial = p.copy()
            trial[index] += step
            jacobian[:, index] = (residual(trial) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                change = None
            if change is not None:
                trial = p + change
                trial_r = residual(trial)
                trial_cost = trial_r @ trial_r
                if np.isfinite(trial_cost) and trial_cost < cost:
                    p, r, cost = trial, trial_r, trial_cost
                    damping = max(damping / 3.0, 1e-12)
                    break
            damping *= 4.0
            if damping > 1e12:
                return p
        if np.max(np.abs(change)) < 1e-12 * max(1.0, np.max(np.abs(p))):
            break
    return p


def fit_ekv(vsg, current, celsius, start=(0.45, 1.5, 3e-7)):
    """Fit threshold, slope factor and specific current to a unit's VSG against its current.

    Returns (threshold, slope, specific, worst VSG residual in V).
    """
    vsg = np.asarray(vsg, float)
    current = np.asarray(current, float)
    if vsg.size < 4 or vsg.size != current.size:
        raise ModelError(f"an EKV fit needs at least four readings, not {vsg.size}")
    if not (np.all(np.isfinite(vsg)) and np.all(np.isfinite(current)) and np.all(current > 0)):
        raise ModelError("an EKV fit was given a reading that is not a positive number")

    def residual(p):
        return ekv_vsg(current, p[0], p[1], np.exp(p[2]), celsius) - vsg

    threshold, slope, log_specific = least_squares(residual, [start[0], start[1], np.log(start[2])])
    worst = float(np.max(np.abs(residual([threshold, slope, log_specific]))))
    if not np.isfinite(worst) or not 0.5 < slope < 5.0:
        raise ModelError(f"the EKV fit failed (slope factor {slope:.3g})")
    return float(threshold), float(slope), float(np.exp(log_specific)), worst


def body_factor(celsius, reference=FIT_TEMPERATURE, tc1=0.514e-3, tc2=1.22e-6, nominal=30.0):
    """R at celsius over R at reference for the res_high_po body."""
    def law(value):
        return 1.0 + tc1 * (value - nominal) + tc2 * (value - nominal) ** 2
    return law(celsius) / law(reference)


def fit_sides(side1, side2, resistances, celsius, margin=FIT_MARGIN):
    """EKV fits of both core sides over the currents that the core runs at between two resistances.

    A first fit over the whole sweep finds the core current at each end of the trim range at
    celsius; the second fits only the readings within margin of those currents.
    """
    first = [fit_ekv(*side1, celsius), fit_ekv(*side2, celsius)]
    currents = [
        solve_core(resistance * body_factor(celsius), first[0][:3], first[1][:3], celsius)
        for resistance in resistances
    ]
    low, high = min(currents) / (1.0 + margin), max(currents) * (1.0 + margin)
    fits = []
    for (vsg, current), units in ((side1, M1_UNITS), (side2, K * M1_UNITS)):
        keep = (np.asarray(current) * units >= low) & (np.asarray(current) * units <= high)
        fits.append(fit_ekv(np.asarray(vsg)[keep], np.asarray(current)[keep], celsius))
    return fits, (low, high)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def fit_array(readings):
    """Fit the main and shunt conductances to the array's readings at codes 0 to 63.

    Returns (main, [shunt 0 .. shunt 5], worst relative residual of R).
    """
    readings = np.asarray(readings, float)
    if readings.shape != (LAST_CODE + 1,) or not np.all(np.isfinite(readings)) or np.any(readings <= 0):
        raise ModelError("the array fit needs 64 positive readings")
    design = np.array([[1.0] + code_bits(code) for code in range(LAST_CODE + 1)])
    solution, *_ = np.linalg.lstsq(design, 1.0 / readings, rcond=None)
    fitted = 1.0 / (design @ solution)
    worst = float(np.max(np.abs(fitted / readings - 1.0)))
    return float(solution[0]), [float(value) for value in solution[1:]], worst


def array_resistance(main, shunts, code):
    return 1.0 / (main + sum(bit * shunt for bit, shunt in zip(code_bits(code), shunts)))


def temperature_polynomial(values, temperatures=TEMPERATURES, reference=FIT_TEMPERATURE):
    """Return (p0, p1, p2) with p(T) = p0 + p1 (T - reference) + p2 (T - reference)^2 through the values."""
    x = np.asarray(temperatures, float) - reference
    values = np.asarray(values, float)
    if values.shape != x.shape or not np.all(np.isfinite(values)):
        raise ModelError("a temperature law needs one finite value at each temperature")
    return tuple(float(value) for value in np.linalg.solve(np.vander(x, 3, increasing=True), values))


def solve_core(resistance, side1, side2, celsius, k=K, units=M1_UNITS, offset=0.0):
    """Core current from I R = VSG1(I / units) - VSG2(I / (k units)) + offset, by bisection.

    side1 and side2 are (threshold, slope, specific) of one unit of each side.
    """
    def excess(current):
        return current * resistance - (
            ekv_vsg(current / units, *side1, celsius) - ekv_vsg(current / (k * units), *side2, celsius) + offset
        )

    # Each side's fit holds near the design's 10 uA only, and two slope factors that differ
    # make VSG1 - VSG2 fall without bound at small currents, so the search stays within a
    # tenth and ten times of it.
    low, high = 1e-6, 1e-4
    if not (excess(low) < 0 < excess(high)):
        raise ModelError("the core equation has no root between 1 uA and 100 uA")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


# HEADER

def header_conditions(header_text):
    """Return (temperature, supply) from a header's .temp and .param vdd lines."""
    temperature = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header_text, re.IGNORECASE | re.MULTILINE)
    supply = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header_text, re.IGNORECASE | re.MULTILINE)
    if not temperature or not supply:
        raise ModelError("the header has no .temp or no .param vdd line")
    return float(temperature.group(1)), float(supply.group(1))


def set_temperature(session, celsius):
    session.command(f"option temp={celsius}")


def check_temperature(lines, celsius):
    found = [float(match.group(1)) for line in lines for match in [TEMPERATURE_PATTERN.search(line)] if match]
    if not found or any(abs(value - celsius) > 1e-6 for value in found):
        raise ModelError(f"an analysis did not run at {celsius} C (log shows {found})")


# BLOCK DECKS

def sides_deck(header_path, netlist_path):
    """Both sides of the core as they sit, with ideal currents, the distribution mirror and a pair unit."""
    lines = [
        "faltrim model blocks",
        f".include {header_path}",
        *netlist_includes(netlist_path),
        "Vdd vdd 0 {vdd}",
        "* M1 SIDE",
    ]
    lines += [f"XMa{index} na ga vdd vdd {UNIT}" for index in range(M1_UNITS)]
    lines += [
        f"XMca ga pa na na {CASCODE}",
        f"XRa ga pa 0 {BIAS_RESISTOR}",
        f"Ia pa 0 {GAIN_CURRENT}",
        "* DISTRIBUTION MIRROR ON THE M1 SIDE",
        "Xmirror vdd 0 vdd ga pa tap1 tap2 tap3 tap4 faltrim_mirror",
    ]
    lines += [f"Vtap{tap} tap{tap} 0 {TAP_VOLTAGE}" for tap in range(1, 5)]
    lines += ["* M2 SIDE", "Vgb gb 0 {vdd-0.5}"]
    lines += [f"XMb{index} nb gb vdd vdd {UNIT}" for index in range(K * M1_UNITS)]
    lines += [
        f"XMcb db pb nb nb {CASCODE}",
        f"Vdb db 0 {M2_CASCODE_DRAIN}",
        f"XRb gb pb 0 {BIAS_RESISTOR}",
        "* The bias resistor carries the side's own current, as Rbp does in the core.",
        "Fb pb 0 Vdb 1",
        ".end",
    ]
    return lines


def pair_deck(header_path):
    return [
        "faltrim model pair unit",
        f".include {header_path}",
        "Vsp sp 0 {vdd}",
        "Vgp gp 0 {vdd-0.6}",
        "Vdp dp 0 {vdd-0.3}",
        f"XMp dp gp sp sp {PAIR_UNIT}",
        ".end",
    ]


def macro_deck(header_path, netlist_path, supply):
    """The macro in normal mode with its taps held at TAP_VOLTAGE and the tester away."""
    lines = macro_lines("faltrim macro at its taps", header_path, netlist_path, supply)
    lines += ["* MODE", f"Ven enin 0 {supply}", "Ren enin en 1k", "Rtmode tmode 0 1G"]
    lines += code_lines()
    lines += ["* TESTER AWAY", "Rtforce tforce 0 1G", "Rtsense_p tsense_p 0 1G", "Rtsense_n tsense_n 0 1G"]
    return lines + bias_pin_lines(TAP_VOLTAGE) + [".end"]


def gm_deck(header_path, netlist_path, code, bench=ROOT / "benches" / "gm.sp"):
    """The gm bench's circuit at a code, without its control block."""
    lines = [bench.read_text().splitlines()[0], f".include {header_path}", *netlist_includes(netlist_path)]
    body = bench.read_text().splitlines()[1:]
    control = False
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".control":
            control = True
        if not control and words:
            if words[0].lower() == ".include":
                target = Path(words[1].strip("'\""))
                line = f".include {target if target.is_absolute() else ROOT / target}"
            elif re.match(r"^\s*\.param\s+code\s*=", line, re.IGNORECASE):
                line = f".param code={code}"
            elif words[0].lower() == ".end":
                continue
            lines.append(line)
        if words and words[0].lower() == ".endc":
            control = False
    return lines + [".end"]


# BLOCK RUNS

def sweep_side2(session, supply, celsius, low, high):
    """VSG and current of the M2 side on the fit's 4 mV grid, over the span where its current lies
    between low and high.

    The grid runs from 0.25 V to 0.95 V of VSG, but the currents that the fit keeps lie within
    about 0.14 V of it at any corner. A sweep in 20 mV steps finds that span first, and the
    fine sweep covers it and one coarse step either side, on the same grid points.
    """
    first, last, fine, coarse = SIDE2_VSG
    check_temperature(session.command(f"dc vgb {supply - first} {supply - last} {-coarse}"), celsius)
    vsg = supply - np.array(session.vector("v-sweep"))
    current = np.array(session.vector("vdb#branch"))
    inside = vsg[(current >= low) & (current <= high)]
    if inside.size == 0:
        raise ModelError(f"the M2 side carries no current between {low:g} A and {high:g} A at {celsius} C")
    steps = round(coarse / fine)
    begin = max(0, int(np.floor((inside.min() - first) / fine + 1e-6)) - steps)
    end = min(round((last - first) / fine), int(np.ceil((inside.max() - first) / fine - 1e-6)) + steps)
    check_temperature(session.command(
        f"dc vgb {supply - first - begin * fine} {supply - first - end * fine} {-fine}"), celsius)
    return supply - np.array(session.vector("v-sweep")), np.array(session.vector("vdb#branch"))


def run_sides(header_path, netlist_path, init_folder):
    """Sweep both core sides, the mirror and the pair unit at each temperature, in one session."""
    session = Session(init_folder)
    session.load(sides_deck(header_path, netlist_path))
    _, supply = header_conditions(Path(header_path).read_text())
    start, stop, step = SIDE_CURRENTS
    runs = {}
    for celsius in TEMPERATURES:
        set_temperature(session, celsius)
        check_temperature(session.command(f"dc ia {start} {stop} {step}"), celsius)
        side1_current = np.array(session.vector("i-sweep"))
        side1_vsg = supply - np.array(session.vector("ga"))
        taps = np.array([-np.array(session.vector(f"vtap{tap}#branch")) for tap in range(1, 5)])

        side2_vsg, side2_current = sweep_side2(session, supply, celsius, start * 0.9, stop * 1.1)
        keep = (side2_current >= start * 0.9) & (side2_current <= stop * 1.1)

        runs[celsius] = {
            "side1": (side1_vsg, side1_current / M1_UNITS),
            "side2": (side2_vsg[keep], side2_current[keep] / (K * M1_UNITS)),
            "taps": (side1_current, taps),
        }
    return runs


def run_pair(header_path, init_folder, drains):
    """Sweep one pair unit at each temperature with its VSD at the OTA's, from drains by temperature."""
    session = Session(init_folder)
    session.load(pair_deck(header_path))
    _, supply = header_conditions(Path(header_path).read_text())
    runs = {}
    for celsius in TEMPERATURES:
        set_temperature(session, celsius)
        session.command(f"alter vdp dc = {supply - drains[celsius]}")
        check_temperature(session.command(f"dc vgp {supply - 0.2} {supply - 1.2} -0.002"), celsius)
        vsg = supply - np.array(session.vector("v-sweep"))
        current = -np.array(session.vector("vsp#branch"))
        keep = (current >= PAIR_CURRENTS[0]) & (current <= PAIR_CURRENTS[1])
        runs[celsius] = (vsg[keep], current[keep])
    return runs


def run_macro(header_path, netlist_path, init_folder, celsius, supply, supply_code):
    """Tap-1 current of the macro at every code, then at supply_code over SUPPLIES."""
    session = Session(init_folder)
    session.load(macro_deck(header_path, netlist_path, supply))
    set_temperature(session, celsius)
    # Each op takes gmin steps of a fixed count, as the gm deck does. The default dynamic
    # stepping fails here before true gmin stepping succeeds, and took three times as long.
    session.command("option gminsteps=10")

    def operate(code, level):
        session.command(f"alter vdd dc = {level}")
        session.command(f"alter ven dc = {level}")
        for bit, value in enumerate(code_bits(code)):
            session.command(f"alter vt{bit} dc = {level * value}")
        check_temperature(session.operating_point(), celsius)
        return -session.value("vtap1#branch")

    taps = np.array([operate(code, supply) for code in range(LAST_CODE + 1)])
    supplies = np.array([operate(supply_code, level) for level in SUPPLIES])
    return taps, supplies


def run_gm(header_path, netlist_path, init_folder, code):
    """Tap-1 pair gm, tap current and tail current of the gm bench at each temperature."""
    session = Session(init_folder)
    session.load(gm_deck(header_path, netlist_path, code))
    readings = {}
    for celsius in TEMPERATURES:
        set_temperature(session, celsius)
        check_temperature(session.operating_point(), celsius)
        gm = tail = 0.0
        for slice_index in range(1, 5):
            for unit in range(1, 5):
                name = f"@m.xota1.xs{slice_index}.xminp{unit}.msky130_fd_pr__pfet_01v8_lvt[gm]"
                session.command(f"let probe = {name}")
                gm += session.value("probe")
            session.command(f"let probe = @m.xota1.xs{slice_index}.xmtail.msky130_fd_pr__pfet_01v8_lvt[id]")
            tail += abs(session.value("probe"))
        session.command("let probe = @m.xota1.xs1.xminp1.msky130_fd_pr__pfet_01v8_lvt[vds]")
        drain = abs(session.value("probe"))
        readings[celsius] = {"gm": gm, "tap1": -session.value("vitap1#branch"), "tail": tail, "drain": drain}
    return readings


# PARAMETERS

def fit_leakage(main, shunts, warm):
    """Off-state conductance of the open shunt switches per unit of switch width, at each temperature.

    warm holds the readings at codes 0 and 63 at each temperature other than the fit's. At
    code 0 every shunt is open, and what the main units' body law leaves unexplained is taken
    as leakage through the open switches, whose widths go as 1, 2, 4, 8, 16 and 32. At 27 C
    the array fit already holds it. Returns (leakage by temperature, worst error at code 63).
    """
    width = (1 << CODE_BITS) - 1
    leakage, worst = [], 0.0
    for celsius in TEMPERATURES:
        if celsius == FIT_TEMPERATURE:
            leakage.append(0.0)
            continue
        try:
            low, high = warm[celsius]
        except (KeyError, ValueError):
            raise ModelError(f"the array has no readings at codes 0 and 63 at {celsius} C") from None
        if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
            raise ModelError(f"an array reading at {celsius} C is not a positive number")
        factor = body_factor(celsius)
        leakage.append((1.0 / low - main / factor) / width)
        worst = max(worst, abs(high * (main + sum(shunts)) / factor - 1.0))
    return leakage, worst


def fit_parameters(sides, pair, readings, warm, supplies, supply, gm_readings):
    """Return the model card's parameters and the worst fit residuals."""
    parameters = {"k": K, "m1": M1_UNITS, "pairunits": PAIR_UNITS, "tfit": FIT_TEMPERATURE, "vfit": supply}
    checks = {}

    main, shunts, checks["array"] = fit_array(readings)
    if checks["array"] > WORST_ARRAY_RESIDUAL:
        raise ModelError(f"the array fit leaves {100 * checks['array']:.3f}% of R unexplained")
    parameters["gmain"] = main
    for bit, shunt in enumerate(shunts):
        parameters[f"gshunt{bit}"] = shunt
    leakage, checks["array_temperature"] = fit_leakage(main, shunts, warm)
    if checks["array_temperature"] > WORST_ARRAY_TEMPERATURE:
        raise ModelError(f"the body law misses R at code 63 by {100 * checks['array_temperature']:.3f}%")
    for order, value in enumerate(temperature_polynomial(leakage)):
        parameters[f"leak_{order}"] = value

    laws = {name: [] for name in ("vt1", "n1", "lnis1", "vt2", "n2", "lnis2", "np", "lnisp", "slope", "tail")}
    laws.update({f"gain{tap}": [] for tap in range(1, 5)})
    worst = 0.0
    extremes = (array_resistance(main, shunts, 0), array_resistance(main, shunts, LAST_CODE))
    for celsius in TEMPERATURES:
        run = sides[celsius]
        fits, (low, high) = fit_sides(run["side1"], run["side2"], extremes, celsius)
        for side, (threshold, slope, specific, residual) in zip(("1", "2"), fits):
            laws[f"vt{side}"].append(threshold)
            laws[f"n{side}"].append(slope)
            laws[f"lnis{side}"].append(np.log(specific))
            worst = max(worst, residual)
        _, slope, specific, residual = fit_ekv(*pair[celsius], celsius)
        laws["np"].append(slope)
        laws["lnisp"].append(np.log(specific))
        worst = max(worst, residual)

        # mirror gain at GAIN_CURRENT, and its slope over the core's currents
        currents, taps = run["taps"]
        gains = taps / (np.array(TAP_UNITS)[:, None] * currents[None, :])
        relative = currents / GAIN_CURRENT - 1.0
        keep = (currents >= low) & (currents <= high)
        line = np.polyfit(relative[keep], gains[0][keep], 1)
        laws["slope"].append(line[0] / line[1])
        for tap in range(1, 5):
            laws[f"gain{tap}"].append(float(np.interp(GAIN_CURRENT, currents, gains[tap - 1])))

        laws["tail"].append(gm_readings[celsius]["tail"] / gm_readings[celsius]["tap1"])
    checks["vsg"] = worst
    if worst > WORST_VSG_RESIDUAL:
        raise ModelError(f"an EKV fit leaves {1e3 * worst:.2f} mV of VSG unexplained")

    for name, values in laws.items():
        for order, value in enumerate(temperature_polynomial(values)):
            parameters[f"{name}_{order}"] = value

    line = np.polyfit(np.array(SUPPLIES), supplies, 1)
    parameters["ksupply"] = float(line[0] / np.polyval(line, supply))
    return parameters, checks


def model_card(parameters, name="faltrim_fit"):
    values = " ".join(f"{key}={value:.12g}" for key, value in sorted(parameters.items()))
    return f".model {name} faltrim {values}"


# MODEL RUN

def compile_model(folder, source=MODEL_SOURCE):
    """Compile the Verilog-A model into folder and return the OSDI file."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    target = Path(folder) / "faltrim.osdi"
    process = subprocess.run(
        ["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    if process.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed: {(process.stderr or process.stdout).strip()[:400]}")
    return target


_loaded = set()


def load_osdi(osdi):
    """Load a compiled model into this process's ngspice library, once."""
    osdi = str(Path(osdi).resolve())
    if osdi not in _loaded:
        Session().command(f"osdi {osdi}")
        _loaded.add(osdi)


def instance(name, code, supply_node, card="faltrim_fit", extra=""):
    bits = ["high" if value else "0" for value in reversed(code_bits(code))]
    pins = " ".join(f"{pin}_{name}" for pin in ("tap1", "tap2", "tap3", "tap4", "icore", "gm1", "rcore"))
    line = f"N{name} {supply_node} 0 {' '.join(bits)} {pins} {card}"
    return line + (f" {extra}" if extra else "")


def run_model(parameters, osdi, folder, supply, codes_temperature, trimmed_code):
    """Run the model in ngspice: tap-1 at every code at codes_temperature, gm at the trimmed code at each temperature.

    Returns (tap-1 currents by code, {temperature: (gm, tap-1 current)}).
    """
    folder = Path(folder)
    lines = ["faltrim model against the transistors", model_card(parameters), f"Vdd vdd 0 {supply}", f"Vhigh high 0 {supply}"]
    names = [f"code{code}" for code in range(LAST_CODE + 1)] + ["trimmed"]
    for name, code in zip(names, list(range(LAST_CODE + 1)) + [trimmed_code]):
        lines.append(instance(name, code, "vdd"))
        lines += [f"V{pin}_{name} {pin}_{name} 0 {TAP_VOLTAGE}" for pin in ("tap1", "tap2", "tap3", "tap4")]
    lines += [".control", "set numdgt=12", f"pre_osdi {Path(osdi).resolve()}", f"option temp={codes_temperature}", "op"]
    lines += [f"let tap_{code} = -i(vtap1_code{code})" for code in range(LAST_CODE + 1)]
    lines += [f"print tap_{code}" for code in range(LAST_CODE + 1)]
    for celsius in TEMPERATURES:
        lines += [
            f"option temp={celsius}",
            "op",
            f"let gm_{celsius} = v(gm1_trimmed)",
            f"let trimmed_tap_{celsius} = -i(vtap1_trimmed)",
            f"print gm_{celsius}",
            f"print trimmed_tap_{celsius}",
        ]
    lines += [".endc", ".end"]
    deck = folder / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / "model.log"
    with open(log, "w") as output:
        process = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL
        )
    if process.returncode != 0:
        raise ModelError(f"the model run failed: ngspice exited with {process.returncode}, see {log}")
    return read_model_log(log.read_text(errors="replace").splitlines(), codes_temperature)


def read_model_log(text, codes_temperature):
    """Return (tap-1 currents by code, {temperature: (gm, tap-1 current)}) from the model run's log."""
    errors = error_lines(text)
    if errors:
        raise ModelError("the model run failed: " + " | ".join(errors[:3]))
    temperatures = [float(match.group(1)) for line in text for match in [TEMPERATURE_PATTERN.search(line)] if match]
    if temperatures != [float(codes_temperature)] + [float(value) for value in TEMPERATURES]:
        raise ModelError(f"the model run's analyses ran at {temperatures}")
    figures = parse_figures(text)
    try:
        taps = np.array([figures[f"tap_{code}"] for code in range(LAST_CODE + 1)])
        gm = {celsius: (figures[f"gm_{celsius}"] * 1e-6, figures[f"trimmed_tap_{celsius}"]) for celsius in TEMPERATURES}
    except KeyError as error:
        raise ModelError(f"the model run printed no {error.args[0]}") from None
    values = np.concatenate([taps, [value for pair in gm.values() for value in pair]])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError("the model gave a current or a gm that is not positive")
    return taps, gm


# COMPARISON

def worst_error(model, transistors):
    """Worst relative difference of model from transistors, in %, and where it falls."""
    model = np.asarray(model, float)
    transistors = np.asarray(transistors, float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError("the model and the transistors give different numbers of readings")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))) or np.any(transistors <= 0):
        raise ModelError("a reading to compare is missing or not positive")
    errors = 100.0 * (model / transistors - 1.0)
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index, errors


def write_comparison(path, transistors, model, errors):
    lines = ["code,transistors_ua,model_ua,error_pct"]
    for code, (measured, modelled, error) in enumerate(zip(transistors, model, errors)):
        lines.append(f"{code},{measured * 1e6:.5f},{modelled * 1e6:.5f},{error:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def measure_blocks(header, netlist, folder, init_folder):
    """Run every block that the model takes its parameters from, and the transistors it is compared with."""
    celsius, supply = header_conditions(Path(header).read_text())
    folder = Path(folder)
    readings = read_array(header, netlist, folder / "array", init_folder)
    warm = {
        temperature: read_array(header, netlist, folder / f"array_{temperature}c", init_folder, (0, LAST_CODE), temperature)
        for temperature in TEMPERATURES
        if temperature != FIT_TEMPERATURE
    }
    # The array was read under the trim's own conditions, so the search runs on those readings.
    try:
        result = trim_search(lambda code: readings[code])
    except DieRejected as rejection:
        raise ModelError(f"the die was rejected by the trim: {rejection}") from None
    sides = run_sides(header, netlist, init_folder)
    taps, supplies = run_macro(header, netlist, init_folder, celsius, supply, result.code)
    gm_readings = run_gm(header, netlist, init_folder, result.code)
    pair = run_pair(header, init_folder, {key: value["drain"] for key, value in gm_readings.items()})
    parameters, checks = fit_parameters(sides, pair, readings, warm, supplies, supply, gm_readings)
    (folder / "faltrim_fit.model").write_text(model_card(parameters) + "\n")
    return {
        "celsius": celsius,
        "supply": supply,
        "code": result.code,
        "taps": taps,
        "gm": gm_readings,
        "parameters": parameters,
        "checks": checks,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m faltrim.model",
        description="Fit the Verilog-A model from block runs at this corner and compare it with the transistors.",
    )
    parser.parse_args(argv)
    header, netlist, folder, init_folder = signoff_setup()
    try:
        blocks = measure_blocks(header, netlist, folder, init_folder)
        parameters, gm_readings, transistor_taps = blocks["parameters"], blocks["gm"], blocks["taps"]
        osdi = compile_model(folder)
        model_taps, model_gm = run_model(parameters, osdi, folder, blocks["supply"], blocks["celsius"], blocks["code"])
        error, worst_code, errors = worst_error(model_taps, transistor_taps)
        write_comparison(folder / "model_vs_transistors.csv", transistor_taps, model_taps, errors)
        ends = [temperature for temperature in TEMPERATURES if temperature != FIT_TEMPERATURE]
        gm_error, _, gm_errors = worst_error(
            [model_gm[temperature][0] for temperature in ends], [gm_readings[temperature]["gm"] for temperature in ends]
        )
    except (SpiceError, ModelError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print(f"err_pct = {error:.4f}")
    print(f"err_code = {worst_code}")
    print(f"gm_err_pct = {gm_error:.4f}")
    for temperature, value in zip(ends, gm_errors):
        print(f"gm_err_{temperature}c_pct = {value:.4f}")
        print(f"gm_{temperature}c_us = {gm_readings[temperature]['gm'] * 1e6:.3f}")
        print(f"gm_model_{temperature}c_us = {model_gm[temperature][0] * 1e6:.3f}")
        print(f"itap1_err_{temperature}c_pct = {100 * (model_gm[temperature][1] / gm_readings[temperature]['tap1'] - 1):.4f}")
    print(f"code = {blocks['code']}")
    print(f"itap1_code32_ua = {transistor_taps[32] * 1e6:.4f}")
    print(f"m1_slope = {parameters['n1_0']:.4f}")
    print(f"m1_specific_na = {np.exp(parameters['lnis1_0']) * 1e9:.3f}")
    print(f"vsg_residual_mv = {blocks['checks']['vsg'] * 1e3:.4f}")
    print(f"array_residual_pct = {blocks['checks']['array'] * 100:.5f}")
    print(f"array_temperature_pct = {blocks['checks']['array_temperature'] * 100:.5f}")
    print(f"leak_85c_na = {0.11 * 63 * (parameters['leak_0'] + 58 * parameters['leak_1'] + 58 * 58 * parameters['leak_2']) * 1e9:.3f}")
    print(f"tail_ratio = {parameters['tail_0']:.5f}")
    print(f"ksupply_pct_per_v = {parameters['ksupply'] * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
