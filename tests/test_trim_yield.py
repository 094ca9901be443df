import numpy as np
import pytest

from faltrim import model, spreads, trim_yield
from faltrim.trim import R_TARGET_OHM, trim_search
from faltrim.trim_yield import YieldError

MAIN = 4 / 56.2e3
SHUNTS = [1 / (56.2e3 * 2 ** (5 - bit)) for bit in range(6)]


def spread(**changes):
    values = {quantity: (0.0, 0.0) for quantity in spreads.QUANTITIES}
    values.update(changes)
    return values


# DIES

def test_dies_take_the_spread_mean_in_the_models_units():
    dies = trim_yield.draw_dies(spread(core_offset_mv=(0.5, 0.0), copy_pct=(-0.2, 0.0), unit_r_pct=(1.0, 0.0)), 3, np.random.default_rng(0))
    assert dies["offset"] == pytest.approx([0.5e-3] * 3)
    assert dies["copy"] == pytest.approx([-0.002] * 3)
    assert dies["rmain"] == pytest.approx([0.01] * 3)
    assert dies["rshunt0"] == pytest.approx([0.01] * 3)


def test_series_units_average_their_errors():
    dies = trim_yield.draw_dies(spread(unit_r_pct=(0.0, 1.0)), 20000, np.random.default_rng(0))
    # one unit in shunt 5, 32 in shunt 0
    assert np.std(dies["rshunt5"]) == pytest.approx(0.01, rel=0.03)
    assert np.std(dies["rshunt0"]) == pytest.approx(0.01 / np.sqrt(32), rel=0.03)
    assert np.std(dies["rmain"]) == pytest.approx(0.01 / 2, rel=0.03)


# TRIM

class FakeBatch:
    """Dies whose R follows the array's equation with a die's own main-group error."""

    def __init__(self, errors):
        self.errors = errors
        self.codes = {die: 0 for die in range(len(errors))}
        self.operations = 0

    def set_codes(self, codes):
        self.codes.update(codes)

    def operate(self, celsius, supply):
        self.operations += 1

    def resistance(self, die, code):
        return 1.0 / (MAIN / (1 + self.errors[die]) + sum(s for bit, s in enumerate(SHUNTS) if code >> bit & 1))

    def read(self, prefix, dies):
        return np.array([1e-3 * self.resistance(die, self.codes[die]) for die in dies])


def test_batched_search_gives_the_production_code():
    errors = [-0.05, 0.0, 0.03, 0.1]
    batch = FakeBatch(errors)
    trimmed, rejected = trim_yield.trim_batch(batch)
    for die in range(len(errors)):
        expected = trim_search(lambda code, die=die: batch.resistance(die, code)).code
        assert trimmed[die] == expected
    assert not rejected
    assert batch.operations < 15


def test_batched_search_rejects_a_die_out_of_range():
    batch = FakeBatch([0.0, 0.6])
    trimmed, rejected = trim_yield.trim_batch(batch)
    assert 0 in trimmed and 1 in rejected


# JUDGEMENT

def results(gm_us=200.0, tap_ua=40.0, resistance=R_TARGET_OHM, dies=3):
    out = {"die": np.arange(dies), "r": np.full(dies, resistance)}
    for celsius in model.TEMPERATURES:
        for supply in trim_yield.SUPPLIES:
            out[("gm", celsius, supply)] = np.full(dies, gm_us * 1e-6)
            out[("tap1", celsius, supply)] = np.full(dies, tap_ua * 1e-6)
    return out


def test_a_die_low_at_one_condition_fails_gm():
    rows = trim_yield.read_rows()
    data = results()
    data[("gm", 85, 1.62)][1] = 179.0e-6
    verdict = trim_yield.judge(data, rows, "tt")
    assert list(verdict["gm_tap1"]) == [True, False, True]
    assert list(verdict["gm_tap1_temp"]) == [True, True, True]


def test_tap_rating_is_judged_at_tt_only():
    rows = trim_yield.read_rows()
    assert "tap1_rated" in trim_yield.judge(results(tap_ua=38.0), rows, "tt")
    assert "tap1_rated" not in trim_yield.judge(results(tap_ua=38.0), rows, "ss")
    assert not trim_yield.judge(results(tap_ua=38.0), rows, "tt")["tap1_rated"].any()


def test_trim_error_uses_the_specifications_limits():
    rows = trim_yield.read_rows()
    verdict = trim_yield.judge(results(resistance=R_TARGET_OHM * 1.011), rows, "ss")
    assert not verdict["trim_r_error"].any()


def test_missing_row_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gm_tap1"\nmin = 1\n')
    with pytest.raises(YieldError):
        trim_yield.read_rows([path])


# TRANSISTOR SAMPLES

VALUES = """row,where,value,unit,netlist
gm_tap1_mismatch,tt temp=0 sample 1,201.5,uS,extracted
gm_tap1_mismatch,tt temp=0 sample 2,203.0,uS,extracted
gm_tap1_mismatch,ss temp=85 sample 1,195.0,uS,extracted
gm_tap1,tt temp=0 vdd=1.8,202.1,uS,extracted
gm_tap1,tt temp=0 vdd=1.62,201.0,uS,extracted
"""


def test_values_are_read_by_corner_and_temperature(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    samples = trim_yield.read_transistor_samples(path)
    assert samples[("tt", 0.0)] == [201.5, 203.0]
    assert samples[("ss", 85.0)] == [195.0]
    conditions = trim_yield.read_conditions(path, "gm_tap1")
    assert (("tt", 0.0, 1.8), 202.1) in conditions


def test_matching_spreads_pass_and_others_fail():
    rng = np.random.default_rng(3)
    modelled = 200.0 + rng.normal(0.0, 2.0, 10000)
    samples = 202.0 + np.array([-1.5, 1.2, 2.5, -2.2, 0.3, -0.4, 1.9, -3.0, 0.8, 0.4])
    same = trim_yield.check_transistors(modelled, 200.0, samples, 202.0)
    assert same["passed"] and same["ratio"] == pytest.approx(np.std(samples, ddof=1) / 2.0, rel=0.02)
    wide = trim_yield.check_transistors(modelled, 200.0, 202.0 + 2 * (samples - 202.0), 202.0)
    assert not wide["passed"]
    shifted = trim_yield.check_transistors(modelled, 200.0, samples + 3.0, 202.0)
    assert not shifted["passed"]
