import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
import bench_times  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench_times"


def listed_runs(order):
    with open(CASES / "runs.csv", newline="") as handle:
        runs = [(line["folder"], line["log"], float(line["seconds"])) for line in csv.DictReader(handle)]
    return runs if order == "as listed" else runs[::-1]


def make_run(folder, seconds, name="run.log"):
    """A run folder whose log was last written the given seconds after it was created."""
    folder.mkdir(parents=True)
    (folder / (name + ".cmd")).write_text("cd here && ngspice -b run.sp\n")
    log = folder / name
    log.write_text("figure = 1\n")
    born, _ = bench_times.birth_and_change(log)
    os.utime(log, (born + seconds, born + seconds))


def make_folder(root, order="as listed"):
    for folder, name, seconds in listed_runs(order):
        make_run(root / folder, seconds, name)
    return root


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_known_answer(tmp_path, order):
    benches = bench_times.read_folder(make_folder(tmp_path, order))
    rows, (count, minutes) = bench_times.table(benches)
    by_name = {row[0]: row for row in rows}

    assert [row[0] for row in rows] == ["power", "model", "dc", "bias_start (fault startup_on_ngate)"]
    power = by_name["power"]
    assert power[1] == 3
    assert power[2] == pytest.approx(3.0, abs=1e-3)
    assert power[3] == pytest.approx(100 * 180 / 264, abs=0.01)
    assert by_name["model"][2] == pytest.approx(0.8, abs=1e-3)
    assert power[4] == "slow_vdd_3.3 (90.0 s)"
    dc = by_name["dc"]
    assert (dc[1], dc[4]) == (2, "slow (18.0 s)")
    assert dc[2] == pytest.approx(0.5, abs=1e-3)
    assert count == 7
    assert minutes == pytest.approx(4.4, abs=1e-3)


def test_queued_run_counts_from_its_launch(tmp_path):
    run = tmp_path / "spec" / "dc" / "typical"
    make_run(run, 20)
    older = os.stat(run / "run.log").st_mtime - 300
    os.utime(run / "run.log.cmd", (older, older))
    assert bench_times.read_folder(tmp_path)["dc"]["typical"] == pytest.approx(20, abs=1e-3)


def test_printed_table(tmp_path):
    make_folder(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "sweeps" / "bench_times.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "processor time where no core was shared" in done.stdout
    lines = done.stdout.splitlines()
    assert lines[-1].split()[:3] == ["all", "7", "4.40"]
    assert [line.split()[0] for line in lines[-5:-1]] == ["power", "model", "dc", "bias_start"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path)


def test_unfinished_run_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "spec" / "dc" / "slow" / "run.log").unlink()
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "spec" / "noise").mkdir()
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path)


def test_garbled_run_fails(tmp_path):
    run = tmp_path / "spec" / "dc" / "typical"
    make_run(run, 20)
    (run / "run.log.cmd").write_text("")
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path)

    log = run / "run.log"
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (run / "command.log.cmd").write_text("python3 benches/model/run.py\n")
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path)

    (run / "command.log.cmd").unlink()
    born, _ = bench_times.birth_and_change(log)
    os.utime(log, (born - 20, born - 20))
    with pytest.raises(SystemExit):
        bench_times.read_folder(tmp_path)


def test_copied_folder_fails(tmp_path):
    make_folder(tmp_path / "run")
    copy = tmp_path / "copy"
    subprocess.run(["cp", "-r", str(tmp_path / "run"), str(copy)], check=True)
    with pytest.raises(SystemExit):
        bench_times.read_folder(copy)
