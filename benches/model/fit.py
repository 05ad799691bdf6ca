"""Model parameters from the block runs of the model bench."""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
PASS_SWEEPS = [(3.3, "saturation"), (2.4, "middle"), (2.1, "triode")]
SIMULATOR_FIGURES = ["undershoot_mv", "overshoot_mv"]
SIMULATOR_VOLTAGES = ["dropout_vout_v", "pg_rise_v", "pg_fall_v", "powerup_vout_v"]


class FitError(RuntimeError):
    pass


def levenberg_marquardt(residual, start, scale, iterations=200):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian, on scaled parameters."""
    scale = np.asarray(scale, float)
    p = np.asarray(start, float) / scale
    r = residual(p * scale)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            step = 1e-6 * max(1.0, abs(p[k]))
            trial = p.copy()
            trial[k] += step
            jacobian[:, k] = (residual(trial * scale) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(20):
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = p + delta
            r_trial = residual(trial * scale)
            if np.all(np.isfinite(r_trial)) and r_trial @ r_trial < cost:
                p, r, cost = trial, r_trial, r_trial @ r_trial
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.linalg.norm(delta) < 1e-10 * (1 + np.linalg.norm(p)):
            break
    return p * scale, cost


def load(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {columns} finite columns")
    return data


# pass device
def ekv(u):
    return np.where(u > 60, 0.25 * u * u, np.log1p(np.exp(np.minimum(u, 60) / 2)) ** 2)


def pass_current(p, vsg, vsd, ut):
    is_pass, vt, n, theta, lam = p
    vp = (vsg - vt) / n
    return is_pass * (ekv(vp / ut) - ekv((vp - vsd) / ut)) * (1 + lam * vsd) / (1 + theta * np.maximum(vp, 0))


def fit_pass(sweeps, ut):
    """sweeps: (vin, data) pairs, data holding the gate voltage and the current with the drain at 1.8 V."""
    vsg = np.concatenate([vin - data[:, 0] for vin, data in sweeps])
    vsd = np.concatenate([np.full(len(data), vin - 1.8) for vin, data in sweeps])
    current = np.abs(np.concatenate([data[:, 1] for _, data in sweeps]))
    used = (current > 5e-6) & (current < 0.1)
    vsg, vsd, current = vsg[used], vsd[used], current[used]
    if used.sum() < 8:
        raise FitError("pass device: too few points between 5 uA and 100 mA")

    # current, slope, mobility and channel factors are fitted as logarithms, so they stay positive
    def unpack(q):
        return [np.exp(q[0]), q[1], np.exp(q[2]), np.exp(q[3]), np.exp(q[4])]

    def residual(q):
        model = pass_current(unpack(q), vsg, vsd, ut)
        return np.log(np.maximum(model, 1e-30) / current)

    q, cost = levenberg_marquardt(residual, [np.log(0.02), 0.8, np.log(1.5), np.log(0.3), np.log(0.05)],
                                  [1, 1, 1, 1, 1])
    rms = np.sqrt(cost / len(current))
    if not np.isfinite(rms) or rms > 0.15:
        raise FitError(f"pass device: fit error {rms:.3f} in log current")
    return unpack(q), rms


# error amplifier
def ea_current(p, error):
    offset, gm, tail, boost, onset, width = p
    e = error - offset
    return tail * np.tanh(gm * e / tail) + 0.5 * boost * (np.tanh((e - onset) / width) + np.tanh((e + onset) / width))


def fit_amplifier(transfer):
    error = transfer[:, 0] - 1.2
    current = transfer[:, 1]
    slope = np.gradient(current, error)
    zero = np.interp(0.0, current, error) if np.all(np.diff(current) > 0) else error[np.argmin(np.abs(current))]
    gm = slope[np.argmin(np.abs(error - zero))]
    top = np.max(np.abs(current))
    start = [zero, gm, 10e-6, top - 10e-6, 0.14, 0.03]

    def residual(p):
        return (ea_current(p, error) - current) / 1e-6

    p, cost = levenberg_marquardt(residual, start, [0.01, 1e-4, 1e-5, 1e-5, 0.1, 0.01])
    rms = np.sqrt(cost / len(current))
    if rms > 2.0:
        raise FitError(f"amplifier transfer: fit error {rms:.2f} uA")
    # the same transfer with the tail, the onset and the boost width taken positive
    if p[5] < 0:
        p[3], p[5] = -p[3], -p[5]
    p[2], p[4] = abs(p[2]), abs(p[4])
    return p, rms


# admittances of the core
def admittance(path):
    data = load(path, 5)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def fit_core(frequency, gate_from_out, gate_from_gate, g_out, drawn):
    """drawn: the capacitances C_M, C_C and C_1 of the core's mim capacitors at the corner, which the
    fit holds, because with all eight free it traded them against GM_5 and C_X."""
    c_m, c_c, c_1 = drawn
    if not all(np.isfinite(drawn)) or min(drawn) <= 0:
        raise FitError(f"core admittances: drawn capacitances {drawn} are not positive")
    used = frequency >= 3e4
    s = 2j * np.pi * frequency[used]
    y_out = gate_from_out[used]
    y_gate = gate_from_gate[used]

    def local(p, s):
        gm_casc, c_x, gm_5, g_x, c_ea = p
        return (s * c_m + s * c_c * gm_casc / (gm_casc + s * c_c) + s * c_1 * gm_5 / (g_x + s * (c_1 + c_x)),
                -(g_out + s * (c_ea + c_m) + s * c_1 * (g_x + s * c_x) / (g_x + s * (c_1 + c_x))))

    # the five free parameters are fitted as logarithms, so they stay positive
    def residual(q):
        model_out, model_gate = local(np.exp(q), s)
        parts = [(model_out - y_out) / np.abs(y_out), (model_gate - y_gate) / np.abs(y_gate)]
        return np.concatenate([np.concatenate([part.real, part.imag]) for part in parts])

    start = np.log([300e-6, 0.3e-12, 50e-6, 33e-6, 0.5e-12])
    q, cost = levenberg_marquardt(residual, start, [1, 1, 1, 1, 1], iterations=400)
    rms = np.sqrt(cost / (4 * len(s)))
    if not np.isfinite(rms) or rms > 0.2:
        raise FitError(f"core admittances: fit error {rms:.3f}, parameters {np.exp(q)}")
    gm_casc, c_x, gm_5, g_x, c_ea = np.exp(q)
    return (c_m, c_c, gm_casc, c_1, c_x, gm_5, g_x, c_ea), rms


def fit_noise(noise):
    frequency, density = noise[:, 0], noise[:, 1]

    def residual(p):
        white, corner = p
        return np.log(white * np.sqrt(1 + corner / frequency) / density)

    p, cost = levenberg_marquardt(residual, [density[-1], 100.0], [1e-7, 100.0])
    return np.abs(p), np.sqrt(cost / len(frequency))


def parameters(folder, vdd, temp, regulator, blocks, core, pgood):
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    omega = 2 * np.pi * 1e6
    found = {}

    # divider and load capacitor
    found["RATIO"] = regulator["light_fb"] / regulator["light_vout"]
    found["R_DIVIDER"] = 1.8 / abs(blocks["divider_current"])
    found["C_OUT"] = abs(blocks["cout_current"]) / omega

    # pass device
    sweeps = [(vin, load(folder / f"pass_{name}.txt", 2)) for vin, name in PASS_SWEEPS]
    (is_pass, vt, n, theta, lam), pass_rms = fit_pass(sweeps, ut)
    found.update(IS_PASS=is_pass, VT_PASS=vt, N_PASS=n, THETA_PASS=theta, LAMBDA_PASS=lam, UT=ut)
    found["VSG_LIGHT"] = vdd - regulator["light_gate"]
    found["VSG_HEAVY"] = vdd - regulator["heavy_gate"]
    wire = []
    for load_name in ("light", "heavy"):
        gate = abs(blocks[f"{load_name}_gate_current"]) / omega
        source = abs(blocks[f"{load_name}_source_current"]) / omega
        drain = abs(blocks[f"{load_name}_drain_current"]) / omega
        found[f"C_GS_{load_name.upper()}"] = source
        found[f"C_GD_{load_name.upper()}"] = drain
        wire.append(gate - source - drain)
    found["C_GATE_WIRE"] = 0.5 * (wire[0] + wire[1])

    # amplifier
    (offset, gm, tail, boost, onset, width), amp_rms = fit_amplifier(load(folder / "transfer.txt", 2))
    frequency, from_fb, _ = admittance(folder / "admittance_fb.txt")
    _, from_gate, _ = admittance(folder / "admittance_gate.txt")
    _, from_vin, _ = admittance(folder / "admittance_vin.txt")
    _, from_out, out_from_out = admittance(folder / "admittance_out.txt")
    g_out = -from_gate[0].real
    if g_out <= 0:
        raise FitError("amplifier output conductance is not positive")

    # 3 dB point of the transconductance, between the last sample above it and the first below
    magnitude = np.abs(from_fb)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if len(below) == 0:
        raise FitError("amplifier transconductance does not fall by 3 dB below 100 MHz")
    pair = [below[0], below[0] - 1]
    f_ea = np.exp(np.interp(np.log(magnitude[0] / np.sqrt(2)), np.log(magnitude[pair]), np.log(frequency[pair])))
    found.update(E_OFFSET=offset, GM_EA=gm, I_TAIL=tail, I_BOOST=boost,
                 E_BOOST=onset, W_BOOST=width, F_EA=f_ea, G_OUT=g_out,
                 GATE_REF=regulator["light_gate"], VIN_REF=vdd,
                 SUPPLY_SHARE=from_vin[0].real / g_out)

    # core admittances
    drawn = [core[f"{name}_capacitance"] for name in ("cm", "cc", "c1")]
    (c_m, c_c, gm_casc, c_1, c_x, gm_5, g_x, c_ea), core_rms = fit_core(frequency, from_out, from_gate, g_out,
                                                                        drawn)
    found.update(C_M=c_m, C_C=c_c, GM_CASC=gm_casc, C_1=c_1, C_X=c_x, GM_5=gm_5, G_X=g_x, C_EA=c_ea)
    # m5 is eight units of the replica m6, which shares the pin
    found["I_5"] = abs(core["core_vout_current"]) * 8 / 9
    low_capacitance = -out_from_out[0].imag / (2 * np.pi * frequency[0]) - c_c - c_m
    found["TAU_HOLD"] = max(low_capacitance / gm_5, 1e-7)
    found["X_REF"] = regulator["light_x"]

    # noise and power-good
    (white, corner), noise_rms = fit_noise(load(folder / "noise.txt", 2))
    found.update(NOISE_WHITE=white, NOISE_CORNER=corner)
    found.update(PG_RISE=pgood["pg_rise_v"], PG_FALL=pgood["pg_fall_v"], PG_DELAY=pgood["pg_delay_ns"] * 1e-9)

    found["fit_pass_log_rms"] = pass_rms
    found["fit_amplifier_rms_ua"] = amp_rms
    found["fit_core_rms"] = core_rms
    found["fit_noise_log_rms"] = noise_rms
    return found


def write_parameters(path, found, source):
    lines = [f"// model parameters, written by benches/model/run.py from the {source}"]
    fits = [name for name in found if name.startswith("fit_")]
    for name in fits:
        lines.append(f"// {name} {found[name]:.4g}")
    names = [name for name in found if not name.startswith("fit_")]
    for index, name in enumerate(names):
        comma = "," if index < len(names) - 1 else ""
        lines.append(f".{name}({found[name]:.8g}){comma}")
    path.write_text("\n".join(lines) + "\n")
