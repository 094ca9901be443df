import numpy as np

SETTLING_BAND = 0.01
FINAL_SHARE = 0.05
MINIMUM_FINAL_CURRENT = 1e-6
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


# SETTLING

def settling_time(time, current, start):
    """Return (seconds after start, final current) at which the current enters and
    stays within 1% of its final value.

    The final value is the mean over the last 5% of the record's time. The record
    fails when it is too short, when the final current is below 1 uA (the core
    rested at zero), or when the current is still outside the band within that
    last 5%, where settling cannot be told from drift.
    """
    time = _finite_array(time, "time")
    current = _finite_array(current, "current")
    if time.size != current.size:
        raise MeasureError("time and current differ in length")
    if time.size < MINIMUM_POINTS:
        raise MeasureError(f"record too short: {time.size} points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not np.isfinite(start) or start >= time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, not after the start at {start:g} s")

    tail_start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    tail = time >= tail_start
    final = float(np.mean(current[tail]))
    if final < MINIMUM_FINAL_CURRENT:
        raise MeasureError(f"final current {final:g} A is below 1 uA, the core rests at zero")

    outside = np.abs(current - final) > SETTLING_BAND * final
    if not np.any(outside):
        return 0.0, final
    last = int(np.flatnonzero(outside)[-1])
    if last >= time.size - 1 or time[last + 1] >= tail_start:
        raise MeasureError("the current does not settle within the record")

    # Interpolate the band crossing between the last sample outside and the next one.
    edge = final * (1 + SETTLING_BAND * np.sign(current[last] - final))
    span = current[last + 1] - current[last]
    share = (edge - current[last]) / span if span != 0 else 1.0
    settled = time[last] + min(max(share, 0.0), 1.0) * (time[last + 1] - time[last])
    return max(settled - start, 0.0), final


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
