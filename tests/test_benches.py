import re
from pathlib import Path

import pytest

from faltrim.run import compose_deck

ROOT = Path(__file__).resolve().parent.parent
CORE_DEVICE = re.compile(r"@m\.xdut\.xcore\.|xcore\.xm", re.IGNORECASE)
ARRAY_VOLTAGE = "v(vdd) - v(xdut.xcore.rbot)"


def test_no_bench_reads_a_device_of_the_core():
    # The extracted core renumbers its devices and keeps its net names.
    sources = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.spice"))
    sources += sorted((ROOT / "faltrim").glob("*.py"))
    readers = [path.name for path in sources if CORE_DEVICE.search(path.read_text())]
    assert readers == []


@pytest.mark.parametrize("bench", ["mode", "ring", "startup", "supply", "wake"])
def test_core_current_is_read_across_the_array(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ARRAY_VOLTAGE in text
    assert ".param code=7" in compose_deck(text, "header.spice", [], 7).splitlines()
