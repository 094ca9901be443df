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

PHASES = {
    "positive_sample_end": 0.98e-6,
    "positive_amplify_start": 1.0e-6,
    "positive_amplify_end": 1.99e-6,
    "negative_sample_end": 2.98e-6,
    "negative_amplify_start": 3.0e-6,
    "negative_amplify_end": 3.99e-6,
}


def stage_record(taus, gains, offset=2e-3, half_step=10e-3):
    """A record of four stages over a positive and a negative cycle, as the deck writes it."""
    time = np.linspace(0, 4e-6, 8001)
    sign = np.where(time < 1.5e-6, 1.0, -1.0)
    columns = [time]
    for tau, gain in zip(taus, gains):
        stage_input = 2 * half_step * sign
        stage_output = np.full_like(time, offset)
        for start, level in ((1e-6, 2 * half_step), (3e-6, -2 * half_step)):
            phase = (time >= start) & (time < start + 1e-6)
            stage_output[phase] = offset + gain * level * (1 - np.exp(-(time[phase] - start) / tau))
        columns += [stage_input, stage_output]
    return np.column_stack(columns)


def test_post_stage(tmp_path):
    taus = [30e-9, 31e-9, 30e-9, 29e-9]
    gains = [3.9, 4.0, 4.02, 3.99]
    np.savetxt(tmp_path / "stage.txt", stage_record(taus, gains))
    figures = post_stage(tmp_path, dict(PHASES))
    for stage, (tau, gain) in enumerate(zip(taus, gains), start=1):
        assert figures[f"tau_{stage}_ns"] == pytest.approx(tau * 1e9, rel=0.005)
        assert figures[f"gain_{stage}"] == pytest.approx(gain, rel=1e-6)
    assert figures["tau_spread_pct"] == pytest.approx(100 * 2 / 29, rel=0.01)
    assert figures["gain_err_pct"] == pytest.approx(2.5, rel=1e-4)
    assert POST["stage"] is post_stage


def test_post_stage_inverted_output(tmp_path):
    np.savetxt(tmp_path / "stage.txt", stage_record([30e-9] * 4, [4.0, 4.0, -4.0, 4.0]))
    figures = post_stage(tmp_path, dict(PHASES))
    assert figures["gain_3"] == pytest.approx(-4.0, rel=1e-6)
    assert figures["gain_err_pct"] == pytest.approx(200.0, rel=1e-6)


def test_post_stage_fails(tmp_path):
    with pytest.raises(BenchError):
        post_stage(tmp_path, dict(PHASES))
    record = stage_record([30e-9] * 4, [4.0] * 4)
    np.savetxt(tmp_path / "stage.txt", record)
    phases = dict(PHASES)
    del phases["negative_amplify_end"]
    with pytest.raises(BenchError):
        post_stage(tmp_path, phases)
    np.savetxt(tmp_path / "stage.txt", record[:, :7])
    with pytest.raises(BenchError):
        post_stage(tmp_path, dict(PHASES))
    (tmp_path / "stage.txt").write_text("simulation interrupted\n")
    with pytest.raises(BenchError):
        post_stage(tmp_path, dict(PHASES))
    slow = stage_record([30e-9, 30e-9, 200e-9, 30e-9], [4.0] * 4)
    np.savetxt(tmp_path / "stage.txt", slow)
    with pytest.raises(MeasureError):
        post_stage(tmp_path, dict(PHASES))
