"""Typical curves of the datasheet, from the typical-corner run folders that make datasheet leaves in build/datasheet/."""
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches" / "model"))
from characteristics import load_config  # noqa: E402
from run import SPICE_INIT as SPICEINIT  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet"
TARGET = ROOT / "doc" / "datasheet"
WORKERS = 3
MAX_BYTES = 100_000

# input sweep for the output against input curves
SWEEP = "dc vsup 1.5 3.6 0.07"


def run_folder(bench):
    folders = sorted((RUNS / bench / "spec" / bench).glob("typical*"))
    if len(folders) != 1:
        raise SystemExit(f"{bench}: expected one typical run folder under {RUNS / bench}, found {len(folders)}"
                         f" (run make datasheet, which runs signoff sim first)")
    if not (folders[0] / "run.sp").exists():
        raise SystemExit(f"{folders[0]}: no run.sp")
    return folders[0]


def edit(text, anchor, before=(), after=(), drop_to=None):
    """Put lines before and after the one control line that starts with anchor. With drop_to, that line and
    the ones after it up to drop_to go."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise SystemExit("no .control section")
    start = lines.index(".control")
    hits = [i for i, line in enumerate(lines) if i > start and line.strip().startswith(anchor)]
    if len(hits) != 1:
        raise SystemExit(f"{len(hits)} control lines start with {anchor!r}, expected one")
    index = hits[0]
    kept = [lines[index]]
    end = index + 1
    if drop_to is not None:
        ends = [i for i in range(index, len(lines)) if lines[i].strip() == drop_to]
        if not ends:
            raise SystemExit(f"no {drop_to!r} after {anchor!r}")
        kept, end = [], ends[0]
    return "\n".join(lines[:index] + list(before) + kept + list(after) + lines[end:]) + "\n"


def prepare(bench, name, edits):
    source = run_folder(bench)
    folder = RUNS / "rerun" / name
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    for stale in folder.glob("run.log*"):
        stale.unlink()
    text = (folder / "run.sp").read_text()
    for anchor, options in edits:
        text = edit(text, anchor, **options)
    (folder / "run.sp").write_text(text)
    (folder / "init").mkdir()
    (folder / "init" / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def simulate(folder, may_fail):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "init"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"{folder}: ngspice exited with {done.returncode}, see run.log")
    for line in log.splitlines():
        if not line.startswith("Error"):
            continue
        if any(line.startswith(f"Error: measure  {name} ") for name in may_fail):
            continue
        raise SystemExit(f"{folder}: {line.strip()}")


def read(path, names, least=10):
    """Columns of a wrdata file with vector names, checked for presence, length and finite values."""
    if not path.exists() or path.stat().st_size == 0:
        raise SystemExit(f"{path}: missing or empty")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise SystemExit(f"{path}: no vector {', '.join(missing)} in {header}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < least:
        raise SystemExit(f"{path}: {len(rows)} points, expected at least {least}")
    columns = {}
    for name in names:
        index = header.index(name)
        try:
            values = [float(row[index]) for row in rows]
        except (IndexError, ValueError):
            raise SystemExit(f"{path}: cannot read column {name}")
        if not all(math.isfinite(v) for v in values):
            raise SystemExit(f"{path}: {name} is not finite everywhere")
        columns[name] = values
    return columns


WRITE = ["set wr_singlescale", "set wr_vecnames"]

JOBS = {
    "power": ("power", [("tran ", {"after": WRITE + ["wrdata power.dat v(vin) v(vout) v(pgood)"]})]),
    "load_step": ("load_step", [("tran ", {"before": ["save @iload[current]"],
                                           "after": WRITE + ["wrdata load_step.dat v(vout) @iload[current]"]})]),
    "stability": ("stability", [
        ("let pm_light_deg", {"after": ["let loop_phase_deg = cph(tloop)*180/pi"]
                              + WRITE + ["wrdata light.dat tloop_db loop_phase_deg"]}),
        ("let pm_heavy_deg", {"after": ["let loop_phase_deg = cph(tloop)*180/pi"]
                              + WRITE + ["wrdata heavy.dat tloop_db loop_phase_deg"]})]),
    "psrr": ("psrr", [("let rejection", {"after": WRITE + ["wrdata psrr.dat rejection"]})]),
    # the dc bench's own grid and figures go, each load gets its own finer input sweep
    "line_light": ("dc", [("save ", {"after": ["save v(vin)"]}),
                          ("dc vsup", {"after": [SWEEP] + WRITE + ["wrdata line.dat v(vin) v(vout)"],
                                       "drop_to": ".endc"})]),
    "line_heavy": ("dc", [("save ", {"after": ["save v(vin)"]}),
                          ("dc vsup", {"after": ["alter iload dc = 20m", SWEEP] + WRITE
                                       + ["wrdata line.dat v(vin) v(vout)"], "drop_to": ".endc"})]),
}


def pyplot():
    # imported here so that the tests of the deck edits and readers run without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def figure(rows=1, columns=1):
    fig, axes = pyplot().subplots(rows, columns, figsize=(6.4, 4.0), dpi=100)
    return fig, axes


def save(fig, name):
    path = TARGET / name
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    pyplot().close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"{path.relative_to(ROOT)}: {size} bytes")


def plot_power(folder):
    data = read(folder / "power.dat", ["time", "v(vin)", "v(vout)", "v(pgood)"])
    time = [t * 1e6 for t in data["time"]]
    fig, axis = figure()
    axis.plot(time, data["v(vin)"], label="vin")
    axis.plot(time, data["v(vout)"], label="vout")
    axis.plot(time, data["v(pgood)"], label="pgood", linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(0, 80)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right")
    save(fig, "power_cycle.png")


def plot_load_step(folder):
    data = read(folder / "load_step.dat", ["time", "v(vout)", "@iload[current]"])
    time = [t * 1e6 for t in data["time"]]
    load = [i * 1e3 for i in data["@iload[current]"]]
    fig, axes = figure(1, 2)
    for axis, (start, stop, title) in zip(axes, [(9.5, 14.5, "0.1 to 20 mA"), (29.5, 34.5, "20 to 0.1 mA")]):
        inside = [i for i, t in enumerate(time) if start <= t <= stop]
        axis.plot([time[i] for i in inside], [data["v(vout)"][i] for i in inside], color="C0")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("vout (V)", color="C0")
        axis.set_ylim(1.65, 1.95)
        axis.set_title(title, fontsize=10)
        axis.grid(True, alpha=0.3)
        current = axis.twinx()
        current.plot([time[i] for i in inside], [load[i] for i in inside], color="C1", linestyle="--")
        current.set_ylim(-2, 42)
        current.set_ylabel("load (mA)", color="C1")
    save(fig, "load_step.png")


def plot_stability(folders):
    fig, (gain, phase) = figure(2, 1)
    for name, label in [("light", "0.1 mA"), ("heavy", "20 mA")]:
        data = read(folders / f"{name}.dat", ["frequency", "tloop_db", "loop_phase_deg"])
        gain.semilogx(data["frequency"], data["tloop_db"], label=label)
        phase.semilogx(data["frequency"], data["loop_phase_deg"], label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(loc="upper right")
    save(fig, "loop_gain.png")


def plot_psrr(folder):
    data = read(folder / "psrr.dat", ["frequency", "rejection"])
    fig, axis = figure()
    axis.semilogx(data["frequency"], data["rejection"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    save(fig, "psrr.png")


def plot_line(light, heavy):
    fig, (whole, regulated) = figure(1, 2)
    for folder, label in [(light, "0.1 mA"), (heavy, "20 mA")]:
        data = read(folder / "line.dat", ["v(vin)", "v(vout)"], least=25)
        whole.plot(data["v(vin)"], data["v(vout)"], marker=".", label=label)
        inside = [i for i, v in enumerate(data["v(vin)"]) if v >= 2.1]
        regulated.plot([data["v(vin)"][i] for i in inside], [data["v(vout)"][i] * 1e3 for i in inside],
                       marker=".", label=label)
    whole.set_ylabel("vout (V)")
    regulated.set_ylabel("vout (mV)")
    for axis in (whole, regulated):
        axis.set_xlabel("vin (V)")
        axis.grid(True, alpha=0.3)
    whole.legend(loc="lower right")
    save(fig, "vout_vs_vin.png")


def main():
    config = load_config("signoff/eldrail.toml")
    may_fail = {bench["name"]: bench.get("may_fail", []) for bench in config["bench"]}
    names = list(JOBS)
    TARGET.mkdir(parents=True, exist_ok=True)
    folders = {name: prepare(JOBS[name][0], name, JOBS[name][1]) for name in names}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, folders[name], may_fail[JOBS[name][0]]) for name in names}
        for future in futures.values():
            future.result()

    plot_power(folders["power"])
    plot_load_step(folders["load_step"])
    plot_stability(folders["stability"])
    plot_psrr(folders["psrr"])
    plot_line(folders["line_light"], folders["line_heavy"])


if __name__ == "__main__":
    main()
