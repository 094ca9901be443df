import math

import numpy as np
import pytest

from faltrim.measure import (
    MeasureError,
    gm_error,
    loop_gain,
    peak_loop_gain,
    settling_time,
    supply_drift,
)

# SETTLING

TAU = 1e-6
START = 2e-6
T99 = TAU * math.log(100)


def rising(final=10e-6, start=START, end=40e-6, points=4000):
    time = np.linspace(0, end, points)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / TAU)))
    return time, current


def test_settling_rise():
    time, current = rising()
    seconds, final = settling_time(time, current, START)
    assert seconds == pytest.approx(T99, rel=0.01)
    assert final == pytest.approx(10e-6, rel=1e-6)


def test_settling_measured_from_start():
    time, current = rising(start=5e-6)
    seconds, _ = settling_time(time, current, 5e-6)
    assert seconds == pytest.approx(T99, rel=0.01)
    seconds, _ = settling_time(time, current, 3e-6)
    assert seconds == pytest.approx(T99 + 2e-6, rel=0.01)


def test_settling_from_above():
    time = np.linspace(0, 40e-6, 4000)
    current = 10e-6 * (1 + np.exp(-time / TAU))
    seconds, _ = settling_time(time, current, 0.0)
    assert seconds == pytest.approx(T99, rel=0.01)


def test_settling_slower_loop_reads_longer():
    time, current = rising()
    slow = np.where(time < START, 0.0, 10e-6 * (1 - np.exp(-(time - START) / (2 * TAU))))
    fast_seconds, _ = settling_time(time, current, START)
    slow_seconds, _ = settling_time(time, slow, START)
    assert slow_seconds == pytest.approx(2 * fast_seconds, rel=0.02)


def test_settling_already_settled_is_zero():
    time = np.linspace(0, 10e-6, 100)
    seconds, final = settling_time(time, np.full(100, 5e-6), 1e-6)
    assert seconds == 0.0 and final == pytest.approx(5e-6)


@pytest.mark.parametrize("level", [1e-9, 0.0, -1e-9])
def test_settling_core_at_zero_reads_whole_record(level):
    time, _ = rising()
    seconds, final = settling_time(time, np.full_like(time, level), START)
    assert seconds == pytest.approx(time[-1] - START)
    assert final == pytest.approx(level)


@pytest.mark.parametrize(
    "case",
    ["negative", "short", "ramp", "late_edge", "nan", "ends_before_start", "lengths"],
)
def test_settling_fails(case):
    time, current = rising()
    start = START
    if case == "negative":
        current = -current
    elif case == "short":
        time, current = time[:10], current[:10]
    elif case == "ramp":
        current = 1e-6 + time * 1.0
    elif case == "late_edge":
        current = np.where(time > 39e-6, current * 0.5, current)
    elif case == "nan":
        current = current.copy()
        current[100] = np.nan
    elif case == "ends_before_start":
        start = 50e-6
    elif case == "lengths":
        current = current[:-1]
    with pytest.raises(MeasureError):
        settling_time(time, current, start)


# LOOP GAIN

def injections(gm, input_admittance, output_admittance):
    """Solve the two injection runs on a transconductance loop.

    The forward side is the loop input with admittance input_admittance. The return
    side has output_admittance, and the transconductance pulls gm v(forward) from it.
    """
    results = {}
    for run, (source_voltage, source_current) in (("voltage", (1, 0)), ("current", (0, 1))):
        forward_voltage, return_voltage = [], []
        forward_current, return_current = [], []
        for g, y_in, y_out in np.broadcast(gm, input_admittance, output_admittance):
            # unknowns: v(return), v(forward), v(x), i(vf), i(vinj)
            matrix = np.array(
                [
                    [y_out, g, 0, 0, -1],  # current into the return side is i(vinj)
                    [0, y_in, 0, -1, 0],  # current into the forward side is i(vf)
                    [-1, 0, 1, 0, 0],  # v(x) - v(return) = Vinj
                    [0, -1, 1, 0, 0],  # v(x) - v(forward) = 0
                    [0, 0, 0, 1, 1],  # injected current splits between the sides
                ],
                dtype=complex,
            )
            solution = np.linalg.solve(matrix, [0, 0, source_voltage, 0, source_current])
            return_voltage.append(solution[0])
            forward_voltage.append(solution[1])
            forward_current.append(solution[3])
            return_current.append(solution[4])
        results[run] = (forward_voltage, return_voltage, forward_current, return_current)
    voltage, current = results["voltage"], results["current"]
    return np.array(voltage[0]), np.array(voltage[1]), np.array(current[2]), np.array(current[3])


FREQUENCY = np.logspace(3, 10, 15)
OMEGA = 2j * np.pi * FREQUENCY
INPUT = 1 / 100e3 + OMEGA * 1e-12
OUTPUT = 1 / 10e3 + OMEGA * 2e-12


def test_loop_gain_matches_transconductance_loop():
    expected = 1e-3 / (INPUT + OUTPUT)
    gain = loop_gain(*injections(1e-3, INPUT, OUTPUT))
    assert np.allclose(gain, expected, rtol=1e-9)
    assert gain[0].real == pytest.approx(1e-3 / 1.1e-4, rel=1e-6)


def test_loop_gain_positive_feedback_is_negative():
    gain = loop_gain(*injections(-0.5e-4, INPUT, OUTPUT))
    assert gain[0].real == pytest.approx(-0.5e-4 / 1.1e-4, rel=1e-6)
    assert peak_loop_gain(*injections(-0.5e-4, INPUT, OUTPUT)) == pytest.approx(0.5e-4 / 1.1e-4, rel=1e-6)


def test_peak_loop_gain_either_order():
    quantities = injections(1e-3, INPUT, OUTPUT)
    peak = 1e-3 / 1.1e-4
    assert peak_loop_gain(*quantities) == pytest.approx(peak, rel=1e-3)
    reversed_quantities = [quantity[::-1] for quantity in quantities]
    assert peak_loop_gain(*reversed_quantities) == pytest.approx(peak, rel=1e-3)
    # a resonance that peaks above the low-frequency gain
    resonant = 1 / 10e3 + OMEGA * 2e-12 + 1 / (OMEGA * 1e-3)
    quantities = injections(1e-4, 1e-12 + OMEGA * 1e-15, resonant)
    expected = np.max(np.abs(1e-4 / (1e-12 + OMEGA * 1e-15 + resonant)))
    assert peak_loop_gain(*quantities) == pytest.approx(expected, rel=1e-6)


def test_loop_gain_swapped_sides_differ():
    forward_voltage, return_voltage, forward_current, return_current = injections(1e-3, INPUT, OUTPUT)
    swapped = loop_gain(return_voltage, forward_voltage, return_current, forward_current)
    assert not np.allclose(swapped, 1e-3 / (INPUT + OUTPUT), rtol=0.01)


@pytest.mark.parametrize("case", ["nan", "lengths", "empty", "no_injection"])
def test_loop_gain_fails(case):
    quantities = [np.array(quantity) for quantity in injections(1e-3, INPUT, OUTPUT)]
    if case == "nan":
        quantities[2][3] = np.nan
    elif case == "lengths":
        quantities[1] = quantities[1][:-1]
    elif case == "empty":
        quantities = [quantity[:0] for quantity in quantities]
    elif case == "no_injection":
        quantities[0] = np.zeros_like(quantities[0])
    with pytest.raises(MeasureError):
        peak_loop_gain(*quantities)


# SUPPLY

SUPPLY = np.linspace(1.62, 1.98, 37)


def test_supply_drift_linear():
    current = 10e-6 * (1 + 0.01 * (SUPPLY - 1.8))
    assert supply_drift(SUPPLY, current) == pytest.approx(100 * 0.01 * 0.36, rel=1e-6)


def test_supply_drift_falling_and_reversed():
    current = 10e-6 * (1 - 0.02 * (SUPPLY - 1.8))
    assert supply_drift(SUPPLY, current) == pytest.approx(0.72, rel=1e-6)
    assert supply_drift(SUPPLY[::-1], current[::-1]) == pytest.approx(0.72, rel=1e-6)


def test_supply_drift_refers_to_nominal():
    # 9 uA at 1.62 V rising to 11 uA at 1.98 V, 10 uA at 1.8 V
    current = 9e-6 + 2e-6 * (SUPPLY - 1.62) / 0.36
    assert supply_drift(SUPPLY, current) == pytest.approx(20.0, rel=1e-6)


def test_supply_drift_peak_inside():
    current = 10e-6 * (1 + 0.005 * np.exp(-((SUPPLY - 1.7) / 0.02) ** 2))
    assert supply_drift(SUPPLY, current) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("case", ["misses_nominal", "zero", "nan", "short"])
def test_supply_drift_fails(case):
    supply, current = SUPPLY, np.full(SUPPLY.size, 10e-6)
    if case == "misses_nominal":
        supply = np.linspace(1.62, 1.75, SUPPLY.size)
    elif case == "zero":
        current = np.zeros(SUPPLY.size)
    elif case == "nan":
        current = current.copy()
        current[4] = np.nan
    elif case == "short":
        supply, current = supply[:2], current[:2]
    with pytest.raises(MeasureError):
        supply_drift(supply, current)


# TRANSCONDUCTANCE

def test_gm_error_exact():
    assert gm_error([200e-6, 100e-6, 50e-6, 50e-6]) == pytest.approx(0.0, abs=1e-9)


def test_gm_error_factor_of_two():
    assert gm_error([200e-6, 200e-6, 50e-6, 50e-6]) == pytest.approx(100.0)


def test_gm_error_worst_either_order():
    assert gm_error([210e-6, 100e-6, 50e-6, 46e-6]) == pytest.approx(8.0)
    assert gm_error([184e-6, 100e-6, 50e-6, 52.5e-6]) == pytest.approx(8.0)
    assert gm_error([200e-6, 95e-6, 54e-6, 50e-6]) == pytest.approx(8.0)


@pytest.mark.parametrize("gms", [[200e-6, 100e-6, 50e-6], [200e-6, -100e-6, 50e-6, 50e-6], [200e-6, float("nan"), 50e-6, 50e-6]])
def test_gm_error_fails(gms):
    with pytest.raises(MeasureError):
        gm_error(gms)
