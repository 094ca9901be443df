import math

import numpy as np
import pytest

from faltrim.measure import MeasureError, latest_settling, settling_time
from faltrim.run import BenchError, post_wake

START = 5e-6
END = 45e-6
T99 = math.log(100)
FINALS = (0.456, 0.785, 0.290)
TAUS = (0.3e-6, 0.6e-6, 1e-6)


def line(time, final, tau, initial=0.0, start=START):
    return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))


def write_run(folder, lines, time):
    current = line(time, 10e-6, 0.4e-6)
    np.savetxt(folder / "current.txt", np.column_stack([time, current]))
    np.savetxt(folder / "lines.txt", np.column_stack([time, *lines]))


@pytest.fixture
def time():
    return np.linspace(0, END, 4501)


# MEASURE

def test_voltage_settles_with_its_own_floor(time):
    seconds, final = settling_time(time, line(time, 0.29, 1e-6), START, floor=0.05)
    assert seconds == pytest.approx(T99 * 1e-6, rel=0.01)
    assert final == pytest.approx(0.29, rel=1e-6)


def test_voltage_at_zero_reads_whole_record(time):
    seconds, final = settling_time(time, np.full_like(time, 0.004), START, floor=0.05)
    assert seconds == pytest.approx(END - START)


def test_latest_settling_is_the_slowest(time):
    values = [line(time, final, tau) for final, tau in zip(FINALS, TAUS)]
    latest, each = latest_settling(time, values, START)
    assert latest == pytest.approx(T99 * 1e-6, rel=0.01)
    assert [seconds for seconds, _ in each] == pytest.approx([T99 * tau for tau in TAUS], rel=0.01)


def test_latest_settling_fails_on_no_record(time):
    with pytest.raises(MeasureError):
        latest_settling(time, [], START)


# POST FUNCTION

def test_post_wake_known_answer(tmp_path, time):
    write_run(tmp_path, [line(time, final, tau) for final, tau in zip(FINALS, TAUS)], time)
    figures = post_wake(tmp_path, {"t0": START})
    assert figures["lines_t99_us"] == pytest.approx(T99, rel=0.01)
    assert figures["vbn_t99_us"] == pytest.approx(0.3 * T99, rel=0.01)
    assert figures["vcp_final"] == pytest.approx(0.290, rel=1e-6)
    assert figures["t99_us"] == pytest.approx(0.4 * T99, rel=0.01)


def test_post_wake_factor_of_two(tmp_path, time):
    write_run(tmp_path, [line(time, final, tau) for final, tau in zip(FINALS, TAUS)], time)
    fast = post_wake(tmp_path, {"t0": START})["lines_t99_us"]
    write_run(tmp_path, [line(time, final, 2 * tau) for final, tau in zip(FINALS, TAUS)], time)
    slow = post_wake(tmp_path, {"t0": START})["lines_t99_us"]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_post_wake_from_above_and_below(tmp_path, time):
    # vcn overshoots to twice its final value and settles from above, vcp rises from vss.
    below = [line(time, 0.456, 0.3e-6), line(time, 0.785, 2e-6), line(time, 0.29, 1e-6)]
    above = [line(time, 0.456, 0.3e-6), line(time, 0.785, 2e-6, initial=1.57), line(time, 0.29, 1e-6)]
    write_run(tmp_path, below, time)
    rising = post_wake(tmp_path, {"t0": START})
    write_run(tmp_path, above, time)
    falling = post_wake(tmp_path, {"t0": START})
    assert rising["lines_t99_us"] == pytest.approx(2 * T99, rel=0.01)
    assert falling["lines_t99_us"] == pytest.approx(rising["lines_t99_us"], rel=0.01)


def test_post_wake_wrong_sign_fails(tmp_path, time):
    write_run(tmp_path, [line(time, 0.456, 0.3e-6), -line(time, 0.785, 0.6e-6), line(time, 0.29, 1e-6)], time)
    with pytest.raises(MeasureError):
        post_wake(tmp_path, {"t0": START})


def test_post_wake_line_at_zero_reads_whole_record(tmp_path, time, capsys):
    write_run(tmp_path, [line(time, 0.456, 0.3e-6), line(time, 0.785, 0.6e-6), np.zeros_like(time)], time)
    figures = post_wake(tmp_path, {"t0": START})
    assert figures["lines_t99_us"] == pytest.approx((END - START) * 1e6)
    assert "vcp rests at zero" in capsys.readouterr().err


def test_post_wake_line_never_settles(tmp_path, time):
    drifting = 0.2 + 0.01 * time / 1e-6
    write_run(tmp_path, [line(time, 0.456, 0.3e-6), line(time, 0.785, 0.6e-6), drifting], time)
    with pytest.raises(MeasureError):
        post_wake(tmp_path, {"t0": START})


def test_post_wake_dead_core_reads_whole_record_for_the_lines(tmp_path, time, capsys):
    drifting = 0.2 + 0.01 * time / 1e-6
    np.savetxt(tmp_path / "current.txt", np.column_stack([time, np.full_like(time, 1e-11)]))
    np.savetxt(tmp_path / "lines.txt", np.column_stack([time, drifting, drifting, drifting]))
    figures = post_wake(tmp_path, {"t0": START})
    assert figures["t99_us"] == pytest.approx((END - START) * 1e6)
    assert figures["lines_t99_us"] == pytest.approx((END - START) * 1e6)
    assert "the core rests at zero" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["missing", "columns", "words", "nan", "no_start"])
def test_post_wake_fails(tmp_path, time, case):
    write_run(tmp_path, [line(time, final, tau) for final, tau in zip(FINALS, TAUS)], time)
    figures = {"t0": START}
    path = tmp_path / "lines.txt"
    if case == "missing":
        path.unlink()
    elif case == "columns":
        np.savetxt(path, np.column_stack([time, line(time, 0.456, 0.3e-6), line(time, 0.785, 0.6e-6)]))
    elif case == "words":
        path.write_text("time v(vbn) v(vcn) v(vcp)\nnot a number at all\n")
    elif case == "nan":
        rows = path.read_text().splitlines()
        rows[100] = "4.4e-06 nan 0.785 0.29"
        path.write_text("\n".join(rows) + "\n")
    elif case == "no_start":
        figures = {}
    with pytest.raises((BenchError, MeasureError)):
        post_wake(tmp_path, figures)
