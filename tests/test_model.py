import shutil

import numpy as np
import pytest

from faltrim import model
from faltrim.model import ModelError

from conftest import needs_ngspice

needs_openvaf = pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf is not installed")

# A unit with known EKV parameters, and an array of known conductances
UNIT = (0.47, 1.62, 3.1e-7)
SIDE2 = (0.43, 1.35, 1.6e-7)
MAIN = 4 / 56.2e3
SHUNTS = [1 / (56.2e3 * 2 ** (5 - bit)) for bit in range(6)]


def known_array():
    return [model.array_resistance(MAIN, SHUNTS, code) for code in range(64)]


# EKV

def test_vsg_and_current_are_inverse():
    currents = np.geomspace(1e-8, 1e-5, 20)
    vsg = model.ekv_vsg(currents, *UNIT, 27)
    assert np.allclose(model.ekv_current(vsg, *UNIT, 27), currents, rtol=1e-9)


def test_gm_is_the_slope_of_the_current():
    current = 1.25e-6
    vsg = model.ekv_vsg(current, *UNIT, 27)
    step = 1e-6
    slope = (model.ekv_current(vsg + step, *UNIT, 27) - model.ekv_current(vsg - step, *UNIT, 27)) / (2 * step)
    assert model.ekv_gm(current, UNIT[1], UNIT[2], 27) == pytest.approx(slope, rel=1e-5)


def test_weak_inversion_gm_over_id_is_one_over_n_ut():
    current = 1e-15
    expected = 1 / (UNIT[1] * model.thermal_voltage(27))
    assert model.ekv_gm(current, UNIT[1], UNIT[2], 27) / current == pytest.approx(expected, rel=1e-4)


# FITS

def test_ekv_fit_recovers_a_known_unit():
    currents = np.geomspace(0.1e-6, 3e-6, 40)
    vsg = model.ekv_vsg(currents, *UNIT, 85)
    threshold, slope, specific, worst = model.fit_ekv(vsg, currents, 85)
    assert threshold == pytest.approx(UNIT[0], abs=1e-5)
    assert slope == pytest.approx(UNIT[1], rel=1e-4)
    assert specific == pytest.approx(UNIT[2], rel=1e-3)
    assert worst < 1e-7


def test_ekv_fit_sees_a_current_read_twice_too_large():
    currents = np.geomspace(0.1e-6, 3e-6, 40)
    vsg = model.ekv_vsg(currents, *UNIT, 27)
    _, _, specific, _ = model.fit_ekv(vsg, 2 * currents, 27)
    assert specific == pytest.approx(2 * UNIT[2], rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "uneven"])
def test_ekv_fit_refuses_a_garbled_sweep(garble):
    currents = np.geomspace(0.1e-6, 3e-6, 10)
    vsg = model.ekv_vsg(currents, *UNIT, 27)
    if garble == "nan":
        vsg[3] = np.nan
    elif garble == "negative":
        currents[4] = -currents[4]
    elif garble == "short":
        vsg, currents = vsg[:3], currents[:3]
    else:
        currents = currents[:-1]
    with pytest.raises(ModelError):
        model.fit_ekv(vsg, currents, 27)


def test_array_fit_recovers_known_conductances():
    main, shunts, worst = model.fit_array(known_array())
    assert main == pytest.approx(MAIN, rel=1e-9)
    assert shunts == pytest.approx(SHUNTS, rel=1e-7)
    assert worst < 1e-9


def test_array_fit_shows_two_readings_swapped():
    readings = known_array()
    readings[20], readings[40] = readings[40], readings[20]
    _, _, worst = model.fit_array(readings)
    assert worst > model.WORST_ARRAY_RESIDUAL


@pytest.mark.parametrize("garble", ["missing", "nan", "negative"])
def test_array_fit_refuses_a_garbled_table(garble):
    readings = known_array()
    if garble == "missing":
        readings = readings[:63]
    elif garble == "nan":
        readings[10] = float("nan")
    else:
        readings[5] = -readings[5]
    with pytest.raises(ModelError):
        model.fit_array(readings)


def test_leakage_is_what_the_body_law_leaves_at_code_0():
    leak = {0: -1e-12, 85: 4e-11}
    warm = {}
    for celsius, value in leak.items():
        factor = model.body_factor(celsius)
        warm[celsius] = [1 / (MAIN / factor + 63 * value), factor / (MAIN + sum(SHUNTS))]
    leakage, worst = model.fit_leakage(MAIN, SHUNTS, warm)
    assert leakage == pytest.approx([-1e-12, 0.0, 4e-11], rel=1e-6, abs=1e-20)
    assert worst < 1e-12


def test_leakage_needs_both_warm_readings():
    with pytest.raises(ModelError):
        model.fit_leakage(MAIN, SHUNTS, {0: [1e4, 9e3]})
    with pytest.raises(ModelError):
        model.fit_leakage(MAIN, SHUNTS, {0: [1e4, 9e3], 85: [float("nan"), 9e3]})


def test_temperature_polynomial_is_exact_for_a_quadratic():
    law = (1.6, -2e-3, 5e-6)
    values = [law[0] + law[1] * (t - 27) + law[2] * (t - 27) ** 2 for t in model.TEMPERATURES]
    assert model.temperature_polynomial(values) == pytest.approx(law, rel=1e-9, abs=1e-15)


def test_temperature_polynomial_needs_every_temperature():
    with pytest.raises(ModelError):
        model.temperature_polynomial([1.0, 2.0])


# CORE

def test_core_solve_finds_the_current_that_set_r():
    current = 10e-6
    drop = model.ekv_vsg(current / 8, *UNIT, 27) - model.ekv_vsg(current / 32, *SIDE2, 27)
    assert model.solve_core(drop / current, UNIT, SIDE2, 27) == pytest.approx(current, rel=1e-9)


def test_core_offset_adds_to_the_drop():
    current = 10e-6
    drop = model.ekv_vsg(current / 8, *UNIT, 27) - model.ekv_vsg(current / 32, *SIDE2, 27)
    solved = model.solve_core((drop + 1e-3) / current, UNIT, SIDE2, 27, offset=1e-3)
    assert solved == pytest.approx(current, rel=1e-9)


def test_fewer_m2_units_lower_the_core_current():
    resistance = 11240.0
    full = model.solve_core(resistance, UNIT, UNIT, 27, k=4)
    short = model.solve_core(resistance, UNIT, UNIT, 27, k=3.5)
    assert 0.85 < short / full < 0.95


def test_side_fits_keep_the_core_range():
    currents = np.arange(4e-6, 24.01e-6, 0.5e-6)
    side1 = (model.ekv_vsg(currents / 8, *UNIT, 27), currents / 8)
    side2 = (model.ekv_vsg(currents / 32, *SIDE2, 27), currents / 32)
    fits, (low, high) = model.fit_sides(side1, side2, (14049.0, 9417.0), 27)
    assert 4e-6 < low < high < 24e-6
    assert fits[0][:3] == pytest.approx(UNIT, rel=1e-3)
    assert fits[1][:3] == pytest.approx(SIDE2, rel=1e-3)


# COMPARISON

def test_worst_error_takes_the_largest_either_way():
    transistors = [10.0, 20.0, 30.0]
    assert model.worst_error([10.1, 20.0, 29.4], transistors)[:2] == (pytest.approx(2.0), 2)
    assert model.worst_error([9.4, 20.0, 30.3], transistors)[:2] == (pytest.approx(6.0), 0)


def test_a_reading_twice_too_large_fails_the_agreement():
    transistors = np.linspace(30e-6, 50e-6, 64)
    error, code, _ = model.worst_error(transistors, np.where(np.arange(64) == 17, 2 * transistors, transistors))
    assert code == 17 and error == pytest.approx(50.0)


def test_a_reading_of_the_wrong_sign_is_refused():
    transistors = np.linspace(30e-6, 50e-6, 64)
    with pytest.raises(ModelError):
        model.worst_error(transistors, np.where(np.arange(64) == 3, -transistors, transistors))


def test_readings_of_unequal_length_are_refused():
    with pytest.raises(ModelError):
        model.worst_error([1.0, 2.0], [1.0])


# MODEL LOG

def model_log(drop=None, temperatures=(27, 0, 27, 85), value="4.0e-05"):
    lines = [f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000" for t in temperatures]
    lines += [f"tap_{code} = {value}" for code in range(64) if code != drop]
    for t in model.TEMPERATURES:
        lines += [f"gm_{t} = 200.0", f"trimmed_tap_{t} = 4.0e-05"]
    return lines


def test_model_log_is_read():
    taps, gm = model.read_model_log(model_log(), 27)
    assert taps.shape == (64,) and gm[85] == (pytest.approx(200e-6), pytest.approx(40e-6))


@pytest.mark.parametrize(
    "lines",
    [
        model_log(drop=40),
        model_log(temperatures=(27, 0, 27)),
        model_log(temperatures=(0, 0, 27, 85)),
        model_log(value="nan"),
        model_log(value="-4.0e-05"),
        model_log() + ["Error: no such vector tap_3"],
        [],
    ],
    ids=["missing code", "missing analysis", "wrong temperature", "nan", "negative", "error line", "empty"],
)
def test_garbled_model_log_is_refused(lines):
    with pytest.raises(ModelError):
        model.read_model_log(lines, 27)


def test_header_without_temperature_is_refused():
    with pytest.raises(ModelError):
        model.header_conditions(".param vdd=1.8\n")
    assert model.header_conditions(".temp 27\n.param vdd=1.62\n") == (27.0, 1.62)


def test_analysis_at_another_temperature_is_refused():
    with pytest.raises(ModelError):
        model.check_temperature(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"], 85)
    with pytest.raises(ModelError):
        model.check_temperature(["no analysis"], 27)


# VERILOG-A AGAINST ITS EQUATIONS

def known_parameters():
    parameters = {"k": 4, "m1": 8, "pairunits": 16, "tfit": 27, "vfit": 1.8, "ksupply": 0.01, "gmain": MAIN}
    parameters.update({"leak_0": 0.0, "leak_1": 1e-11, "leak_2": 2e-13})
    parameters.update({f"gshunt{bit}": shunt for bit, shunt in enumerate(SHUNTS)})
    laws = {
        "vt1": UNIT[0], "n1": UNIT[1], "lnis1": np.log(UNIT[2]),
        "vt2": SIDE2[0], "n2": SIDE2[1], "lnis2": np.log(SIDE2[2]),
        "np": 1.5, "lnisp": np.log(3.6e-7), "slope": -0.02, "tail": 0.99,
        "gain1": 1.001, "gain2": 0.999, "gain3": 1.0, "gain4": 1.0,
    }
    for name, value in laws.items():
        parameters[f"{name}_0"] = value
        parameters[f"{name}_1"] = 0.0
        parameters[f"{name}_2"] = 0.0
    return parameters


@needs_ngspice
@needs_openvaf
def test_verilog_a_model_solves_its_equations(tmp_path):
    parameters = known_parameters()
    osdi = model.compile_model(tmp_path)
    taps, gm = model.run_model(parameters, osdi, tmp_path, 1.8, 27, 32)
    for code in (0, 21, 32, 63):
        resistance = model.array_resistance(MAIN, SHUNTS, code)
        current = model.solve_core(resistance, UNIT, SIDE2, 27)
        expected = 4 * 1.001 * (1 - 0.02 * (current / 10e-6 - 1)) * current
        assert taps[code] == pytest.approx(expected, rel=1e-5)
    # at 85 C the array's body warms, the open switches leak and the pair's share sets gm
    leakage = 1e-11 * 58 + 2e-13 * 58 ** 2
    resistance = 1 / (1 / (model.array_resistance(MAIN, SHUNTS, 32) * model.body_factor(85)) + 31 * leakage)
    current = model.solve_core(resistance, UNIT, SIDE2, 85)
    tap = 4 * 1.001 * (1 - 0.02 * (current / 10e-6 - 1)) * current
    share = 0.99 * tap / 32
    assert gm[85][1] == pytest.approx(tap, rel=1e-5)
    assert gm[85][0] == pytest.approx(16 * model.ekv_gm(share, 1.5, 3.6e-7, 85), rel=1e-5)


@needs_ngspice
@needs_openvaf
def test_verilog_a_model_follows_the_supply(tmp_path):
    parameters = known_parameters()
    parameters["slope_0"] = 0.0
    osdi = model.compile_model(tmp_path)
    low, _ = model.run_model(parameters, osdi, tmp_path, 1.62, 27, 32)
    nominal, _ = model.run_model(parameters, osdi, tmp_path, 1.8, 27, 32)
    assert low[32] / nominal[32] == pytest.approx(1 - 0.01 * 0.18, rel=1e-5)


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(ModelError):
        model.compile_model(tmp_path)


@needs_ngspice
def test_missing_osdi_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.run_model(known_parameters(), tmp_path / "absent.osdi", tmp_path, 1.8, 27, 32)


# M2 SIDE SWEEP
class SweepSession:
    """Answers dc sweeps of vgb with an exponential side current, and logs the commands."""

    def __init__(self, supply):
        self.supply, self.commands, self.values = supply, [], {}

    def command(self, line):
        self.commands.append(line)
        _, _, start, stop, step = line.split()
        gate = np.arange(float(start), float(stop) + float(step) / 2, float(step))
        vsg = self.supply - gate
        self.values = {"v-sweep": gate, "vdb#branch": 1e-7 * np.exp((vsg - 0.45) / 0.05)}
        return ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]

    def vector(self, name):
        return self.values[name]


def test_side2_sweep_keeps_every_point_of_the_whole_grid():
    first, last, fine, coarse = model.SIDE2_VSG
    session = SweepSession(1.8)
    session.command(f"dc vgb {1.8 - first} {1.8 - last} {-fine}")
    whole = 1.8 - session.values["v-sweep"], session.values["vdb#branch"]
    wanted = np.round(whole[0][(whole[1] >= 3.6e-6) & (whole[1] <= 26.4e-6)], 6)

    session = SweepSession(1.8)
    vsg, current = model.sweep_side2(session, 1.8, 27, 3.6e-6, 26.4e-6)
    kept = np.round(vsg[(current >= 3.6e-6) & (current <= 26.4e-6)], 6)
    assert wanted.size > 10 and np.array_equal(kept, wanted)
    assert len(session.commands) == 2 and len(vsg) < (last - first) / fine / 2


def test_side2_sweep_refuses_a_side_with_no_current_in_range():
    with pytest.raises(model.ModelError):
        model.sweep_side2(SweepSession(1.8), 1.8, 27, 1.0, 2.0)
