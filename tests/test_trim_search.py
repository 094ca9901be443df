from pathlib import Path

import pytest

from faltrim.trim import (
    LARGEST_STEP,
    RESIDUAL_LIMIT,
    DieRejected,
    kit_header,
    trim_header,
    trim_search,
)

CASES = Path(__file__).parent / "cases"


def load_case(path):
    about, target, expect, table = None, None, None, {}
    for line in path.read_text().splitlines():
        if line.startswith("# case:"):
            about = line.split(":", 1)[1].strip()
        elif line.startswith("# target_ohm:"):
            target = float(line.split(":", 1)[1])
        elif line.startswith("# expect:"):
            expect = line.split(":", 1)[1].strip()
        elif line and line[0].isdigit():
            code, resistance = line.split(",")
            table[int(code)] = float(resistance)
    assert about and target and expect and sorted(table) == list(range(64)), path.name
    return target, expect, table


@pytest.mark.parametrize("path", sorted(CASES.glob("*.csv")), ids=lambda path: path.stem)
def test_case(path):
    target, expect, table = load_case(path)
    if expect == "reject":
        with pytest.raises(DieRejected):
            trim_search(table.__getitem__, target)
    else:
        result = trim_search(table.__getitem__, target)
        assert result.code == int(expect.split()[1])
        assert result.residual == pytest.approx((table[result.code] - target) / target)
        assert abs(result.residual) <= RESIDUAL_LIMIT


def test_residual_limit():
    assert LARGEST_STEP == pytest.approx(0.0079)
    assert RESIDUAL_LIMIT == pytest.approx(0.00474)


def test_dead_bit_fails_on_residual_not_monotonic_check():
    target, _, table = load_case(CASES / "dead_bit_3.csv")
    assert table[0] > table[31] > table[32] > table[63]
    with pytest.raises(DieRejected) as caught:
        trim_search(table.__getitem__, target)
    assert caught.value.code in (31, 32)
    assert abs(caught.value.residual) > 0.02


def test_each_code_read_once():
    _, _, table = load_case(CASES / "carry_31_32.csv")
    calls = []

    def read(code):
        calls.append(code)
        return table[code]

    trim_search(read, table[40])
    assert len(calls) == len(set(calls))


def test_bad_reading_rejects():
    with pytest.raises(DieRejected):
        trim_search(lambda code: float("nan"), 10900.0)
    with pytest.raises(DieRejected):
        trim_search(lambda code: -1.0, 10900.0)


# HEADERS

SIGNOFF_HEADER = """* ss temp=0 vdd=1.62 sample 2
.param MC_MM_SWITCH=1
.option seed=2
.temp 0
.param vdd=1.62
.param tramp=1e-6
"""


def test_trim_header_sets_condition_and_keeps_seed():
    text = trim_header(SIGNOFF_HEADER)
    assert ".temp 27" in text.splitlines()
    assert ".param vdd=1.8" in text.splitlines()
    assert ".option seed=2" in text
    assert ".param tramp=1e-6" in text
    assert ".temp 0" not in text.splitlines()
    assert ".param vdd=1.62" not in text.splitlines()


def test_trim_header_missing_line():
    with pytest.raises(ValueError):
        trim_header(".option seed=1\n.param vdd=1.8\n")


def test_kit_header_corners():
    tt = kit_header("tt", pdk_root="/kit")
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical.spice" in tt
    assert ".param MC_MM_SWITCH=0" in tt and ".option seed=1" in tt
    ss = kit_header("ss", seed=4, pdk_root="/kit")
    assert "parameters_fet_ss.spice" in ss and "res_high__cap_high__lin.spice" in ss
    assert ".param MC_MM_SWITCH=1" in ss and ".option seed=4" in ss
    assert ".temp 0" in ss and ".param vdd=1.62" in ss
    ff = kit_header("ff", pdk_root="/kit")
    assert "corners/ff.spice" in ff and "parameters_cap_low.spice" in ff
