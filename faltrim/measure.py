import numpy as np

SETTLING_BAND = 0.01
FINAL_SHARE = 0.05
MINIMUM_FINAL_CURRENT = 1e-6
# Power-down holds the OTA gate lines at vss, and the lowest running line (vcp) sits near 0.28 V.
MINIMUM_FINAL_VOLTAGE = 0.05
MINIMUM_POINTS = 20

GM_TARGETS_SIEMENS = (200e-6, 100e-6, 50e-6, 50e-6)
TRIM_CODES = 64


class MeasureError(ValueError):
    """A record that cannot give the figure it was taken for."""


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _record(time, value, name="value"):
    """Return a record's time and value as arrays, checked for length and order."""
    time = _finite_array(time, "time")
    value = _finite_array(value, name)
    if time.size != value.size:
        raise MeasureError(f"time and {name} differ in length")
    if time.size < MINIMUM_POINTS:
        raise MeasureError(f"record too short: {time.size} points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return time, value


# SETTLING

def settling_time(time, value, start, floor=MINIMUM_FINAL_CURRENT):
    """Return (seconds after start, final value) at which a current or a voltage enters
    and stays within 1% of its final value.

    The final value is the mean over the last 5% of the record's time. A value that
    rests at zero (final value within floor of zero, 1 uA for a core current) never
    settles, so it reads as the whole record after start, a bound that fails any limit
    shorter than the record. The record fails when it is too short, when the final
    value is floor or more below zero, or when the value is still outside the band
    within that last 5%, where settling cannot be told from drift.
    """
    time, value = _record(time, value)
    if not np.isfinite(start) or start >= time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, not after the start at {start:g} s")
    if not floor > 0:
        raise MeasureError(f"the floor {floor:g} is not positive")

    tail_start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    tail = time >= tail_start
    final = float(np.mean(value[tail]))
    if final <= -floor:
        raise MeasureError(f"final value {final:g} is negative, the record has the wrong sign")
    if final < floor:
        return float(time[-1] - start), final

    outside = np.abs(value - final) > SETTLING_BAND * final
    if not np.any(outside):
        return 0.0, final
    last = int(np.flatnonzero(outside)[-1])
    if last >= time.size - 1 or time[last + 1] >= tail_start:
        raise MeasureError("the value does not settle within the record")

    # Interpolate the band crossing between the last sample outside and the next one.
    edge = final * (1 + SETTLING_BAND * np.sign(value[last] - final))
    span = value[last + 1] - value[last]
    share = (edge - value[last]) / span if span != 0 else 1.0
    settled = time[last] + min(max(share, 0.0), 1.0) * (time[last + 1] - time[last])
    return max(settled - start, 0.0), final


def latest_settling(time, values, start, floor=MINIMUM_FINAL_VOLTAGE):
    """Return (latest settling time after start, each record's (seconds, final value)).

    Each record of values is judged against its own final value by settling_time, so one
    that rests at zero reads as the whole record after start and one that never settles
    fails the whole set.
    """
    if len(values) == 0:
        raise MeasureError("no record to judge")
    results = [settling_time(time, value, start, floor) for value in values]
    return max(seconds for seconds, _ in results), results


# LOOP GAIN

def loop_gain(forward_voltage, return_voltage, forward_current, return_current):
    """Return the complex loop gain T by Middlebrook's double injection.

    T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -return_voltage / forward_voltage
    from the voltage injection and Ti = return_current / forward_current from the
    current injection. The forward side is the loop's input (pgate), the return side
    the node that drives it (pdrv). The currents flow from the injection point into
    each side. T is positive for negative feedback, so the core's positive feedback
    gives a negative T at low frequency. This is the result that Tian, Kolla, Chow
    et al. show equal to their own (Striking the Right Balance, 2001).
    """
    forward_voltage = np.asarray(forward_voltage, dtype=complex)
    return_voltage = np.asarray(return_voltage, dtype=complex)
    forward_current = np.asarray(forward_current, dtype=complex)
    return_current = np.asarray(return_current, dtype=complex)
    shapes = {a.shape for a in (forward_voltage, return_voltage, forward_current, return_current)}
    if len(shapes) != 1:
        raise MeasureError("the four injection records differ in length")
    for name, array in (
        ("forward voltage", forward_voltage),
        ("return voltage", return_voltage),
        ("forward current", forward_current),
        ("return current", return_current),
    ):
        if array.size == 0:
            raise MeasureError(f"{name} is empty")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        if name.startswith("forward") and np.any(array == 0):
            raise MeasureError(f"{name} is zero, the injection did not reach the loop")
    voltage_gain = -return_voltage / forward_voltage
    current_gain = return_current / forward_current
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection is singular")
    return (voltage_gain * current_gain - 1) / denominator


def peak_loop_gain(forward_voltage, return_voltage, forward_current, return_current):
    """Return the largest magnitude of the loop gain over frequency."""
    gain = loop_gain(forward_voltage, return_voltage, forward_current, return_current)
    return float(np.max(np.abs(gain)))


# SUPPLY

def supply_drift(supply, current, nominal=1.8):
    """Return 100 (max - min) / I(nominal) of a current swept against supply, in %."""
    supply = _finite_array(supply, "supply")
    current = _finite_array(current, "current")
    if supply.size != current.size:
        raise MeasureError("supply and current differ in length")
    if supply.size < 3:
        raise MeasureError(f"sweep too short: {supply.size} points")
    order = np.argsort(supply)
    supply, current = supply[order], current[order]
    if not supply[0] <= nominal <= supply[-1]:
        raise MeasureError(f"sweep {supply[0]:g} V to {supply[-1]:g} V misses {nominal:g} V")
    reference = float(np.interp(nominal, supply, current))
    if reference < MINIMUM_FINAL_CURRENT:
        raise MeasureError(f"current {reference:g} A at {nominal:g} V is below 1 uA")
    return 100.0 * (current.max() - current.min()) / reference


# TAP COMPLIANCE

COMPLIANCE_LOW = 0.55
COMPLIANCE_HIGH = 1.5
COMPLIANCE_REFERENCE = 1.0
COMPLIANCE_STEP = 0.01
RAMP_REACH = 1e-3


def compliance_change(voltage, current, low=COMPLIANCE_LOW, high=COMPLIANCE_HIGH,
                      reference=COMPLIANCE_REFERENCE, step=COMPLIANCE_STEP):
    """Return 100 max |I(v) / I(reference) - 1| over low to high, in %, from a ramp up and back down.

    The record is one rise followed by one fall of the tap's voltage. Each branch is read on a
    grid of step from low to high, as a DC sweep would be, and the two branches are averaged
    point by point, which cancels the current that charges the node's capacitance on the ramp.
    The record fails when a branch misses either end of the range, when the voltage does not
    rise and then fall, or when the current at the reference is below 1 uA.
    """
    voltage = _finite_array(voltage, "voltage")
    current = _finite_array(current, "current")
    if voltage.size != current.size:
        raise MeasureError("voltage and current differ in length")
    if voltage.size < MINIMUM_POINTS:
        raise MeasureError(f"record too short: {voltage.size} points")
    if not low < reference < high:
        raise MeasureError(f"the reference {reference:g} V is not inside {low:g} V to {high:g} V")
    peak = int(np.argmax(voltage))
    rise_voltage, rise_current = voltage[:peak + 1], current[:peak + 1]
    fall_voltage, fall_current = voltage[peak:][::-1], current[peak:][::-1]
    grid = np.linspace(low, high, int(round((high - low) / step)) + 1)
    readings = []
    for name, branch_voltage, branch_current in (
        ("rise", rise_voltage, rise_current),
        ("fall", fall_voltage, fall_current),
    ):
        if branch_voltage.size < 2 or np.any(np.diff(branch_voltage) < 0):
            raise MeasureError(f"the {name} of the ramp is not monotonic")
        if branch_voltage[0] > low + RAMP_REACH or branch_voltage[-1] < high - RAMP_REACH:
            raise MeasureError(
                f"the {name} spans {branch_voltage[0]:g} V to {branch_voltage[-1]:g} V, "
                f"not {low:g} V to {high:g} V")
        readings.append(np.interp(np.append(grid, reference), branch_voltage, branch_current))
    average = (readings[0] + readings[1]) / 2
    at_reference = average[-1]
    if at_reference < MINIMUM_FINAL_CURRENT:
        raise MeasureError(f"current {at_reference:g} A at {reference:g} V is below 1 uA")
    return float(100.0 * np.max(np.abs(average[:-1] / at_reference - 1)))


# TRANSCONDUCTANCE

def gm_error(gms, targets=GM_TARGETS_SIEMENS):
    """Return the worst 100 |gm_k / target_k - 1| over the input pairs, in %."""
    if len(gms) != len(targets):
        raise MeasureError(f"{len(gms)} gm values for {len(targets)} targets")
    gms = _finite_array(gms, "gm")
    if np.any(gms <= 0):
        raise MeasureError("a gm is zero or negative")
    return float(np.max(100.0 * np.abs(gms / np.asarray(targets) - 1)))


# TRIM ARRAY

def code_dnl(resistances):
    """Return the DNL of the 63 code steps of the trim array, in LSB, from R at codes 0 to 63.

    The array's conductance G = 1/R rises in equal steps with the code, so the LSB is
    the die's own average step (G63 - G0) / 63 and step k is the one from code k to k + 1.
    """
    resistances = _finite_array(resistances, "resistance")
    if resistances.size != TRIM_CODES:
        raise MeasureError(f"{resistances.size} readings for {TRIM_CODES} codes")
    if np.any(resistances <= 0):
        raise MeasureError("a resistance is zero or negative")
    conductance = 1.0 / resistances
    average = (conductance[-1] - conductance[0]) / (TRIM_CODES - 1)
    if not average > 0:
        raise MeasureError("R does not fall from the first code to the last")
    return np.diff(conductance) / average - 1


def dnl_figures(resistances):
    """Return (largest |DNL|, smallest step, code where the worst step starts), in LSB."""
    dnl = code_dnl(resistances)
    worst_code = int(np.argmax(np.abs(dnl)))
    return float(abs(dnl[worst_code])), float(np.min(dnl) + 1), worst_code


# SWITCHED-CAPACITOR STAGE

STAGE_GAIN = 4.0
FIT_UPPER = 0.3
FIT_LOWER = 0.01
FIT_TOLERANCE = 0.05
SETTLED_RESIDUAL = 1e-4
MINIMUM_FIT_POINTS = 10


def value_at(time, value, instant):
    """Return the last sample at or before an instant inside the record.

    Nothing after the instant enters, so a clock edge that starts there does not.
    """
    time, value = _record(time, value)
    if not np.isfinite(instant) or not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s is outside the record, {time[0]:g} s to {time[-1]:g} s")
    return float(value[np.searchsorted(time, instant, side="right") - 1])


def settling_constant(time, value, start, end):
    """Return the time constant in s of the exponential settling between start and end.

    The settled value is the last sample at or before end and the step is its change from
    the first sample at or after start, so nothing outside the phase enters. ln(error / step)
    is fitted with a straight line from the sample after the error last stands at 30% of the
    step or more down to the last sample above 1%. The record fails when the fit has too few
    points or is not a straight line, when the error rises again past 2% once settled, or when
    the fitted error at end is not below 1e-4 of the step.
    """
    time, value = _record(time, value)
    if not start < end:
        raise MeasureError(f"the phase ends at {end:g} s, not after its start at {start:g} s")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the phase {start:g} s to {end:g} s is not inside the record")
    inside = (time >= start) & (time <= end)
    time, value = time[inside], value[inside]
    if time.size < 2:
        raise MeasureError("the phase holds fewer than two samples")
    step = value[-1] - value[0]
    if step == 0:
        raise MeasureError("the value does not change in the phase")
    error = (value[-1] - value) / step
    high = np.flatnonzero(error >= FIT_UPPER)
    if high.size == 0:
        raise MeasureError(f"the error is never {100 * FIT_UPPER:g}% of the step")
    first = int(high[-1]) + 1
    low = np.flatnonzero(error[first:] <= FIT_LOWER)
    if low.size == 0:
        raise MeasureError(f"the error does not fall to {100 * FIT_LOWER:g}% of the step")
    last = first + int(low[0])
    if last - first < MINIMUM_FIT_POINTS:
        raise MeasureError(f"{last - first} points between {100 * FIT_UPPER:g}% and {100 * FIT_LOWER:g}%")
    if np.any(np.abs(error[last:]) > 2 * FIT_LOWER):
        raise MeasureError(f"the error rises past {200 * FIT_LOWER:g}% after settling")

    window = slice(first, last)
    slope, intercept = np.polyfit(time[window], np.log(error[window]), 1)
    if not slope < 0:
        raise MeasureError("the error does not decay")
    deviation = np.max(np.abs(np.log(error[window]) - (intercept + slope * time[window])))
    if deviation > FIT_TOLERANCE:
        raise MeasureError(f"the error is not exponential: ln(error) is {deviation:.3f} off the fit")
    residual = np.exp(intercept + slope * end)
    if residual > SETTLED_RESIDUAL:
        raise MeasureError(f"the phase ends with {residual:.2e} of the step left, not settled")
    return float(-1.0 / slope)


def stage_gain(input_positive, input_negative, output_positive, output_negative):
    """Return the stage gain from two amplify phases with input steps of opposite sign."""
    values = _finite_array([input_positive, input_negative, output_positive, output_negative], "level")
    difference = values[0] - values[1]
    if difference == 0:
        raise MeasureError("the two sampled inputs are equal")
    return float((values[2] - values[3]) / difference)


def stage_gain_error(gain, nominal=STAGE_GAIN):
    """Return 100 |gain / nominal - 1|, in %."""
    gain = _finite_array([gain], "gain")[0]
    return float(100.0 * abs(gain / nominal - 1))


def stage_figures(taus, gains):
    """Return (time-constant spread, worst gain error, gain errors) of the stages, in %.

    The spread is 100 (max tau - min tau) / min tau.
    """
    taus = _finite_array(taus, "tau")
    gains = _finite_array(gains, "gain")
    if taus.size != gains.size:
        raise MeasureError(f"{taus.size} time constants for {gains.size} gains")
    if taus.size < 2:
        raise MeasureError(f"{taus.size} stages, at least two are needed")
    if np.any(taus <= 0):
        raise MeasureError("a time constant is zero or negative")
    errors = [stage_gain_error(gain) for gain in gains]
    spread = 100.0 * (taus.max() - taus.min()) / taus.min()
    return float(spread), max(errors), errors


def tau_drifts(taus, reference_taus):
    """Return 100 (tau / tau_reference - 1) for each stage, in %."""
    taus = _finite_array(taus, "tau")
    reference_taus = _finite_array(reference_taus, "reference tau")
    if taus.size != reference_taus.size:
        raise MeasureError(f"{taus.size} time constants for {reference_taus.size} references")
    if np.any(taus <= 0) or np.any(reference_taus <= 0):
        raise MeasureError("a time constant is zero or negative")
    return [float(value) for value in 100.0 * (taus / reference_taus - 1)]
