"""Prints the runs and the processor time of each bench of a sign-off run folder.

signoff writes a run's deck and its command (run.log.cmd, or command.log.cmd for a command bench)
when it queues the run, and creates the log beside it (run.log or command.log) when it launches
the run, so a run lasts from the log's creation to its last write. The command can be minutes
older in a run with many benches. Every run is one thread (an ngspice deck, or the model bench's
ngspice, Icarus and Verilator one after another), so that time is the run's processor time as
long as no core was shared.
"""
import argparse
import subprocess
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")

# ngspice alone takes about 0.4 s to read the kit's models. A shorter run is a folder that was
# copied (cp gives every file its copy time), which keeps no run's times
SHORTEST_RUN = 0.05
MEASURES = ("wall time of each run, from the creation of its log (run.log, or command.log for a "
            "command bench, opened as the run is launched) to the log's last write; every run is "
            "one thread, so this is its processor time where no core was shared. Extraction, LVS, "
            "DRC and signoff's own work are not counted")


def birth_and_change(path):
    """Creation and modification times of a file. Python 3.11 has no creation time on Linux, so
    GNU stat reads it."""
    done = subprocess.run(["stat", "--format=%.9W %.9Y", str(path)], capture_output=True, text=True)
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2:
        raise SystemExit(f"{path}: stat failed: {done.stderr.strip()}")
    born, changed = (float(word) for word in words)
    if born <= 0:
        raise SystemExit(f"{path}: the file system keeps no creation time")
    return born, changed


def run_seconds(folder):
    """Seconds from the launch of one run to the last line of its log."""
    logs = [folder / name for name in LOGS if (folder / (name + ".cmd")).is_file()]
    if len(logs) != 1:
        raise SystemExit(f"{folder}: {len(logs)} of run.log.cmd and command.log.cmd, not one")
    log = logs[0]
    command = log.with_name(log.name + ".cmd")
    if not command.read_text().strip():
        raise SystemExit(f"{command}: empty")
    if not log.is_file():
        raise SystemExit(f"{folder}: no {log.name}, so the run did not finish")
    born, changed = birth_and_change(log)
    if changed < born:
        raise SystemExit(f"{log}: last written before it was created")
    if born < command.stat().st_mtime - 1:
        raise SystemExit(f"{log}: created before its command was written")
    if changed - born < SHORTEST_RUN:
        raise SystemExit(f"{log}: {changed - born:.3f} s from creation to last write, so the folder "
                         "was copied and keeps no run's times")
    return changed - born


def bench_runs(spec):
    """Each bench's runs under a spec folder, as {bench: {run: seconds}}."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if not runs:
            raise SystemExit(f"{bench}: no runs")
        benches[bench.name] = runs
    return benches


def read_folder(folder):
    """The benches of a run folder, then those of each planted fault's own run, under
    'BENCH (fault NAME)'."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{folder}: no spec folder, so it is not a sign-off run folder")
    benches = bench_runs(spec)
    if not benches:
        raise SystemExit(f"{spec}: no benches")
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            fault_spec = fault / "run" / "spec"
            if fault_spec.is_dir():
                for bench, runs in bench_runs(fault_spec).items():
                    benches[f"{bench} (fault {fault.name})"] = runs
    return benches


def table(benches):
    """Rows of bench, runs, minutes, share and longest run, the most costly first, and the total."""
    total = sum(sum(runs.values()) for runs in benches.values())
    rows = []
    for bench, runs in benches.items():
        seconds = sum(runs.values())
        longest = max(runs, key=runs.get)
        share = 100 * seconds / total if total > 0 else 0.0
        rows.append((bench, len(runs), seconds / 60, share, f"{longest} ({runs[longest]:.1f} s)"))
    rows.sort(key=lambda row: -row[2])
    count = sum(len(runs) for runs in benches.values())
    return rows, (count, total / 60)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a signoff run folder, for example build/signoff/eldrail")
    args = parser.parse_args(argv)
    rows, (count, minutes) = table(read_folder(args.folder))
    width = max(len("bench"), *(len(row[0]) for row in rows))
    print(f"processor time of each bench in {args.folder}")
    print(MEASURES)
    print()
    print(f"{'bench':<{width}}  {'runs':>5}  {'CPU min':>8}  {'share':>6}  longest run")
    for bench, runs, bench_minutes, share, longest in rows:
        print(f"{bench:<{width}}  {runs:>5}  {bench_minutes:>8.2f}  {share:>5.1f}%  {longest}")
    print(f"{'all':<{width}}  {count:>5}  {minutes:>8.2f}  {100:>5.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
