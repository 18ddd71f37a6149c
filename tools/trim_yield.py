"""Run the production trim on draws of the model and write doc/trim_yield.rst and its plot."""
import argparse
import contextlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from measure.wrdata import MeasureError, read_columns  # noqa: E402
from model.bench import OSDI, WRAPPER, parameter_lines  # noqa: E402
from trim.bench import SimulationError, make_measure, prepare_dir  # noqa: E402
from trim.logs import LogError  # noqa: E402
from trim.search import CODE_MAX, CODE_MID, TrimResult, search_code, worst_sample  # noqa: E402

CONFIG = "signoff/ccii.toml"
BENCHES = ("trim", "trimdac", "zoffset")
CORNER = "tt"
SAMPLES = 25
OUT = REPO / "build" / "yield"
DOC = REPO / "doc" / "trim_yield.rst"
PLOT = REPO / "doc" / "trim_yield.png"

SEED = 20260
DRAWS = 1000
WORKERS = 4

# the slowest trimdac samples fall back to a transient op at half of the codes and need more than
# the 30 minutes that signoff allows a deck, so the runs go through a configuration that only adds
# patience to signoff/ccii.toml
PATIENCE = 3

# production trim conditions, as in the trim bench at tt
VDD = 3.3
YV = 1.5
TEMPERATURE = 27.0
LIMIT_MV = 0.5

# channel read window and integrator, and the swing of the 20 uA, 100 ns pulse
WINDOW_S = 155e-9
C_INTEGRATOR = 4e-12
SWING_V = 20e-6 * 100e-9 / C_INTEGRATOR

PARAMETERS = ("g_hf", "f_z", "f_f", "g_dc", "c_x", "av", "vos", "w0", "w1", "w2", "w3", "w4", "w5",
              "ai", "f_c", "iz0", "in_white", "e_n", "in_low", "f_low")
BITS = 6
CODES = 64

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


class YieldError(Exception):
    pass


# reading the runs

def read_figure(path, name):
    """The one value printed as 'name = number' in a log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise YieldError(f"{path}: cannot read ({error.strerror})") from None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise YieldError(f"{path}: {len(values)} lines '{name} = number', expected one")
    if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
        raise YieldError(f"{path}: {name} value {values[0]!r} is not a number")
    return float(values[0])


def bit_weights(codes, offsets):
    """Weights of the six bits from the offset at every code, each its own step against code 32.

    Bit 5 is the step from code 0 to code 32, the others the step from code 32 to 32 + 2^bit.
    """
    if len(codes) != len(offsets):
        raise YieldError(f"{len(codes)} codes against {len(offsets)} offsets")
    if not all(math.isfinite(code) and code == round(code) for code in codes):
        raise YieldError("a trim code is not a whole number")
    by_code = {round(code): offset for code, offset in zip(codes, offsets)}
    if len(codes) != CODES or sorted(by_code) != list(range(CODES)):
        raise YieldError(f"the codes are not 0 to {CODES - 1}, each once")
    if not all(map(math.isfinite, offsets)):
        raise YieldError("an offset is not finite")
    weights = [by_code[CODE_MID + 2 ** bit] - by_code[CODE_MID] for bit in range(BITS - 1)]
    weights.append(by_code[CODE_MID] - by_code[0])
    return weights


def read_weights(path):
    columns = read_columns(path, ["trim_code", "offset_mv"])
    return bit_weights(columns["trim_code"], columns["offset_mv"])


def read_parameters(path):
    """The model's .param values, which must have been fitted at 3.3 V and 27 C."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise YieldError(f"{path}: cannot read ({error.strerror})") from None
    values, temperature = {}, None
    for number, line in enumerate(lines, 1):
        if line.lower().startswith(".temp"):
            temperature = line.split()[1:]
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise YieldError(f"{path}:{number}: not a .param line: {line.strip()!r}")
        for name, value in ASSIGNMENT.findall(match.group(1)):
            values[name] = value
    missing = [name for name in PARAMETERS + ("vdd",) if name not in values]
    if missing:
        raise YieldError(f"{path}: no value for {', '.join(missing)}")
    parameters = {}
    for name in PARAMETERS:
        if not NUMBER.fullmatch(values[name]) or not math.isfinite(float(values[name])):
            raise YieldError(f"{path}: {name}={values[name]} is not a number")
        parameters[name] = float(values[name])
    if values["vdd"] != f"{VDD:g}" or temperature is None or temperature != [f"{TEMPERATURE:g}"]:
        raise YieldError(f"{path}: fitted at vdd={values['vdd']}, .temp {temperature}, "
                         f"expected {VDD:g} V and {TEMPERATURE:g} C")
    return parameters


def printed_figure(text, label, name):
    """One figure of the line 'LABEL: name=value, ...' that signoff sim printed for a group of runs.

    The value is a number, or (low, high, sigma) over samples. A failed run prints no figures.
    """
    lines = [line for line in text.splitlines() if line.startswith(label + ": ")]
    if len(lines) != 1:
        raise YieldError(f"signoff sim printed {len(lines)} lines for {label!r}, expected one")
    rest = lines[0][len(label) + 2:]
    words = dict(word.partition("=")[::2] for word in rest.split(", ") if "=" in word)
    if name not in words:
        raise YieldError(f"{label}: no figure {name}: {rest[:300]}")
    value = words[name]
    spread = re.fullmatch(rf"({NUMBER.pattern})\.\.({NUMBER.pattern})\(sigma ({NUMBER.pattern})\)", value)
    if spread:
        return tuple(float(part) for part in spread.groups())
    if NUMBER.fullmatch(value):
        return float(value)
    raise YieldError(f"{label}: {name}={value} is not a figure")


def close(value, printed, digits):
    return abs(value - printed) <= 0.5 * 10 ** (1 - digits) * abs(printed) * 1.01 + 1e-12


def check_spread(values, text, label, name):
    """The values read from the run folders against the range and sigma that signoff printed."""
    printed = printed_figure(text, label, name)
    if not isinstance(printed, tuple):
        raise YieldError(f"{label}: {name} is one value, expected a spread over samples")
    low, high, sigma = printed
    if not (close(min(values), low, 5) and close(max(values), high, 5) and close(sigma_of(values), sigma, 3)):
        raise YieldError(f"{label} {name}: the run folders give {min(values):.5g}..{max(values):.5g} "
                         f"(sigma {sigma_of(values):.3g}), signoff printed {low:.5g}..{high:.5g} (sigma {sigma:.3g})")


def sigma_of(values):
    return float(numpy.std(values, ddof=1))


def schematic_cells(text):
    """The cells that signoff sim ran from their schematics, as its closing line names them."""
    lines = [line for line in text.splitlines() if line.startswith("Not a sign-off.")]
    if len(lines) != 1:
        raise YieldError("signoff sim printed no closing line 'Not a sign-off. ...'")
    match = re.search(r"Schematic of (.*?); runs in", lines[0])
    return match.group(1) if match else ""


def sample_folders(out, bench):
    root = out / "spec" / bench
    folders = [root / f"{CORNER}_sample_{sample}" for sample in range(1, SAMPLES + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise YieldError(f"{root}: no run folder {', '.join(missing[:3])}")
    return folders


# transistor and model runs

@dataclass
class Transistors:
    offsets_mv: list
    weights_mv: numpy.ndarray
    z_currents_ua: list


def write_config(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'include = "{CONFIG}"\npatience = {PATIENCE}\n')
    return path


def run_signoff(config, benches, out, samples=None):
    command = ["signoff", "sim", str(config.relative_to(REPO)), *benches, "--corner", CORNER,
               "--out", str(out.relative_to(REPO)), "-j", str(WORKERS)]
    if samples:
        command += ["--samples", str(samples)]
    print(" ".join(command), flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise YieldError(f"cannot start signoff: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="", flush=True)

    # signoff sim exits 1 on a missed row as well, so failed runs are found in the group lines
    if done.returncode not in (0, 1):
        tail = (done.stdout + done.stderr).strip()[-400:]
        raise YieldError(f"signoff sim {' '.join(benches)} exited with {done.returncode}: {tail}")
    return done.stdout


def read_transistors(out, text):
    trim_runs = sample_folders(out, "trim")
    offsets = [read_figure(folder / "command.log", "offset_before_mv") for folder in trim_runs]
    check_spread(offsets, text, f"trim {CORNER} mismatch", "offset_before_mv")

    weights, lows = [], []
    for folder in sample_folders(out, "trimdac"):
        weights.append(read_weights(folder / "trimdac.txt"))
        lows.append(read_figure(folder / "post.log", "low_mv"))
    check_spread(lows, text, f"trimdac {CORNER} mismatch", "low_mv")
    for weight, low, folder in zip(weights, lows, sample_folders(out, "trimdac")):
        if not close(-weight[-1], low, 5):
            raise YieldError(f"{folder}: bit 5 weight {weight[-1]:.6g} mV against low_mv {low:.6g} mV")

    currents = [read_figure(folder / "run.log", "z_offset_ua") for folder in sample_folders(out, "zoffset")]
    check_spread(currents, text, f"zoffset {CORNER} mismatch", "z_offset_ua")
    return Transistors(offsets, numpy.array(weights), currents)


def read_model(out, text):
    parameters = read_parameters(out / "spec" / "model" / CORNER / "model_parameters.spice")
    scales = {"vos": ("vos_mv", 1e3), "iz0": ("iz0_ua", 1e6)}
    scales.update({f"w{bit}": (f"w{bit}_mv", 1e3) for bit in range(BITS)})
    for name, (figure, scale) in scales.items():
        printed = printed_figure(text, f"model {CORNER}", figure)
        if isinstance(printed, tuple) or not close(parameters[name] * scale, printed, 5):
            raise YieldError(f"model_parameters.spice gives {name}={parameters[name]:.6g}, "
                             f"signoff printed {figure}={printed}")
    return parameters


# draws

def draw_parameters(nominal, transistors, count, seed):
    """Parameter sets of the draws.

    Each draw takes its numbers from the generator in turn, so a shorter run repeats the first draws
    of a longer one.
    """
    generator = numpy.random.default_rng(seed)
    sigma_vos = sigma_of(transistors.offsets_mv) * 1e-3
    sigma_iz0 = sigma_of(transistors.z_currents_ua) * 1e-6
    weights = transistors.weights_mv * 1e-3
    mean, covariance = weights.mean(axis=0), numpy.cov(weights, rowvar=False)
    draws = []
    for _ in range(count):
        parameters = dict(nominal)
        parameters["vos"] = generator.normal(nominal["vos"], sigma_vos)
        drawn = generator.multivariate_normal(mean, covariance, method="svd", check_valid="raise")
        parameters.update({f"w{bit}": float(drawn[bit]) for bit in range(BITS)})
        parameters["iz0"] = generator.normal(nominal["iz0"], sigma_iz0)
        draws.append({name: float(value) for name, value in parameters.items()})
    return draws


@dataclass
class Draw:
    index: int
    parameters: dict
    result: TrimResult | None = None
    failure: str = ""


def trim_draw(index, parameters, folder):
    """The production trim of one draw of the model, in a folder of its own."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        prepare_dir(folder)
        with open(folder / ".spiceinit", "a") as init:
            init.write(f"osdi {OSDI}\n")
        header = folder / "draw.spice"
        header.write_text(parameter_lines(parameters, VDD, YV, f"{TEMPERATURE:g}"))
        measure = make_measure(header, WRAPPER, folder, TEMPERATURE, includes=[])
        with open(folder / "trim.log", "w") as log, contextlib.redirect_stderr(log):
            result = search_code(measure)
    except (SimulationError, LogError, OSError, ValueError) as error:
        return Draw(index, parameters, failure=" ".join(str(error).split())[:300])
    return Draw(index, parameters, result)


def run_draws(draws, folder, workers=WORKERS):
    if not OSDI.is_file():
        raise YieldError(f"{OSDI}: not built (make model)")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(trim_draw, index, parameters, folder / f"{index:04d}")
                   for index, parameters in enumerate(draws)]
        done = []
        for index, future in enumerate(futures):
            try:
                done.append(future.result())
            except Exception as error:  # a worker that died leaves its draw as a failure
                done.append(Draw(index, draws[index], failure=f"worker failed: {error!r}"))
            if (index + 1) % 100 == 0:
                print(f"trim_yield: {index + 1} of {len(draws)} draws trimmed", flush=True)
    return done


# figures of the record

def failure_reason(draw, limit=LIMIT_MV):
    if draw.result is None:
        return draw.failure or "no result"
    after = draw.result.offset_after_mv
    if abs(after) > limit:
        where = " (end of the code range)" if draw.result.code in (0, CODE_MAX) else ""
        return f"offset after trim {after:+.3f} mV, beyond {limit:g} mV at code {draw.result.code}{where}"
    return ""


def passed(draws, limit=LIMIT_MV):
    return [draw for draw in draws if not failure_reason(draw, limit)]


def worst_draw(draws):
    """The trimmed draw with the largest |offset after|, ties broken by trim.search.worst_sample's key."""
    trimmed = [draw for draw in draws if draw.result is not None]
    if not trimmed:
        raise YieldError("no draw was trimmed")
    worst = worst_sample([draw.result for draw in trimmed])
    return min((draw for draw in trimmed if draw.result == worst), key=lambda draw: draw.index)


def integrator_error_v(iz0):
    """Voltage that a dark z current (A) leaves on the integrator over the read window."""
    return iz0 * WINDOW_S / C_INTEGRATOR


def swing_share(error_v):
    return error_v / SWING_V


def statistics(values):
    values = numpy.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "sigma": sigma_of(values), "min": float(values.min()),
            "max": float(values.max())}


# record

def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise YieldError(f"cannot read the git revision: {error}") from None
    return head, bool(changed)


def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_record(record, path):
    head, changed = record["revision"]
    transistors, nominal, draws = record["transistors"], record["nominal"], record["draws"]
    count = len(draws)
    good = passed(draws)
    trimmed = [draw for draw in draws if draw.result is not None]
    failing = [draw for draw in draws if failure_reason(draw)]
    offsets = ["No draw was trimmed.", ""]
    if trimmed:
        worst = worst_draw(draws)
        before = statistics([draw.result.offset_before_mv for draw in trimmed])
        after = statistics([draw.result.offset_after_mv for draw in trimmed])
        offsets = [
            *table("Offset of the trimmed draws", ["Offset (mV)", "Mean", "Sigma", "Least", "Greatest"], [
                [name, f"{values['mean']:+.4f}", f"{values['sigma']:.4f}", f"{values['min']:+.4f}",
                 f"{values['max']:+.4f}"] for name, values in (("Before trim (code 32)", before), ("After trim", after))]),
            f"The worst draw is {worst.index:04d}, trimmed to code {worst.result.code} from"
            f" {worst.result.offset_before_mv:+.4f} mV to {worst.result.offset_after_mv:+.4f} mV in"
            f" {worst.result.measurements} operating points.",
            "",
        ]
    errors_v = [integrator_error_v(draw.parameters["iz0"]) for draw in draws]
    error = statistics(errors_v)
    largest = max(errors_v, key=abs)
    weights = transistors.weights_mv
    source = f"{CORNER}, {SAMPLES} mismatch samples"
    dirty = " The checkout had uncommitted changes to tracked files." if changed else ""

    sample_runs = f"``signoff sim {record['config']} {' '.join(BENCHES)} --corner {CORNER} --samples {SAMPLES}``"
    model_run = f"``signoff sim {record['config']} model --corner {CORNER}``"
    def netlists(cells):
        plain = " and ".join(cells.rsplit(", ", 1))
        rest = f" and {plain} from their schematics" if plain else ""
        return f"the drawn cells from their extracted layout (capacitance only){rest}"

    if record["schematics"][0] == record["schematics"][1]:
        simulated = f"Both simulate {netlists(record['schematics'][0])}."
    else:
        simulated = (f"The first simulates {netlists(record['schematics'][0])}, and the second"
                     f" {netlists(record['schematics'][1])}.")
    unsimulated = count - len(trimmed)

    lines = [
        "Trim yield",
        "==========",
        "",
        f"Written by tools/trim_yield.py (``make yield``) on {record['date']} at revision {head},"
        f" seed {SEED}.{dirty}",
        "",
        f"The production trim (successive approximation over the 6-bit code, ``trim.search.search_code``)"
        f" was run through ngspice on {count} draws of the Verilog-A model at {TEMPERATURE:g} C and {VDD:g} V"
        f" with Y at {YV:g} V. Every figure in this section comes from the model, whose parameters were"
        f" fitted on the extracted core at {CORNER} by the model bench. The offset, the six bit weights and the"
        f" dark Z current of each draw were drawn from their spread over {SAMPLES} mismatch samples of the"
        f" trim, trimdac and zoffset benches at {CORNER}, and every other parameter was held at its fitted"
        " value.",
        "",
        f"The transistor runs were {sample_runs} and {model_run}. {record['config']} includes {CONFIG} and"
        f" sets patience = {PATIENCE} alone, because the slowest trimdac samples need more than the 30 minutes"
        f" that signoff allows a deck. {simulated}",
        "",
        *table("Drawn parameters", ["Parameter", "Distribution", "Transistor run"], [
            ["vos (offset at code 32)",
             f"normal, mean {nominal['vos'] * 1e3:.4f} mV (fitted), sigma {sigma_of(transistors.offsets_mv):.3f} mV",
             f"offset_before_mv of the trim bench, {source} (mean {numpy.mean(transistors.offsets_mv):+.3f} mV)"],
            ["w0 to w5 (bit weights)",
             "joint normal with the mean and covariance of the samples' weights",
             f"trimdac bench, {source}, weights from each run's trimdac.txt"],
            ["iz0 (dark Z current)",
             f"normal, mean {nominal['iz0'] * 1e6:.4f} uA (fitted), sigma {sigma_of(transistors.z_currents_ua):.4f} uA",
             f"z_offset_ua of the zoffset bench, {source} (mean {numpy.mean(transistors.z_currents_ua):+.4f} uA)"],
        ], [20, 40, 40]),
        "The weight of bit 0 to 4 in a sample is its offset at code 32 + 2^bit less the one at code 32,"
        " and the weight of bit 5 is the offset at code 32 less the one at code 0. Sigmas are sample"
        " standard deviations.",
        "",
        *table("Bit weights of the trimdac samples", ["Bit", "Mean (mV)", "Sigma (mV)", "Fitted at tt (mV)"], [
            [str(bit), f"{weights[:, bit].mean():.4f}", f"{weights[:, bit].std(ddof=1):.4f}",
             f"{nominal[f'w{bit}'] * 1e3:.4f}"] for bit in range(BITS)]),
        "Results",
        "-------",
        "",
        f"{len(good)} of {count} draws ({100 * len(good) / count:.1f} %) end within {LIMIT_MV:g} mV after trim."
        + (f" {unsimulated} of the draws failed to simulate and count as failing." if unsimulated
           else " Every draw simulated."),
        "",
        *offsets,
        ".. image:: trim_yield.png",
        "",
        "Integrator error",
        "----------------",
        "",
        f"The dark Z current of each draw flows into the {C_INTEGRATOR * 1e12:g} pF integrator over the"
        f" {WINDOW_S * 1e9:g} ns read window of the channel. The share is taken of the {SWING_V:g} V swing"
        " that the 20 uA, 100 ns pulse of the channel gives.",
        "",
        *table("Integrator error over the draws", ["Error", "Mean", "Sigma", "Largest magnitude"], [
            ["Voltage (mV)", f"{error['mean'] * 1e3:+.4f}", f"{error['sigma'] * 1e3:.4f}", f"{largest * 1e3:+.4f}"],
            ["Share of the swing (%)", f"{100 * swing_share(error['mean']):+.4f}",
             f"{100 * swing_share(error['sigma']):.4f}", f"{100 * swing_share(largest):+.4f}"],
        ]),
        "Failing draws",
        "-------------",
        "",
    ]
    if failing:
        lines += table("", ["Draw", "vos (mV)", "Code", "After (mV)", "Reason"], [
            [f"{draw.index:04d}", f"{draw.parameters['vos'] * 1e3:+.4f}",
             str(draw.result.code) if draw.result else "none",
             f"{draw.result.offset_after_mv:+.4f}" if draw.result else "none",
             failure_reason(draw).replace("|", "/")] for draw in failing], [10, 15, 10, 15, 50])
    else:
        lines += [f"No draw failed. Every draw simulated and ended within {LIMIT_MV:g} mV.", ""]
    lines += ["The decks and logs of the draws are kept in build/yield/draws/, and those of the transistor"
              " runs in build/yield/transistors/ and build/yield/model/."]
    path.write_text("\n".join(lines) + "\n")


def write_plot(record, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    head, changed = record["revision"]
    trimmed = [draw for draw in record["draws"] if draw.result is not None]
    before = [draw.result.offset_before_mv for draw in trimmed]
    after = [draw.result.offset_after_mv for draw in trimmed]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 3.5), dpi=100)
    for axes, values, title in ((left, before, "before trim (code 32)"), (right, after, "after trim")):
        axes.hist(values, bins=40, color="tab:blue")
        for limit in (-LIMIT_MV, LIMIT_MV):
            axes.axvline(limit, color="tab:red", linewidth=1)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Y-to-X offset (mV)", fontsize=8)
        axes.tick_params(labelsize=7)
    left.set_ylabel("draws", fontsize=8)
    reach = max([1.2 * LIMIT_MV] + [1.1 * abs(value) for value in after])
    right.set_xlim(-reach, reach)
    figure.suptitle(f"tools/trim_yield.py (make yield), {record['date']}, {head}{' (modified)' if changed else ''},"
                    f" seed {SEED}\nmodel fitted at tt, {len(record['draws'])} draws, sigmas from trim, trimdac"
                    f" and zoffset at tt, {SAMPLES} samples; limits at ±{LIMIT_MV:g} mV", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "tools/trim_yield.py (make yield)",
                                   "Description": f"{record['date']} {head} seed {SEED}"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS, help="number of model draws")
    args = parser.parse_args(argv)
    if args.draws < 1:
        parser.error("--draws must be 1 or more")
    if not os.environ.get("PDK_ROOT"):
        print("trim_yield: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        checkout = revision()
        OUT.mkdir(parents=True, exist_ok=True)
        config = write_config(OUT / "ccii_yield.toml")
        text = run_signoff(config, BENCHES, OUT / "transistors", SAMPLES)
        transistors = read_transistors(OUT / "transistors", text)
        model_text = run_signoff(config, ["model"], OUT / "model")
        nominal = read_model(OUT / "model", model_text)
        schematics = (schematic_cells(text), schematic_cells(model_text))

        benches_done = time.monotonic()
        draws = run_draws(draw_parameters(nominal, transistors, args.draws, SEED), OUT / "draws")
        draws_done = time.monotonic()

        record = {"revision": checkout, "date": date.today().isoformat(), "transistors": transistors,
                  "nominal": nominal, "draws": draws, "config": config.relative_to(REPO),
                  "schematics": schematics}
        write_record(record, DOC)
        write_plot(record, PLOT)
    except (YieldError, MeasureError, SimulationError, LogError, OSError, ValueError,
            numpy.linalg.LinAlgError) as error:
        print(f"trim_yield: error: {error}", file=sys.stderr)
        return 1

    unsimulated = [draw for draw in draws if draw.result is None]
    print(f"trim_yield: {len(passed(draws))} of {len(draws)} draws within {LIMIT_MV:g} mV;"
          f" transistor runs {benches_done - start:.0f} s, draws {draws_done - benches_done:.0f} s")
    if len(unsimulated) < len(draws):
        worst = worst_draw(draws)
        print(f"trim_yield: worst draw {worst.index:04d} at code {worst.result.code},"
              f" {worst.result.offset_after_mv:+.4f} mV after trim")
    print(f"trim_yield: wrote {DOC.relative_to(REPO)} and {PLOT.relative_to(REPO)}")
    if unsimulated:
        print(f"trim_yield: error: {len(unsimulated)} draws failed to simulate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
