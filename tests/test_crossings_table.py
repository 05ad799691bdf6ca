import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def test_figures_by_corner():
    command, figures, rows = crossings_table.read_log(CASES / "dc.log")
    assert command.startswith("signoff sim sweeps/crossings.toml dc")
    assert figures["fast_hot_low"]["vout_min_v"] == "1.8002"
    assert figures["sf_low"]["line_reg_mv"] == "0.77565"
    assert rows == ["load_regulation, met: 25.7 uV/mA (at most 50) at sf_low; 2 values from 18.5 to 25.7"]


def test_supply_override_stays_in_the_column():
    command, figures, rows = crossings_table.read_log(CASES / "power.log")
    assert list(figures) == ["fast_hot_low vdd=3.3"]
    assert figures["fast_hot_low vdd=3.3"]["overshoot_mv"] == "95.1"


def test_missed_rows_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings_table, "BENCHES", ["dc", "power"])
    target = tmp_path / "crossings.rst"
    crossings_table.main(str(CASES), str(target))
    text = target.read_text()
    missed = text[text.index("Rows missed"):]
    assert "powerup_overshoot, missed: 95.1 mV" in missed
    assert "load_regulation" not in missed


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings_table, "BENCHES", ["dc", "power"])
    shutil.copy(CASES / "dc.log", tmp_path / "dc.log")
    with pytest.raises(SystemExit):
        crossings_table.main(str(tmp_path), str(tmp_path / "out.rst"))


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "dc.log").write_text("signoff sim x\ndc sf_low: vout_min_v 1.8\n")
    with pytest.raises(SystemExit):
        crossings_table.read_log(tmp_path / "dc.log")


def test_log_without_figures_fails(tmp_path):
    (tmp_path / "dc.log").write_text("signoff sim x\ndc: no figures, see the log\n")
    with pytest.raises(SystemExit):
        crossings_table.read_log(tmp_path / "dc.log")
