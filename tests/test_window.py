import pytest

from faltrim.window import header_at, largest_output, WindowError

STEPS = (0.05, 0.075, 0.1, 0.125)


def test_crossing_interpolated():
    assert largest_output(STEPS, [0.5, 0.8, 1.2, 2.0]) == pytest.approx(4 * 0.0875)


def test_factor_of_two_in_the_step_shows():
    doubled = [2 * step for step in STEPS]
    assert largest_output(doubled, [0.5, 0.8, 1.2, 2.0]) == pytest.approx(2 * 4 * 0.0875)


def test_all_under_and_all_over():
    assert largest_output(STEPS, [0.1, 0.2, 0.3, 0.4]) == pytest.approx(0.5)
    assert largest_output(STEPS, [1.1, 1.2, 1.3, 1.4]) == 0.0


def test_first_crossing_counts():
    assert largest_output(STEPS, [0.5, 1.5, 0.9, 2.0]) == pytest.approx(4 * 0.0625)


@pytest.mark.parametrize(
    "steps, errors",
    [
        (STEPS, [0.5, 0.8, 1.2]),
        (STEPS[::-1], [0.5, 0.8, 1.2, 2.0]),
        (STEPS, [0.5, float("nan"), 1.2, 2.0]),
        ((0.05,), (0.5,)),
        ((-0.05, 0.05), (0.5, 2.0)),
    ],
)
def test_garbled_sweep_fails(steps, errors):
    with pytest.raises(ValueError):
        largest_output(steps, errors)


def test_header_temperature():
    text = "* tt\n.temp 27\n.param vdd=1.98\n"
    assert ".temp 85" in header_at(text, 85)
    assert ".param vdd=1.98" in header_at(text, 85)
    with pytest.raises(WindowError):
        header_at("* tt\n.param vdd=1.8\n", 85)
