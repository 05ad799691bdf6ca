#!/usr/bin/env python3
"""Model bench: block runs set the real-number model's parameters at one corner, then the model's
load edge in Icarus and Verilator is compared with the transistors'."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class BenchError(RuntimeError):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(name, folder, values):
    deck = (HERE / name).read_text()
    values = dict(values, VDD=os.environ["SIGNOFF_VDD"], HEADER=os.environ["SIGNOFF_HEADER"],
                  NETLIST=os.environ["SIGNOFF_NETLIST"], ROOT=str(ROOT))
    for key, value in values.items():
        deck = deck.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", deck)))
    if left:
        raise BenchError(f"{name}: no value for {', '.join(left)}")
    path = folder / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / (name[:-3] + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|no such vector", log,
                                           re.MULTILINE):
        raise BenchError(f"{name} failed, see {folder / (name[:-3] + '.log')}")
    return figures(log)


def mim_copies(schematic, names):
    """Deck lines that copy the named mim capacitors of a schematic, each driven alone by an ac source."""
    lines = []
    found = {}
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            if words[3] != "sky130_fd_pr__cap_mim_m3_1":
                raise BenchError(f"{schematic}: {words[0]} is not a mim capacitor")
            found[words[0]] = " ".join(word for word in words[4:] if "=" in word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{schematic}: no {', '.join(missing)}")
    for name, label in names.items():
        lines.append(f"vmim_{label} mim_{label} 0 dc 0 ac 1")
        lines.append(f"xmim_{label} mim_{label} 0 sky130_fd_pr__cap_mim_m3_1 {found[name]}")
    return "\n".join(lines)


def need(found, names, deck):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}")
    return found


def simulator_difference(first, other):
    """Largest difference in mV between two simulators' figures, voltages taken in V."""
    differences = [abs(first[name] - other[name]) for name in fit.SIMULATOR_FIGURES]
    differences += [1000 * abs(first[name] - other[name]) for name in fit.SIMULATOR_VOLTAGES]
    return max(differences)


def run_model(simulator, folder, vdd):
    work = folder / simulator
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    sources = [str(ROOT / "model" / "eldrail.sv"), str(ROOT / "model" / "eldrail_tb.sv")]
    if simulator == "icarus":
        build = ["iverilog", "-g2012", "-I", str(folder), "-o", "eldrail_tb.vvp"] + sources
        simulate = ["vvp", "-n", "eldrail_tb.vvp", f"+vdd={vdd}"]
    else:
        build = ["verilator", "--binary", "--timing", "-j", "1", "-I" + str(folder),
                 "--top-module", "eldrail_tb", "-o", "eldrail_tb"] + sources
        simulate = [str(work / "obj_dir" / "eldrail_tb"), f"+vdd={vdd}"]
    for command in (build, simulate):
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with (work / "run.log").open("a") as record:
            record.write(" ".join(command) + "\n" + log)
        if result.returncode != 0 and not (command is simulate and "model_failures = " in log):
            raise BenchError(f"{simulator}: {command[0]} failed, see {work / 'run.log'}")
    found = figures(log)
    if "model_failures" not in found:
        raise BenchError(f"{simulator}: the testbench did not finish, see {work / 'run.log'}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    # transistors
    regulator = need(run_deck("regulator.sp", folder, {}),
                     ["light_vout", "light_fb", "light_gate", "light_x", "heavy_vout", "heavy_gate",
                      "dropout_vout", "psrr_dc_db", "psrr_100k_db", "noise_uvrms", "undershoot_mv"],
                     "regulator.sp")
    blocks = need(run_deck("blocks.sp", folder, {"LIGHT_GATE": regulator["light_gate"],
                                                 "HEAVY_GATE": regulator["heavy_gate"]}),
                  ["divider_current", "light_gate_current", "light_source_current",
                   "light_drain_current", "heavy_gate_current", "heavy_source_current",
                   "heavy_drain_current", "cout_current"], "blocks.sp")
    fb = regulator["light_fb"]
    copies = mim_copies(ROOT / "spice" / "eldrail_core.spice", {"xcm": "cm", "xcc": "cc", "xc1": "c1"})
    core = need(run_deck("core.sp", folder, {"LIGHT_FB": fb, "LIGHT_VOUT": regulator["light_vout"],
                                             "LIGHT_GATE": regulator["light_gate"], "MIM_COPIES": copies,
                                             "FB_LOW": f"{fb - 0.3:.4f}", "FB_HIGH": f"{fb + 0.3:.4f}"}),
                ["core_vout_current", "cm_capacitance", "cc_capacitance", "c1_capacitance"], "core.sp")
    pgood = need(run_deck("pgood.sp", folder, {}), ["pg_rise_v", "pg_fall_v", "pg_delay_ns"],
                 "pgood.sp")

    # parameters
    parameters = fit.parameters(folder, vdd, temp, regulator, blocks, core, pgood)
    fit.write_parameters(folder / "eldrail_parameters.svh", parameters,
                         f"model bench at {os.environ.get('SIGNOFF_CORNER', 'its corner')}")

    # model in both simulators
    icarus = run_model("icarus", folder, vdd)
    verilator = run_model("verilator", folder, vdd)

    print(f"transistor_undershoot_mv = {regulator['undershoot_mv']:.4f}")
    print(f"model_undershoot_mv = {icarus['undershoot_mv']:.4f}")
    print(f"undershoot_error_mv = {abs(icarus['undershoot_mv'] - regulator['undershoot_mv']):.4f}")
    print(f"simulator_difference_mv = {simulator_difference(icarus, verilator):.6f}")
    rows = [("dropout_vout_v", regulator["dropout_vout"], icarus["dropout_vout_v"]),
            ("psrr_dc_db", regulator["psrr_dc_db"], icarus["psrr_dc_db"]),
            ("psrr_100k_db", regulator["psrr_100k_db"], icarus["psrr_100k_db"]),
            ("noise_uvrms", regulator["noise_uvrms"], icarus["noise_uvrms"]),
            ("pg_rise_v", pgood["pg_rise_v"], icarus["pg_rise_v"]),
            ("pg_fall_v", pgood["pg_fall_v"], icarus["pg_fall_v"])]
    for name, transistors, model in rows:
        print(f"transistor_{name} = {transistors:.6g}")
        print(f"model_{name} = {model:.6g}")
    print(f"model_failures = {icarus['model_failures'] + verilator['model_failures']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, KeyError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
