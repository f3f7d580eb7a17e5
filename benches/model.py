# ==============================================================================
# model.py  block benches, the model and the macro at four codes
# ==============================================================================

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from benches.figures import SHORT_WINDOW, emit                      # noqa: E402
from benches.sweep import SHORT, simulate, write_deck               # noqa: E402
from enkwad import model                                            # noqa: E402
from enkwad.measure import MeasureError, measure, read_waveform     # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
CORE   = ROOT / "netlist" / "enkwad_core.spice"
JOBS   = 4
CODES  = [0, 5, 10, 15]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SWINGS      = [0.5, 0.75, 1.0, 1.25]     # V peak across the tank
FREQUENCIES = [2.2e9, 2.75e9]            # Hz
OFFSET      = 1e6                        # Hz
REFERENCE   = 50e-6                      # A, the bench's reference sink
REF_STEP    = 1.05                       # reference of the second macro run
MATCH_RUNS  = 30                         # mismatch samples, seeds 1 to 30, at tt
MATCH_CODES = [0, 15]


BOLTZMANN = 1.380649e-23


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures_of(folder):
    """name = number lines of a block deck's log, every value a number."""
    text = (folder / "run.log").read_text(errors="replace")
    values = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{folder.name}: {name} is not a number ({value.strip()!r})") from None
    return values


def need(values, folder, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{folder.name}: no {', '.join(missing)} in run.log")
    return [values[name] for name in names]


def run_all(jobs):
    """jobs maps a folder to the file its run must leave. Any failure stops
    the bench."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        ran = dict(zip(jobs, pool.map(lambda item: simulate(*item), jobs.items())))
    failed = [folder for folder, done in ran.items() if not done]
    if failed:
        raise BenchError("ngspice failed in " + ", ".join(str(folder / "run.log") for folder in failed))


def routing():
    """Wire loads of the core's estimated routing, from the netlist itself."""
    text = CORE.read_text()
    loads = {}
    for name in ("cdrive_ip", "csec_is1", "cgate_line"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{CORE.name} has no {name}")
        loads[name] = found.group(1)
    return {"c_drive": loads["cdrive_ip"], "c_sec": loads["csec_is1"], "c_gate": loads["cgate_line"]}


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def tank_table(folder):
    values = figures_of(folder)
    if need(values, folder, "op_sane")[0] != 1:
        raise BenchError(f"{folder.name}: operating point out of range")
    data = np.loadtxt(folder / "tank.txt", skiprows=1)
    frequency = data[:, 0]
    omega = 2 * np.pi * frequency
    z_pp, z_w, z_ps = (data[:, 1] + 1j * data[:, 2], data[:, 5] + 1j * data[:, 6],
                       data[:, 7] + 1j * data[:, 8])
    inductance = z_w.imag / omega

    # the tank is the bare winding in parallel with C and G, and the secondary
    # current reaches it as H = Z_ps / Z_pp, which is k Z_w / (j w Lp) alone
    rest = 1 / z_pp - 1 / z_w
    coupling = (z_ps / z_pp) * z_w / (1j * omega * inductance)
    return {
        "frequency_hz":       frequency.tolist(),
        "inductance_h":       inductance.tolist(),
        "series_ohm":         z_w.real.tolist(),
        "capacitance_f":      (rest.imag / omega).tolist(),
        "conductance_s":      rest.real.tolist(),
        "coupling":           np.abs(coupling).tolist(),
        "coupling_phase_deg": np.degrees(np.angle(coupling)).tolist(),
    }


def stray_coupling(folder):
    """k' of the bare transformer pair, from the I primary driven."""
    data = np.loadtxt(folder / "tank.txt", skiprows=1)
    return float(np.median(data[:, 11] / data[:, 12]))


def phasor(values, folder, name):
    real, imaginary = need(values, folder, f"{name}_re", f"{name}_im")
    return complex(real, imaginary)


def pair_tables(folders):
    shape = (len(SWINGS), len(FREQUENCIES))
    core_re, core_im = np.zeros(shape), np.zeros(shape)
    codes = {code: {key: np.zeros(shape) for key in model.CODE_KEYS} for code in CODES}
    for (row, column), folder in folders.items():
        values = figures_of(folder)
        drive = phasor(values, folder, "drive")
        if abs(drive / SWINGS[row] - 1) > 1e-3:
            raise BenchError(f"{folder.name}: drive phasor {drive:.4g} is not the swing")
        core = phasor(values, folder, "gm") / drive
        core_re[row, column], core_im[row, column] = core.real, core.imag
        for code in CODES:
            tune = phasor(values, folder, f"pair{code}") / drive
            gate = phasor(values, folder, f"gate{code}") / drive
            codes[code]["tune_re_s"][row, column] = tune.real
            codes[code]["tune_im_s"][row, column] = tune.imag
            codes[code]["gate_re_s"][row, column] = gate.real
            codes[code]["gate_im_s"][row, column] = gate.imag
    return {
        "swing_v":      SWINGS,
        "frequency_hz": FREQUENCIES,
        "core_re_s":    core_re.tolist(),
        "core_im_s":    core_im.tolist(),
        "codes":        {str(code): {key: grid.tolist() for key, grid in table.items()}
                         for code, table in codes.items()},
    }


def common_noise(values, folder, r_noise):
    """Relative noise common to Icore and Itune at each code, the correlated
    part (S_tune + S_core - S_r) / 2 of their logarithms' noise."""
    core = need(values, folder, "core_noise_rthz")[0]
    tune = need(values, folder, *[f"tune_noise{code}_rthz" for code in CODES])
    common = []
    for code, tune_density, r_density in zip(CODES, tune, r_noise):
        cross = (tune_density ** 2 + core ** 2 - r_density ** 2) / 2
        if cross < -0.01 * core ** 2:
            raise BenchError(f"{folder.name}: the core and tuning currents' noise is "
                             f"anticorrelated at code {code}")
        common.append(math.sqrt(max(cross, 0.0)))
    return common


def dac_table(folder, temp_c):
    values = figures_of(folder)
    if need(values, folder, "op_sane")[0] != 1:
        raise BenchError(f"{folder.name}: operating point out of range")
    ohm, density = need(values, folder, "poly_ohm", "poly_noise_a_rthz")
    expected = math.sqrt(4 * BOLTZMANN * (temp_c + model.KELVIN) / ohm)
    if abs(density / expected - 1) > 0.05:
        raise BenchError(f"{folder.name}: the poly resistor's noise is {density / expected:.3f} "
                         f"of sqrt(4kT/R)")
    icore = need(values, folder, "icore_a")[0]
    r_noise = need(values, folder, *[f"r_noise{code}_rthz" for code in CODES])
    return ({"codes": CODES, "icore_a": icore,
             "itune_a": need(values, folder, *[f"itune{code}_a" for code in CODES])},
            r_noise, common_noise(values, folder, r_noise))


def noise_factor(folder, point, temp_c):
    """The gm pair's noise current, weighted by the square of the phase
    sensitivity, over 4kT r_p C / Lp, and the rest of the noise across the
    tank over the same. Equation 12 counts the tank itself as its 1 and the
    coupling pairs through its m, so only the gm pair's share is F."""
    values = figures_of(folder)
    if need(values, folder, "op_sane")[0] != 1:
        raise BenchError(f"{folder.name}: operating point out of range")
    tank = need(values, folder, "tank_total_a2")[0]
    phases = np.array(need(values, folder, *[f"pair_phase{step}_rad" for step in range(8)]))
    pair = np.array(need(values, folder, *[f"pair_phase{step}_a2" for step in range(8)]))

    # the phase of a cosine swing responds as sin, whose mean square is 1/2
    pair_effective = np.mean(pair * np.sin(phases) ** 2) / 0.5
    loss = point.series * point.capacitance / point.inductance
    thermal = 4 * BOLTZMANN * (temp_c + model.KELVIN) * loss
    return pair_effective / thermal, tank / thermal


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def match_header(header, seed, folder):
    """A copy of the corner's header with the kit's mismatch switched on and
    the sample's seed."""
    text = Path(header).read_text()
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=\d\s*$", ".param MC_MM_SWITCH=1", text,
                             flags=re.M)
    text, seeds = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if switches != 1 or seeds > 1:
        raise BenchError("the header has no single mismatch switch and seed to set")
    if not seeds:
        text += f"\n.option seed={seed}\n"
    path = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def match_samples(folders):
    names = ["core_i_a", "core_q_a", "cap_i_f", "cap_q_f"]
    table = {name: [] for name in names}
    table["tune_i_a"] = {str(code): [] for code in MATCH_CODES}
    table["tune_q_a"] = {str(code): [] for code in MATCH_CODES}
    for folder in folders:
        values = figures_of(folder)
        if need(values, folder, "op_sane")[0] != 1:
            raise BenchError(f"{folder.name}: operating point out of range")
        for name in names:
            table[name].append(need(values, folder, name)[0])
        for code in MATCH_CODES:
            table["tune_i_a"][str(code)].append(need(values, folder, f"tune{code}_i_a")[0])
            table["tune_q_a"][str(code)].append(need(values, folder, f"tune{code}_q_a")[0])
    return table


def macro_frequency(folder):
    time, i, q = read_waveform(folder / "static.txt", "vi", "vq")
    result = measure(time, i, q, *SHORT_WINDOW)
    if result.q_lag_deg < 0:
        raise BenchError(f"{folder.name}: Q leads I, the macro runs in the wrong mode")
    return result.frequency


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model.py: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("model.py: SIGNOFF_TEMP is not set to a number", file=sys.stderr)
        return 2

    try:
        return bench(folder, header, netlist, corner, temp_c)
    except (BenchError, model.ModelError, MeasureError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1


def bench(folder, header, netlist, corner, temp_c):
    loads = routing()

    # transistor runs, the macro first since it is the longest. The second
    # macro run of each code moves the reference, so both currents, by REF_STEP.
    jobs, macro, stepped = {}, {}, {}
    for code in CODES:
        macro[code] = folder / f"macro_code{code}"
        write_deck(macro[code], code, header, netlist, deck=SHORT)
        jobs[macro[code]] = "static.txt"
        stepped[code] = folder / f"macro_ref_code{code}"
        write_deck(stepped[code], code, header, netlist, deck=SHORT,
                   params={"iref": f"{REFERENCE * REF_STEP:.6g}"})
        jobs[stepped[code]] = "static.txt"
    tank = folder / "tank"
    write_deck(tank, 0, header, netlist, deck=BLOCKS / "model_tank.sp",
               params={"c_drive": loads["c_drive"], "c_sec": loads["c_sec"]})
    jobs[tank] = "tank.txt"
    dac = folder / "dac"
    write_deck(dac, 0, header, netlist, deck=BLOCKS / "model_dac.sp",
               params={"c_gate": loads["c_gate"]})
    jobs[dac] = "run.log"
    pairs = {}
    for row, swing in enumerate(SWINGS):
        for column, frequency in enumerate(FREQUENCIES):
            pairs[row, column] = folder / f"pairs_{row}_{column}"
            write_deck(pairs[row, column], 0, header, netlist, deck=BLOCKS / "model_pairs.sp",
                       params={"swing": swing, "freq": frequency, "c_sec": loads["c_sec"]})
            jobs[pairs[row, column]] = "run.log"
    matches = []
    if corner == "tt":
        for seed in range(1, MATCH_RUNS + 1):
            matches.append(folder / f"match_{seed}")
            write_deck(matches[-1], 0, match_header(header, seed, matches[-1]), netlist,
                       deck=BLOCKS / "model_match.sp", params={"c_gate": loads["c_gate"]})
            jobs[matches[-1]] = "run.log"
    run_all(jobs)

    # parameters, then the operating points that size the noise runs
    dac_currents, r_noise, common = dac_table(dac, temp_c)
    f_macro = {code: macro_frequency(macro[code]) for code in CODES}
    slopes = [(macro_frequency(stepped[code]) - f_macro[code]) / math.log(REF_STEP)
              for code in CODES]
    data = {"corner": corner, "temp_c": temp_c, "tank": tank_table(tank),
            "pairs": pair_tables(pairs), "dac": dac_currents,
            "noise": {key: [] for key in model.NOISE_KEYS},
            "stray_coupling": stray_coupling(tank)}
    parameters = model.parse(data, "block benches")
    points = {code: model.operating(parameters, code) for code in CODES}

    noise = {}
    for code in CODES:
        noise[code] = folder / f"noise_code{code}"
        write_deck(noise[code], code, header, netlist, deck=BLOCKS / "model_noise.sp",
                   params={"swing": points[code].amplitude, "freq": points[code].frequency,
                           "c_drive": loads["c_drive"], "c_sec": loads["c_sec"]})
    run_all({path: "run.log" for path in noise.values()})
    factors = [noise_factor(noise[code], points[code], temp_c) for code in CODES]
    data["noise"] = {"codes": CODES,
                     "factor": [pair for pair, _ in factors],
                     "r_relative_rthz": r_noise,
                     "common_relative_rthz": common,
                     "common_slope_hz": slopes}
    if matches:
        data["mismatch"] = match_samples(matches)

    path = folder / "model_parameters.json"
    model.save(path, data)
    parameters = model.load(path)

    # model and macro
    results = {code: model.figures(parameters, code, OFFSET) for code in CODES}
    f_model = {code: results[code].point.frequency for code in CODES}
    for code in CODES:
        result = results[code]
        emit(f"f_model_code{code}_ghz", f_model[code] * 1e-9, 5)
        emit(f"f_macro_code{code}_ghz", f_macro[code] * 1e-9, 5)
        emit(f"amp_model_code{code}_v", result.point.amplitude, 4)
        emit(f"r_code{code}", result.point.ratio, 4)
        emit(f"lag_code{code}_deg", math.degrees(result.point.lag), 2)
        index = CODES.index(code)
        emit(f"noise_factor_code{code}", factors[index][0], 3)
        emit(f"noise_rest_code{code}", factors[index][1], 3)
        emit(f"r_noise_code{code}_nrthz", r_noise[index] * 1e9, 2)
        emit(f"common_noise_code{code}_nrthz", common[index] * 1e9, 2)
        emit(f"df_dlnr_code{code}_mhz", result.df_dlnr * 1e-6, 2)
        emit(f"df_dlni_code{code}_mhz", slopes[index] * 1e-6, 3)
        emit(f"df_dlni_model_code{code}_mhz", model.common_sensitivity(parameters, code) * 1e-6, 3)
        emit(f"pn_tank_code{code}_dbc", result.pn_tank_dbc, 2)
        emit(f"pn_r_code{code}_dbc", result.pn_control_dbc, 2)
        emit(f"pn_common_code{code}_dbc", result.pn_common_dbc, 2)
        emit(f"pn_code{code}_dbc", result.pn_dbc, 2)
        emit(f"stray_error_code{code}_deg", result.stray_error_deg, 3)
    error, _ = model.worst_error(f_model, f_macro)
    worst, _ = model.worst_noise({code: results[code].pn_dbc for code in CODES})
    emit("f_err_pct", error, 3)
    emit("pn_1mhz_dbc", worst, 2)
    if matches:
        for code in MATCH_CODES:
            spread = model.quadrature_spread(parameters, code)
            emit(f"quad_model_mean_code{code}_deg", spread.mean_deg, 3)
            emit(f"quad_model_3sigma_code{code}_deg", 3 * spread.sigma_deg, 3)
            emit(f"quad_model_error_code{code}_deg", spread.bound_deg, 3)
    cpu = sum(float((path / "cpu_seconds").read_text()) for path in [*jobs, *noise.values()])
    emit("cpu_s", cpu, 1)
    print("Phase noise is a model estimate from transistor .noise, not a simulation of the oscillator.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
