from pathlib import Path

import pytest

from lipari_meas import together
from lipari_meas.codes import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "deck_top.sp"


def test_split_spec():
    assert together.split_spec("benches/lin.sp") == ("benches/lin.sp", {})
    assert together.split_spec("benches/lin.sp:part=1,vex=0.8") == (
        "benches/lin.sp", {"part": "1", "vex": "0.8"})


@pytest.mark.parametrize("spec", ["benches/lin.sp:part", "benches/lin.sp:=1", "benches/lin.sp:part="])
def test_split_spec_garbled(spec):
    with pytest.raises(MeasurementError):
        together.split_spec(spec)


def test_assemble_reads_includes_and_sets_values(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = together.assemble(DECK, ROOT, "/run/header.spice", "/run/cells.spice", {"part": "1"})
    lines = text.splitlines()
    assert lines[0].startswith("lipari test deck")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "rload a 0 1k" in lines
    assert ".include /kit/kit.spice" in lines
    assert ".param part = 1" in lines and ".param part = 0" not in lines


def test_assemble_unknown_setting_fails():
    with pytest.raises(MeasurementError):
        together.assemble(DECK, ROOT, "h", "n", {"vex": "0.8"})


def test_assemble_needs_title(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(".param part = 0\n.end\n")
    with pytest.raises(MeasurementError):
        together.assemble(deck, ROOT, "h", "n")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert together.main(["together", "conv", str(DECK)]) == 2


def test_failed_reads_exit_code_and_error_lines():
    from lipari_meas.together import failed
    assert not failed(0, "Doing analysis\nlipari_code 1 2 3 0 0 0\n")
    assert failed(1, "Doing analysis\n")
    assert failed(0, "Doing analysis\n  Error: no such vector\n")


def test_run_one_fails_on_a_broken_deck(tmp_path):
    from lipari_meas.together import run_one
    with pytest.raises(MeasurementError):
        run_one(tmp_path / "bad", "broken deck\nR1 a 0 undefinedvalue\n.control\nrun\nquit\n.endc\n.end\n")
    text = run_one(tmp_path / "good", "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho lipari_ok\nquit\n.endc\n.end\n")
    assert "lipari_ok" in text
