import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import fit  # noqa: E402
import run  # noqa: E402

UT = 0.025865


# pass device

def pass_sweeps(parameters):
    sweeps = []
    for vin, _ in fit.PASS_SWEEPS:
        gate = np.arange(0.3, vin, 0.025)
        current = fit.pass_current(parameters, vin - gate, vin - 1.8, UT)
        sweeps.append((vin, np.column_stack([gate, -current])))
    return sweeps


def test_pass_device_parameters_come_back():
    known = [0.004, 0.95, 1.7, 2.0, 0.3]
    found, rms = fit.fit_pass(pass_sweeps(known), UT)
    assert rms < 1e-3
    assert found[1] == pytest.approx(known[1], abs=5e-3)
    for got, want in zip(fit.pass_current(found, np.array([0.84, 1.3]), 1.5, UT),
                         fit.pass_current(known, np.array([0.84, 1.3]), 1.5, UT)):
        assert got == pytest.approx(want, rel=0.01)


def test_pass_device_needs_points():
    sweeps = [(vin, data[:3]) for vin, data in pass_sweeps([0.004, 0.95, 1.7, 2.0, 0.3])]
    with pytest.raises(fit.FitError):
        fit.fit_pass(sweeps, UT)


# amplifier transfer

def test_amplifier_offset_and_transconductance_come_back():
    known = [0.002, 140e-6, 6e-6, 35e-6, 0.15, 0.06]
    error = np.arange(-0.3, 0.301, 0.02)
    transfer = np.column_stack([error + 1.2, fit.ea_current(known, error)])
    found, rms = fit.fit_amplifier(transfer)
    assert rms < 0.05
    assert found[0] == pytest.approx(0.002, abs=2e-4)
    assert found[1] == pytest.approx(140e-6, rel=0.03)
    assert found[2] > 0 and found[4] > 0 and found[5] > 0


def test_amplifier_transfer_is_odd_about_its_offset():
    parameters = [0.0, 140e-6, 6e-6, 35e-6, 0.15, 0.06]
    assert fit.ea_current(parameters, np.array([0.0]))[0] == 0.0
    assert fit.ea_current(parameters, np.array([0.2]))[0] == pytest.approx(-fit.ea_current(parameters, np.array([-0.2]))[0])
    assert fit.ea_current(parameters, np.array([0.1]))[0] > 0


# noise

def test_noise_density_comes_back():
    frequency = np.logspace(1, 5, 81)
    density = 80e-9 * np.sqrt(1 + 3000.0 / frequency)
    (white, corner), rms = fit.fit_noise(np.column_stack([frequency, density]))
    assert white == pytest.approx(80e-9, rel=0.01)
    assert corner == pytest.approx(3000.0, rel=0.02)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 nan\n")
    with pytest.raises(fit.FitError):
        fit.load(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1\n2\n3\n")
    with pytest.raises(fit.FitError):
        fit.load(short, 2)


# figures and their comparison

def test_figures_are_read_from_a_log():
    text = "note: x\nundershoot_mv = 94.5\npsrr_dc_db          =  6.2e+01\nnot a figure = twelve\n"
    assert run.figures(text) == {"undershoot_mv": 94.5, "psrr_dc_db": 62.0}


def test_a_missing_figure_fails():
    with pytest.raises(run.BenchError):
        run.need({"undershoot_mv": 94.5}, ["undershoot_mv", "noise_uvrms"], "regulator.sp")
    with pytest.raises(run.BenchError):
        run.need({"undershoot_mv": float("nan")}, ["undershoot_mv"], "regulator.sp")


def figures(**changes):
    base = {"undershoot_mv": 90.0, "overshoot_mv": 95.0, "dropout_vout_v": 1.8, "pg_rise_v": 1.72,
            "pg_fall_v": 1.62, "powerup_vout_v": 1.8}
    base.update(changes)
    return base


def test_simulator_difference_takes_the_largest_in_mv():
    assert run.simulator_difference(figures(), figures()) == 0.0
    assert run.simulator_difference(figures(undershoot_mv=90.4), figures()) == pytest.approx(0.4)
    assert run.simulator_difference(figures(), figures(undershoot_mv=90.4)) == pytest.approx(0.4)
    assert run.simulator_difference(figures(pg_fall_v=1.6223), figures(undershoot_mv=90.4)) == pytest.approx(2.3)
    assert run.simulator_difference(figures(undershoot_mv=90.4), figures(pg_fall_v=1.6223)) == pytest.approx(2.3)


def test_simulator_difference_needs_every_figure():
    partial = figures()
    del partial["pg_rise_v"]
    with pytest.raises(KeyError):
        run.simulator_difference(partial, figures())


# core admittances with the drawn capacitors held

def core_admittances(c_m, c_c, gm_casc, c_1, c_x, gm_5, g_x, c_ea, g_out=2e-7):
    frequency = np.logspace(2, 8, 61)
    s = 2j * np.pi * frequency
    from_out = s * c_m + s * c_c * gm_casc / (gm_casc + s * c_c) + s * c_1 * gm_5 / (g_x + s * (c_1 + c_x))
    from_gate = -(g_out + s * (c_ea + c_m) + s * c_1 * (g_x + s * c_x) / (g_x + s * (c_1 + c_x)))
    return frequency, from_out, from_gate, g_out


def test_core_parameters_come_back_with_the_capacitors_held():
    known = (1.7e-12, 6e-12, 400e-6, 0.7e-12, 0.2e-12, 80e-6, 30e-6, 0.6e-12)
    frequency, from_out, from_gate, g_out = core_admittances(*known)
    found, rms = fit.fit_core(frequency, from_out, from_gate, g_out, [known[0], known[1], known[3]])
    assert rms < 1e-3
    for got, want in zip(found, known):
        assert got == pytest.approx(want, rel=0.02)


def test_core_fit_refuses_a_capacitance_that_is_not_positive():
    frequency, from_out, from_gate, g_out = core_admittances(1.7e-12, 6e-12, 400e-6, 0.7e-12, 0.2e-12,
                                                             80e-6, 30e-6, 0.6e-12)
    with pytest.raises(fit.FitError):
        fit.fit_core(frequency, from_out, from_gate, g_out, [1.7e-12, -6e-12, 0.7e-12])
    with pytest.raises(fit.FitError):
        fit.fit_core(frequency, from_out, from_gate, g_out, [1.7e-12, float("nan"), 0.7e-12])


def test_mim_copies_take_the_schematic_sizes(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(".subckt core a b c\n* coupling\nxc1 x gate sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5\n"
                         "xcc vout casc sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31 m=4\n.ends core\n")
    lines = run.mim_copies(schematic, {"xcc": "cc", "xc1": "c1"}).splitlines()
    assert "xmim_cc mim_cc 0 sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31 m=4" in lines
    assert "xmim_c1 mim_c1 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5" in lines
    assert "vmim_cc mim_cc 0 dc 0 ac 1" in lines


def test_mim_copies_fail_on_a_missing_or_wrong_device(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text("xc1 x gate sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5\n"
                         "xcm vout gate sky130_fd_pr__res_high_po w=0.35 l=10\n")
    with pytest.raises(run.BenchError):
        run.mim_copies(schematic, {"xcc": "cc"})
    with pytest.raises(run.BenchError):
        run.mim_copies(schematic, {"xcm": "cm"})
