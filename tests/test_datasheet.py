import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
DECK = """* deck
v1 in 0 dc 1
.control
save v(in)
tran 1n 10n
meas tran a find v(in) at=5n
.endc
.end
"""


# deck edits

def test_lines_go_round_the_analysis():
    text = datasheet.edit(DECK, "tran ", before=["save v(x)"], after=["wrdata a.dat v(in)"])
    lines = text.splitlines()
    at = lines.index("tran 1n 10n")
    assert lines[at - 1] == "save v(x)"
    assert lines[at + 1] == "wrdata a.dat v(in)"
    assert lines[at + 2].startswith("meas tran a")


def test_drop_replaces_analysis_and_measures():
    text = datasheet.edit(DECK, "tran ", after=["dc v1 0 1 0.5"], drop_to=".endc")
    assert "tran 1n 10n" not in text
    assert "meas tran" not in text
    assert "save v(in)\ndc v1 0 1 0.5\n.endc" in text


@pytest.mark.parametrize("anchor", ["ac ", "save"])
def test_anchor_must_be_there_once(anchor):
    deck = DECK.replace("save v(in)", "save v(in)\nsave v(out)")
    with pytest.raises(SystemExit):
        datasheet.edit(deck, anchor, after=["x"])


def test_deck_without_control_fails():
    with pytest.raises(SystemExit):
        datasheet.edit("* deck\nv1 in 0 1\n.end\n", "tran ", after=["x"])


# wrdata files

def test_read_known_columns():
    data = datasheet.read(CASES / "line.dat", ["v(vin)", "v(vout)"], least=4)
    assert data["v(vin)"][1] == pytest.approx(2.0899415136)
    assert data["v(vout)"][0] == pytest.approx(1.2756291879)
    assert len(data["v(vout)"]) == 4


def test_missing_vector_fails():
    with pytest.raises(SystemExit, match="no vector"):
        datasheet.read(CASES / "line.dat", ["v(vin)", "v(pgood)"], least=4)


def test_empty_or_missing_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    for name in ("empty.dat", "absent.dat"):
        with pytest.raises(SystemExit, match="missing or empty"):
            datasheet.read(tmp_path / name, ["v(vin)"])


def test_short_file_fails():
    with pytest.raises(SystemExit, match="points"):
        datasheet.read(CASES / "line.dat", ["v(vin)"], least=5)


def test_not_a_number_fails(tmp_path):
    text = (CASES / "line.dat").read_text().replace("1.8006118930e+00", "nan")
    (tmp_path / "line.dat").write_text(text)
    with pytest.raises(SystemExit, match="not finite"):
        datasheet.read(tmp_path / "line.dat", ["v(vout)"], least=4)


# ngspice runs

def run_case(tmp_path, deck_text):
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("\n".join(datasheet.SPICEINIT) + "\n")
    (tmp_path / "run.sp").write_text(deck_text)


def test_failed_measure_listed_in_may_fail_passes(tmp_path):
    run_case(tmp_path, (CASES / "deck.sp").read_text())
    datasheet.simulate(tmp_path, ["missing"])


def test_failed_measure_not_listed_fails(tmp_path):
    run_case(tmp_path, (CASES / "deck.sp").read_text())
    with pytest.raises(SystemExit, match="missing"):
        datasheet.simulate(tmp_path, [])


def test_broken_deck_fails(tmp_path):
    run_case(tmp_path, (CASES / "deck.sp").read_text().replace("r2 out 0 1k", "r2 out 0 1k\nxbad out nosuchcell"))
    with pytest.raises(SystemExit):
        datasheet.simulate(tmp_path, ["missing"])


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(SystemExit, match="typical run folder"):
        datasheet.run_folder("power")


def test_prepare_copies_and_edits(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    source = tmp_path / "psrr" / "spec" / "psrr" / "typical_vdd_2.4"
    source.mkdir(parents=True)
    (source / "run.sp").write_text(DECK)
    (source / "cells.spice").write_text("* cells\n")
    (source / "run.log").write_text("old\n")
    folder = datasheet.prepare("psrr", "psrr", [("tran ", {"after": ["wrdata a.dat v(in)"]})])
    assert folder == tmp_path / "rerun" / "psrr"
    assert (folder / "cells.spice").exists()
    assert not (folder / "run.log").exists()
    assert "tran 1n 10n\nwrdata a.dat v(in)" in (folder / "run.sp").read_text()
    assert (folder / "init" / ".spiceinit").read_text().splitlines()[-1] == "set ngbehavior=hsa"
    assert "wrdata" not in (source / "run.sp").read_text()
    shutil.rmtree(tmp_path / "rerun")
