import numpy as np
import pytest

from faltrim.measure import (
    MeasureError,
    settling_constant,
    stage_figures,
    stage_gain,
    stage_gain_error,
    value_at,
)
from faltrim.run import POST, BenchError, post_stage

TAU = 30e-9
START = 1e-6
END = 1.99e-6
STEP = 80e-3


def amplify_phase(tau=TAU, step=STEP, offset=0.0, end=END, points=3000):
    """An amplify phase with a clock kick at its start, then a single-pole rise to step."""
    time = np.linspace(0, end + 5e-9, points)
    after = np.clip(time - START, 0, None)
    value = np.where(time < START, offset, offset + step * (1 - np.exp(-after / tau)))
    kick = np.where((time >= START) & (time < START + 2e-9), -0.05 * step, 0.0)
    return time, value + kick


# TIME CONSTANT

def test_tau_of_exponential():
    time, value = amplify_phase()
    assert settling_constant(time, value, START, END) == pytest.approx(TAU, rel=0.005)


def test_tau_factor_of_two():
    time, value = amplify_phase(tau=2 * TAU)
    assert settling_constant(time, value, START, END) == pytest.approx(2 * TAU, rel=0.005)


def test_tau_of_falling_step_with_offset():
    time, value = amplify_phase(step=-STEP, offset=3e-3)
    assert settling_constant(time, value, START, END) == pytest.approx(TAU, rel=0.005)


def test_tau_ignores_what_lies_outside_the_phase():
    time, value = amplify_phase()
    value = np.where(time > END, value + 0.5, value)
    assert settling_constant(time, value, START, END) == pytest.approx(TAU, rel=0.005)


@pytest.mark.parametrize(
    "case",
    ["flat", "short_phase", "ringing", "ramp", "nan", "lengths", "backwards", "outside", "reversed", "sparse"],
)
def test_tau_fails(case):
    time, value = amplify_phase()
    start, end = START, END
    if case == "flat":
        value = np.full_like(time, 0.1)
    elif case == "short_phase":
        end = START + 8 * TAU
    elif case == "ringing":
        after = np.clip(time - START, 0, None)
        value = np.where(time < START, 0, STEP * (1 - np.exp(-after / 300e-9) * np.cos(after / 20e-9)))
    elif case == "ramp":
        value = np.where(time < START, 0, np.minimum((time - START) / 150e-9, 1.0) * STEP)
    elif case == "nan":
        value[1600] = np.nan
    elif case == "lengths":
        value = value[:-1]
    elif case == "backwards":
        time = time[::-1]
    elif case == "outside":
        end = time[-1] + 1e-6
    elif case == "reversed":
        start, end = END, START
    elif case == "sparse":
        time, value = amplify_phase(points=100)
    with pytest.raises(MeasureError):
        settling_constant(time, value, start, end)


def test_value_at_takes_no_later_sample():
    time = np.linspace(0, 1e-6, 101)
    assert value_at(time, 2 * time, 0.5e-6) == pytest.approx(1.0e-6)
    assert value_at(time, 2 * time, 0.509e-6) == pytest.approx(1.0e-6)
    with pytest.raises(MeasureError):
        value_at(time, 2 * time, 1.1e-6)
    with pytest.raises(MeasureError):
        value_at(time, 2 * time, -1e-9)


# GAIN

def test_gain_cancels_offset():
    offset = 7e-3
    gain = stage_gain(10e-3, -10e-3, 40e-3 + offset, -40e-3 + offset)
    assert gain == pytest.approx(4.0)
    assert stage_gain_error(gain) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_catches_sign_and_factor():
    assert stage_gain_error(stage_gain(10e-3, -10e-3, -40e-3, 40e-3)) == pytest.approx(200.0)
    assert stage_gain_error(stage_gain(10e-3, -10e-3, 20e-3, -20e-3)) == pytest.approx(50.0)
    assert stage_gain_error(3.96) == pytest.approx(1.0)
    assert stage_gain_error(4.04) == pytest.approx(1.0)


def test_gain_fails():
    with pytest.raises(MeasureError):
        stage_gain(10e-3, 10e-3, 40e-3, -40e-3)
    with pytest.raises(MeasureError):
        stage_gain(10e-3, -10e-3, float("nan"), -40e-3)
    with pytest.raises(MeasureError):
        stage_gain_error(float("inf"))


# FOUR STAGES

@pytest.mark.parametrize("order", [1, -1])
def test_stage_figures_worst_in_both_orders(order):
    taus = [30e-9, 30e-9, 31.5e-9, 33e-9][::order]
    gains = [4.0, 3.96, 4.02, 3.99][::order]
    spread, worst, errors = stage_figures(taus, gains)
    assert spread == pytest.approx(10.0)
    assert worst == pytest.approx(1.0)
    assert errors == pytest.approx([0.0, 1.0, 0.5, 0.25][::order])


def test_stage_figures_fail():
    with pytest.raises(MeasureError):
        stage_figures([30e-9, 0.0, 30e-9, 30e-9], [4, 4, 4, 4])
    with pytest.raises(MeasureError):
        stage_figures([30e-9, -30e-9, 30e-9, 30e-9], [4, 4, 4, 4])
    with pytest.raises(MeasureError):
        stage_figures([30e-9, 30e-9, 30e-9], [4, 4, 4, 4])
    with pytest.raises(MeasureError):
        stage_figures([30e-9], [4])
    with pytest.raises(MeasureError):
        stage_figures([30e-9, float("nan"), 30e-9, 30e-9], [4, 4, 4, 4])


# POST FUNCTION

CYCLES = (("small_positive", 1), ("small_negative", -1), ("large_positive", 2.5), ("large_negative", -2.5))
PERIOD = 1e-6


def phases():
    """The instants that the deck prints for its four measured cycles."""
    figures = {}
    for index, (cycle, _) in enumerate(CYCLES):
        start = (index + 1) * PERIOD
        figures[f"{cycle}_sample_end"] = start + 0.48e-6
        figures[f"{cycle}_amplify_start"] = start + 0.5e-6
        figures[f"{cycle}_amplify_end"] = start + 0.99e-6
    return figures


def stage_record(taus, gains, large_gains=None, offset=2e-3, half_step=10e-3):
    """A record of four stages over the four measured cycles, as the deck writes it."""
    large_gains = large_gains or gains
    time = np.linspace(0, (len(CYCLES) + 1) * PERIOD, 10001)
    columns = [time]
    for tau, gain, large_gain in zip(taus, gains, large_gains):
        stage_input = np.zeros_like(time)
        stage_output = np.full_like(time, offset)
        for index, (cycle, scale) in enumerate(CYCLES):
            start = (index + 1) * PERIOD
            level = 2 * half_step * scale
            stage_input[(time >= start) & (time < start + PERIOD)] = level
            amplify = (time >= start + 0.5e-6) & (time < start + PERIOD)
            slope = large_gain if cycle.startswith("large") else gain
            settled = slope * level * (1 - np.exp(-(time[amplify] - start - 0.5e-6) / tau))
            stage_output[amplify] = offset + settled
        columns += [stage_input, stage_output]
    return np.column_stack(columns)


def write_log(folder, temperatures):
    lines = [f"Doing analysis at TEMP = {value:.6f} and TNOM = 27.000000" for value in temperatures]
    (folder / "stage.log").write_text("\n".join(lines) + "\n")


def test_post_stage(tmp_path):
    taus = [30e-9, 31e-9, 30e-9, 29e-9]
    gains = [3.9, 4.0, 4.02, 3.99]
    large_gains = [3.96, 3.98, 4.0, 3.92]
    np.savetxt(tmp_path / "stage.txt", stage_record(taus, gains, large_gains))
    write_log(tmp_path, [27])
    figures = post_stage(tmp_path, {**phases(), "compare_27": 0})
    for stage, (tau, gain, large_gain) in enumerate(zip(taus, gains, large_gains), start=1):
        assert figures[f"tau_{stage}_ns"] == pytest.approx(tau * 1e9, rel=0.005)
        assert figures[f"gain_{stage}"] == pytest.approx(gain, rel=1e-6)
        assert figures[f"swing_gain_{stage}"] == pytest.approx(large_gain, rel=1e-6)
    assert figures["tau_spread_pct"] == pytest.approx(100 * 2 / 29, rel=0.01)
    assert figures["gain_err_pct"] == pytest.approx(2.5, rel=1e-4)
    assert figures["swing_gain_err_pct"] == pytest.approx(2.0, rel=1e-4)
    assert "tau_drift_pct" not in figures
    assert POST["stage"] is post_stage


@pytest.mark.parametrize("order", [1, -1])
def test_post_stage_drift_from_27(tmp_path, order):
    taus = [30e-9, 31e-9, 30e-9, 29e-9]
    reference = [30e-9, 31e-9, 40e-9, 29e-9]
    hot, cold = (taus, reference)[::order]
    np.savetxt(tmp_path / "stage.txt", stage_record(hot, [4.0] * 4))
    np.savetxt(tmp_path / "stage_27.txt", stage_record(cold, [4.0] * 4))
    write_log(tmp_path, [85, 27])
    figures = post_stage(tmp_path, {**phases(), "compare_27": 1})
    expected = 100 * (hot[2] / cold[2] - 1)
    assert figures["tau_drift_3_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["tau_drift_pct"] == pytest.approx(abs(expected), rel=0.01)
    assert figures["tau_27_3_ns"] == pytest.approx(cold[2] * 1e9, rel=0.005)
    assert figures["temperature"] == 85


def test_post_stage_drift_factor_of_two(tmp_path):
    np.savetxt(tmp_path / "stage.txt", stage_record([44e-9] * 4, [4.0] * 4))
    np.savetxt(tmp_path / "stage_27.txt", stage_record([22e-9] * 4, [4.0] * 4))
    write_log(tmp_path, [0, 27])
    figures = post_stage(tmp_path, {**phases(), "compare_27": 1})
    assert figures["tau_drift_pct"] == pytest.approx(100.0, rel=0.01)


def test_post_stage_inverted_output(tmp_path):
    np.savetxt(tmp_path / "stage.txt", stage_record([30e-9] * 4, [4.0, 4.0, -4.0, 4.0]))
    write_log(tmp_path, [27])
    figures = post_stage(tmp_path, {**phases(), "compare_27": 0})
    assert figures["gain_3"] == pytest.approx(-4.0, rel=1e-6)
    assert figures["gain_err_pct"] == pytest.approx(200.0, rel=1e-6)
    assert figures["swing_gain_err_pct"] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("case", ["no_log", "missing_phase", "columns", "no_reference", "wrong_temperature", "one_analysis"])
def test_post_stage_fails(tmp_path, case):
    record = stage_record([30e-9] * 4, [4.0] * 4)
    np.savetxt(tmp_path / "stage.txt", record)
    figures = {**phases(), "compare_27": 1}
    temperatures = [85, 27]
    if case != "no_reference":
        np.savetxt(tmp_path / "stage_27.txt", record)
    if case == "missing_phase":
        del figures["large_negative_amplify_end"]
    elif case == "columns":
        np.savetxt(tmp_path / "stage.txt", record[:, :7])
    elif case == "wrong_temperature":
        temperatures = [85, 85]
    elif case == "one_analysis":
        temperatures = [85]
    if case != "no_log":
        write_log(tmp_path, temperatures)
    with pytest.raises((BenchError, MeasureError, OSError)):
        post_stage(tmp_path, figures)
