import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_deck(name, tmp_path, replace=()):
    """Run a case deck with some lines swapped, and return ngspice's output and its 'name = number' figures."""
    text = (CASES / name).read_text()
    text = text.replace("../../benches/measure/", f"{ROOT}/benches/measure/")
    for old, new in replace:
        if old not in text:
            raise AssertionError(f"{old!r} is not in {name}")
        text = text.replace(old, new)
    deck = tmp_path / name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return output, figures


@pytest.fixture
def deck(tmp_path):
    return lambda name, replace=(): run_deck(name, tmp_path, replace)
