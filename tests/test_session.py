import pytest

from faltrim.session import Session, SpiceError, error_lines, read_init_lines

from conftest import needs_ngspice

DIVIDER = ["divider", "V1 top 0 1.8", "R1 top middle 1k", "R2 middle 0 2k", ".end"]


@pytest.fixture
def init_folder(tmp_path):
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\n* comment\nsetcs sourcepath = ( $sourcepath '/x' )\n"
    )
    return tmp_path


def test_read_init_lines(init_folder):
    lines = read_init_lines(init_folder)
    assert lines[:2] == ["set num_threads=1", "set ngbehavior=hsa"]
    assert len(lines) == 3


def test_error_lines():
    lines = [
        "stdout Note: Compatibility modes selected: hs a",
        "stderr Warning: singular matrix:  check node x",
        "stderr Error: unknown subckt: x1 a b nosub",
        "stdout r_error = 1",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "stderr bogus: no such command available in ngspice",
    ]
    assert error_lines(lines) == [
        "Error: unknown subckt: x1 a b nosub",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "bogus: no such command available in ngspice",
    ]


@needs_ngspice
def test_session_reads_and_alters(init_folder):
    session = Session(init_folder)
    assert session.variable("ngbehavior") == "hsa"
    session.load(DIVIDER)
    session.operating_point()
    assert session.value("middle") == pytest.approx(1.2, rel=1e-9)
    session.command("alter r2 = 1k")
    session.operating_point()
    assert session.value("middle") == pytest.approx(0.9, rel=1e-9)


@needs_ngspice
def test_session_raises_on_errors(init_folder):
    session = Session(init_folder)
    session.load(DIVIDER)
    with pytest.raises(SpiceError):
        session.command("alter rmissing = 1k")
    with pytest.raises(SpiceError):
        session.command("no_such_command")
    session.operating_point()
    with pytest.raises(SpiceError):
        session.value("nowhere")
    with pytest.raises(SpiceError):
        Session(init_folder).load(["broken", "V1 a 0 1", "X1 a 0 nosuchcell", ".end"])


@needs_ngspice
def test_new_session_replaces_circuit(init_folder):
    first = Session(init_folder)
    first.load(DIVIDER)
    second = Session(init_folder)
    second.load(["other", "V1 top 0 1.0", "R1 top middle 1k", "R2 middle 0 1k", ".end"])
    second.operating_point()
    assert second.value("middle") == pytest.approx(0.5, rel=1e-9)
