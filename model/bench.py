import os
import sys
from pathlib import Path

from measure.headroom import render
from measure.spice import command_paths
from measure.wrdata import MeasureError, read_columns
from trim.bench import CORE_INCLUDES, SimulationError, prepare_dir, run_ngspice

from . import fit

REPO = Path(__file__).resolve().parent.parent
OSDI = REPO / "build" / "model" / "ccii.osdi"
WRAPPER = REPO / "model" / "ccii_core.spice"
TIMEOUT_S = 900

# photodiode model at x, as in the benches
R_PD = 1e6
C_PD = 2e-12
CODES = 64


def run_deck(template, workdir, name, **fields):
    deck = workdir / f"{name}.sp"
    deck.write_text(render((REPO / template).read_text(), **fields))
    run_ngspice(deck, TIMEOUT_S)


def complex_column(columns, name):
    values = columns[name]
    return [complex(value) for value in values]


def transistor_runs(header, netlist, workdir):
    includes = "\n".join(f".include {REPO / name}" for name in CORE_INCLUDES)
    fixture = includes + f"\n.include {REPO / 'benches' / 'core_fixture.inc'}"
    run_deck("benches/model_loop.sp", workdir, "model_loop", header=header, netlist=netlist, includes=fixture)
    run_deck("benches/model_core.sp", workdir, "model_core", header=header, netlist=netlist, includes=includes)


def fit_parameters(workdir):
    """The model's parameters from the transistor runs in workdir, and the transistors' own figures."""
    loop_all = read_columns(workdir / "model_loop_all.txt", ["frequency", "g_all", "conveyed"])
    loop_fast = read_columns(workdir / "model_loop_fast.txt", ["frequency", "g_fast"])
    trim = read_columns(workdir / "model_trim.txt", ["trim_code", "offset_v", "z_current", "x_current"])
    follow = read_columns(workdir / "model_follow.txt", ["y_in", "x_out"])
    convey = read_columns(workdir / "model_convey.txt", ["ix", "iz", "x_level"])
    ac = read_columns(workdir / "model_ac.txt", ["frequency", "transfer", "zx"])
    noise = read_columns(workdir / "model_noise.txt", ["frequency", "in_spectrum"])

    frequency = loop_all["frequency"]
    if frequency != loop_fast["frequency"]:
        raise MeasureError("the two loop runs have different frequencies")
    g_all = complex_column(loop_all, "g_all")
    g_fast = complex_column(loop_fast, "g_fast")
    g_hf, f_f = fit.fast_path(frequency, g_fast)
    f_z = fit.slow_zero(frequency, g_all, g_fast, g_hf, f_f)

    ix, iz, x_level = convey["ix"], convey["iz"], convey["x_level"]
    r_x_dc = fit.slope(ix, x_level)
    if r_x_dc <= 0:
        raise MeasureError(f"x falls as current enters it ({r_x_dc:g} Ohm)")
    g_dc = max(1 / r_x_dc, 1.01 * g_hf)
    ai = fit.slope(ix, iz)

    codes = [round(value) for value in trim["trim_code"]]
    offsets = trim["offset_v"]
    weights = fit.bit_weights(codes, offsets)
    at_32 = codes.index(32)
    vos = offsets[at_32]
    iz0 = trim["z_current"][at_32] - ai * trim["x_current"][at_32]

    av = fit.slope(follow["y_in"], follow["x_out"])

    conveyed = complex_column(loop_all, "conveyed")
    f_c = fit.conveyor_pole(frequency, conveyed)

    def loop(f):
        return fit.loop_admittance(f, g_hf, f_z, f_f, g_dc)

    ac_frequency = ac["frequency"]
    z_x = complex_column(ac, "zx")
    c_x = fit.x_capacitance(ac_frequency, z_x, loop, R_PD, C_PD)
    transfer = [abs(value) for value in complex_column(ac, "transfer")]
    bandwidth = fit.minus_3db(ac_frequency, transfer)
    r_x_1mhz = abs(fit.interpolate(ac_frequency, z_x, 1e6))

    in_white, e_n, in_low, f_low = fit.noise_parts(noise["frequency"], noise["in_spectrum"], c_x, C_PD)
    in_1mhz = fit.interpolate(noise["frequency"], noise["in_spectrum"], 1e6)

    parameters = {"g_hf": g_hf, "f_z": f_z, "f_f": f_f, "g_dc": g_dc, "c_x": c_x, "av": av, "vos": vos,
                  "ai": ai, "f_c": f_c, "iz0": iz0, "in_white": in_white, "e_n": e_n, "in_low": in_low, "f_low": f_low}
    parameters.update({f"w{bit}": weight for bit, weight in enumerate(weights)})
    transistors = {"bw_hz": bandwidth, "r_x_1mhz": r_x_1mhz, "r_x_dc": r_x_dc, "in_1mhz": in_1mhz}
    return parameters, transistors


def parameter_lines(parameters, vdd, yv, temperature):
    lines = [f".param vdd={vdd} yv={yv} y_ref={yv} i_supply=0.7m"]
    lines += [f".param {name}={value:.9g}" for name, value in sorted(parameters.items())]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    return "\n".join(lines) + "\n"


def model_run(parameters, workdir, vdd, yv, temperature):
    """Bandwidth, r_x at 1 MHz and the trim transfer of the model with the fitted parameters."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI}: not built (make model)")
    (workdir / "model_parameters.spice").write_text(parameter_lines(parameters, vdd, yv, temperature))
    init = workdir / ".spiceinit"
    init.write_text(init.read_text() + f"osdi {OSDI}\n")
    run_deck("benches/model_check.sp", workdir, "model_check",
             parameters=workdir / "model_parameters.spice", model=WRAPPER)
    ac = read_columns(workdir / "model_check_ac.txt", ["frequency", "transfer", "zx"])
    transfer = [abs(value) for value in complex_column(ac, "transfer")]
    bandwidth = fit.minus_3db(ac["frequency"], transfer)
    r_x_1mhz = abs(fit.interpolate(ac["frequency"], complex_column(ac, "zx"), 1e6))
    staircase = read_columns(workdir / "model_check_trim.txt", ["trim_code", "offset_mv"])
    if [round(value) for value in staircase["trim_code"]] != list(range(CODES)):
        raise MeasureError(f"model trim transfer: codes are not 0 to {CODES - 1}")
    noise = read_columns(workdir / "model_check_noise.txt", ["frequency", "in_spectrum"])
    in_1mhz = fit.interpolate(noise["frequency"], noise["in_spectrum"], 1e6)
    offsets = staircase["offset_mv"]
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    return {"bw_hz": bandwidth, "r_x_1mhz": r_x_1mhz, "in_1mhz": in_1mhz, "trim_step_max_mv": max(steps),
            "trim_step_min_mv": min(steps)}


UNITS = {"g_hf": ("g_hf_ms", 1e3), "f_z": ("f_z_mhz", 1e-6), "f_f": ("f_f_mhz", 1e-6), "g_dc": ("g_dc_s", 1),
         "c_x": ("c_x_pf", 1e12), "av": ("av", 1), "vos": ("vos_mv", 1e3), "ai": ("ai", 1),
         "f_c": ("f_c_mhz", 1e-6), "iz0": ("iz0_ua", 1e6), "in_white": ("in_white_pa_rthz", 1e12),
         "e_n": ("e_n_nv_rthz", 1e9), "in_low": ("in_low_pa_rthz", 1e12), "f_low": ("f_low_khz", 1e-3)}
UNITS.update({f"w{bit}": (f"w{bit}_mv", 1e3) for bit in range(6)})


def report(parameters, transistors, model):
    lines = [f"{UNITS[name][0]} = {value * UNITS[name][1]:.6g}" for name, value in parameters.items()]
    lines += [
        f"bw_transistors_mhz = {transistors['bw_hz'] / 1e6:.6g}",
        f"bw_model_mhz = {model['bw_hz'] / 1e6:.6g}",
        f"rx_transistors_ohm = {transistors['r_x_1mhz']:.6g}",
        f"rx_model_ohm = {model['r_x_1mhz']:.6g}",
        f"noise_transistors_pa_rthz = {transistors['in_1mhz'] * 1e12:.6g}",
        f"noise_model_pa_rthz = {model['in_1mhz'] * 1e12:.6g}",
        f"trim_step_max_mv = {model['trim_step_max_mv']:.6g}",
        f"trim_step_min_mv = {model['trim_step_min_mv']:.6g}",
        f"bw_error_pct = {100 * (model['bw_hz'] / transistors['bw_hz'] - 1):.6g}",
    ]
    return "\n".join(lines) + "\n"


def main(environ=None):
    environ = os.environ if environ is None else environ
    paths = command_paths(environ, "model", ("SIGNOFF_VDD",))
    if paths is None:
        return 2
    header, netlist, workdir = paths
    temperature = environ.get("SIGNOFF_TEMP")
    yv = environ.get("SIGNOFF_YV", "1.5")
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        prepare_dir(workdir)
        transistor_runs(header, netlist, workdir)
        parameters, transistors = fit_parameters(workdir)
        prepare_dir(workdir)
        model = model_run(parameters, workdir, environ["SIGNOFF_VDD"], yv, temperature)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(parameters, transistors, model))
    return 0
