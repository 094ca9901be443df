import numpy as np
import pytest

from faltrim.measure import MeasureError, compliance_change
from faltrim.run import BenchError, post_compliance

START = 20e-6
RAMP = 190e-6
TAPS_UA = (40.0, 20.0, 10.0, 10.0)


def ramp():
    time = np.concatenate([np.linspace(0, START, 41), np.linspace(START, START + 2 * RAMP, 721)[1:]])
    voltage = np.interp(time, [0, START, START + RAMP, START + 2 * RAMP], [0.5, 0.5, 1.55, 0.5])
    return time, voltage


def tap(time, voltage, slope, nominal=40e-6, displacement=0.0):
    """A tap with a linear slope in 1/V about 1.0 V, plus a charging current on the ramp."""
    rising = (time > START) & (time <= START + RAMP)
    falling = time > START + RAMP
    charge = np.where(rising, displacement, np.where(falling, -displacement, 0.0))
    return nominal * (1 + slope * (voltage - 1.0)) + charge


def write_run(folder, slopes, displacement=0.0):
    time, voltage = ramp()
    # The power-up rows before the ramp carry a current far from the running one.
    currents = [np.where(time < START, 1e-9, tap(time, voltage, slope, nominal * 1e-6, displacement))
                for slope, nominal in zip(slopes, TAPS_UA)]
    np.savetxt(folder / "compliance.txt", np.column_stack([time, voltage, *currents]))


# MEASURE

def test_change_known_answer():
    time, voltage = ramp()
    ramped = time >= START
    change = compliance_change(voltage[ramped], tap(time, voltage, 1e-3)[ramped])
    assert change == pytest.approx(0.05, rel=1e-6)


def test_change_cancels_the_charging_current():
    time, voltage = ramp()
    ramped = time >= START
    current = tap(time, voltage, 1e-3, displacement=20e-9)[ramped]
    assert compliance_change(voltage[ramped], current) == pytest.approx(0.05, rel=1e-6)


def test_change_factor_of_two():
    time, voltage = ramp()
    ramped = time >= START
    single = compliance_change(voltage[ramped], tap(time, voltage, 1e-3)[ramped])
    double = compliance_change(voltage[ramped], tap(time, voltage, 2e-3)[ramped])
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_change_peak_inside_the_range():
    time, voltage = ramp()
    ramped = time >= START
    current = 40e-6 * (1 + 1e-3 * np.exp(-((voltage - 0.8) / 0.05) ** 2))
    assert compliance_change(voltage[ramped], current[ramped]) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("case", ["short_rise", "late_start", "one_way", "zigzag", "dead", "nan", "lengths"])
def test_change_fails(case):
    time, voltage = ramp()
    ramped = time >= START
    voltage, current = voltage[ramped], tap(time, voltage, 1e-3)[ramped]
    if case == "short_rise":
        voltage = np.minimum(voltage, 1.4)
    elif case == "late_start":
        voltage = np.maximum(voltage, 0.6)
    elif case == "one_way":
        half = voltage.size // 2
        voltage, current = voltage[:half], current[:half]
    elif case == "zigzag":
        voltage = voltage.copy()
        voltage[50] = voltage[48]
    elif case == "dead":
        current = np.full_like(current, 1e-12)
    elif case == "nan":
        current = current.copy()
        current[10] = np.nan
    elif case == "lengths":
        current = current[:-1]
    with pytest.raises(MeasureError):
        compliance_change(voltage, current)


# POST FUNCTION

def test_post_compliance_known_answer(tmp_path):
    write_run(tmp_path, (1e-3, 2e-3, -1e-3, 4e-4), displacement=5e-9)
    figures = post_compliance(tmp_path, {"t0": START})
    assert figures["tap1_pct"] == pytest.approx(0.05, rel=1e-6)
    assert figures["tap2_pct"] == pytest.approx(0.10, rel=1e-6)
    assert figures["tap3_pct"] == pytest.approx(0.05, rel=1e-6)
    assert figures["tap4_pct"] == pytest.approx(0.02, rel=1e-6)
    assert figures["worst_pct"] == pytest.approx(0.10, rel=1e-6)


def test_post_compliance_factor_of_two(tmp_path):
    write_run(tmp_path, (1e-3,) * 4)
    single = post_compliance(tmp_path, {"t0": START})["worst_pct"]
    write_run(tmp_path, (2e-3,) * 4)
    double = post_compliance(tmp_path, {"t0": START})["worst_pct"]
    assert double == pytest.approx(2 * single, rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "columns", "words", "no_start"])
def test_post_compliance_fails(tmp_path, case):
    write_run(tmp_path, (1e-3,) * 4)
    path = tmp_path / "compliance.txt"
    figures = {"t0": START}
    if case == "missing":
        path.unlink()
    elif case == "columns":
        data = np.loadtxt(path)
        np.savetxt(path, data[:, :5])
    elif case == "words":
        path.write_text("time v(out) tap1 tap2 tap3 tap4\nno numbers here\n")
    elif case == "no_start":
        figures = {}
    with pytest.raises(BenchError):
        post_compliance(tmp_path, figures)
