from pathlib import Path

import pytest

from faltrim.trim import (
    INIT_LINES,
    R_TARGET_OHM,
    DieRejected,
    build_netlist,
    error_percent,
    kit_header,
    trim_die,
)

from conftest import needs_kit, needs_ngspice

pytestmark = [needs_kit, needs_ngspice]


def setup(folder, corner="tt", seed=None, patch=None):
    netlist = build_netlist()
    if patch:
        netlist = patch(netlist)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(kit_header(corner, seed))
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    return folder / "header.spice", folder / "cells.spice", folder


def test_trim_core_tt(tmp_path):
    header, netlist, folder = setup(tmp_path)
    result, true_resistance = trim_die(header, netlist, folder, folder)
    assert 28 <= result.code <= 36
    assert abs(result.residual) < 0.005
    assert abs(error_percent(true_resistance)) < 1.0
    assert result.readings[0] > result.readings[63]
    assert (folder / "trim.log").read_text().count("TEMP = 27.000000") >= 4


def test_trim_uses_the_mismatch_draw(tmp_path):
    readings = []
    for seed in (1, 2):
        folder = tmp_path / f"sample{seed}"
        folder.mkdir()
        header, netlist, folder = setup(folder, seed=seed)
        result, _ = trim_die(header, netlist, folder, folder)
        readings.append(result.readings[32])
    assert readings[0] != pytest.approx(readings[1], rel=1e-6)


def test_trim_rejects_open_shunt(tmp_path):
    # Open the shunt of t3 by floating the end of its first unit.
    def open_shunt(netlist):
        assert "XR3_0 s3_0 s3_1 vss" in netlist
        return netlist.replace("XR3_0 s3_0 s3_1 vss", "XR3_0 s3_0 s3_open vss")

    header, netlist, folder = setup(tmp_path, patch=open_shunt)
    with pytest.raises(DieRejected) as caught:
        trim_die(header, netlist, folder, folder, target=R_TARGET_OHM * 1.022)
    assert caught.value.code in (31, 32)
    assert abs(caught.value.residual) > 0.01
