"""Run the benches behind the datasheet's curves and write its plots into doc/datasheet/."""
import argparse
import io
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from layout.png import view_of  # noqa: E402
from measure.bench import tian_file  # noqa: E402
from measure.loop import phase_margin, unwrapped_phase  # noqa: E402
from measure.staircase import trim_steps  # noqa: E402
from measure.wrdata import MeasureError, read_columns  # noqa: E402
from model.fit import interpolate, minus_3db  # noqa: E402

GENERATOR = "tools/datasheet_plots.py"
CONFIG = "signoff/ccii.toml"
OUT = Path("build/datasheet")
DOC = Path("doc/datasheet")
PDK = "ihp-sg13g2"
DRAWN = ("fcs_gain", "fcs_fast", "bias", "fcs_convey")

# longest first, three at a time on the shared machine
RUNS = [("pm", "tt"), ("pm", "ss_hot"), ("model", "tt"), ("model", "ss_hot"), ("trimdac", "tt"), ("channel", "tt")]
WORKERS = 3
TIMEOUT_S = 3600

# the trim rows and their model row hold at 27 C and 3.3 V, which signoff runs as extra conditions
TRIM_AT = "temp=27 vdd=3.3"

# figures each run must print, with the conditions they are printed under
REQUIRED = {
    "model": {"": ["bw_transistors_mhz", "bw_model_mhz", "rx_transistors_ohm", "rx_model_ohm",
                   "noise_transistors_pa_rthz", "noise_model_pa_rthz"],
              TRIM_AT: ["trim_step_max_mv"]},
    "pm": {"": ["pm_deg", "pm_photodiode_deg"]},
    "trimdac": {TRIM_AT: ["low_mv", "high_mv", "max_step_mv"]},
    "channel": {"": ["zbefore", "zafter", "swing_4pf_v"]},
}

# a plotted reading may differ from the printed figure by its rounding only
RELATIVE = 2e-3
READ_V = 1e-3

FIGURE_SIZE = (6, 3.5)
DPI = 100
MAX_BYTES = 80_000
CORNER_COLORS = {"tt": "tab:blue", "ss_hot": "tab:red"}
LOAD_COLORS = {"10": "tab:green", "2": "tab:purple"}
CORNER_STYLES = {"tt": "-", "ss_hot": "--"}

LAYOUT_PX_PER_UM = 2
LAYOUT_GAP_UM = 30
LAYOUT_NARROW_UM = 100

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(?:\.\.({NUMBER}))?")


class DatasheetError(Exception):
    pass


class Run:
    def __init__(self, bench, corner, root=OUT):
        self.bench, self.corner = bench, corner
        self.name = f"{bench}_{corner}"
        self.out = root / self.name
        self.figures = {}
        self.seconds = None

    def folder(self, conditions=""):
        """Run folder of the corner, or of the corner under extra conditions such as temp=27 vdd=3.3."""
        suffix = "".join(f"_{condition.replace('=', '_')}" for condition in conditions.split())
        folder = self.out / "spec" / self.bench / f"{self.corner}{suffix}"
        if not folder.is_dir():
            raise DatasheetError(f"{self.name}: no run folder {folder}")
        return folder

    def figure(self, name, conditions=""):
        try:
            return self.figures[conditions][name]
        except KeyError:
            raise DatasheetError(f"{self.name}: no figure {name} {conditions}".rstrip()) from None


def parse_figures(bench, corner, text):
    """Figures that signoff sim printed for one corner, by conditions, each as its (least, greatest)."""
    prefix = f"{bench} {corner}"
    figures = {}
    for line in text.splitlines():
        head, colon, rest = line.partition(":")
        if not colon or not head.startswith(prefix):
            continue
        conditions = head[len(prefix):]
        if conditions and not conditions.startswith(" "):
            continue
        conditions = " ".join(conditions.split())
        if not all("=" in condition for condition in conditions.split()):
            continue
        values = figures.setdefault(conditions, {})
        for item in rest.split(","):
            name, equals, value = item.strip().partition("=")
            match = VALUE.fullmatch(value.strip())
            if not equals or not name or not match:
                raise DatasheetError(f"{prefix}: cannot read {item.strip()!r}")
            low = float(match.group(1))
            high = float(match.group(2)) if match.group(2) else low
            if not (math.isfinite(low) and math.isfinite(high)):
                raise DatasheetError(f"{prefix}: {name} is not finite")
            values[name.strip()] = (low, high)
    return figures


def schematic_cells(text):
    """Cells that a signoff sim run took from their schematics, from its closing line."""
    match = re.search(r"Schematic of ([^;\n]+)", text)
    if not match:
        raise DatasheetError("signoff sim did not say which cells came from their schematics")
    return {cell.strip() for cell in match.group(1).split(",")}


def check_run(run, text):
    run.figures = parse_figures(run.bench, run.corner, text)
    if not run.figures:
        tail = "\n".join(text.strip().splitlines()[-6:])
        raise DatasheetError(f"{run.name}: no figure printed\n{tail}")
    for conditions, names in REQUIRED[run.bench].items():
        for name in names:
            run.figure(name, conditions)

    # every curve is labelled as coming from the extracted core
    try:
        from_schematic = schematic_cells(text) & set(DRAWN)
    except DatasheetError as error:
        raise DatasheetError(f"{run.name}: {error}") from None
    if from_schematic:
        raise DatasheetError(f"{run.name}: {', '.join(sorted(from_schematic))} simulated from the schematic")


def simulate(run):
    shutil.rmtree(run.out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "-j", "1", "--out", str(run.out)]
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK=PDK)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"{run.name}: no result within {TIMEOUT_S} s") from None
    run.seconds = time.monotonic() - start
    run.out.mkdir(parents=True, exist_ok=True)
    (run.out / "sim.log").write_text(done.stdout)
    (run.out / "sim.stderr").write_text(done.stderr)

    # signoff sim exits 1 on a missed row as well, so the printed figures decide
    check_run(run, done.stdout + done.stderr)


def reread(run):
    try:
        text = (run.out / "sim.log").read_text() + (run.out / "sim.stderr").read_text()
    except OSError as error:
        raise DatasheetError(f"{run.name}: {error.filename}: {error.strerror}") from None
    check_run(run, text)


def agree(what, value, printed):
    low, high = printed
    slack = RELATIVE * max(abs(low), abs(high))
    if not low - slack <= value <= high + slack:
        shown = f"{low:.6g}" if low == high else f"{low:.6g} to {high:.6g}"
        raise DatasheetError(f"{what}: plotted {value:.6g} against {shown} printed")


def real_column(columns, name, path):
    values = columns[name]
    if any(isinstance(value, complex) for value in values):
        raise DatasheetError(f"{path}: {name} is complex")
    return values


def bandwidth(frequency, transfer):
    """-3 dB frequency of a current transfer and its level in dB."""
    magnitude = [abs(value) for value in transfer]
    if magnitude[0] <= 0:
        raise DatasheetError("the transfer is zero at the first frequency")
    return minus_3db(frequency, magnitude), 20 * math.log10(magnitude[0] / math.sqrt(2))


def decibels(values):
    return [20 * math.log10(abs(value)) for value in values]


def placements(sizes, gap):
    """Left edge of each picture, side by side from 0 with gap between them, in um."""
    lefts, left = [], 0.0
    for width, _ in sizes:
        lefts.append(left)
        left += width + gap
    return lefts


def new_figure(rows=1):
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1)


def finish(figure, title, runs, path):
    figure.suptitle(title, fontsize=9)
    folders = ", ".join(str(run.out) for run in runs) if runs else "build/gds"
    figure.text(0.01, 0.01, f"{GENERATOR} from {folders}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a palette of 256 colours keeps the layout picture under MAX_BYTES and costs the curves nothing visible
    picture = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    picture.save(path, optimize=True, pnginfo=info)


def style(axes):
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(8)
    axes.yaxis.label.set_size(8)


def ac_columns(run, name):
    path = run.folder() / name
    columns = read_columns(path, ["frequency", "transfer", "zx"])
    return real_column(columns, "frequency", path), columns["transfer"], columns["zx"]


def loglog_at_1mhz(axes, models, files, read, what, unit, digits):
    """One curve a run and file on log axes, each marked and checked at 1 MHz against its printed figure."""
    for run in models:
        for source, name, figure_name, line in files:
            frequency, values = read(run, name)
            at_1mhz = abs(interpolate(frequency, values, 1e6))
            agree(f"{run.name} {name} {what} at 1 MHz", at_1mhz, run.figure(figure_name))
            color = CORNER_COLORS[run.corner]
            axes.loglog(frequency, [abs(value) for value in values], line, color=color, linewidth=1,
                        label=f"{run.corner}, {source}: {at_1mhz:.{digits}f} {unit} at 1 MHz")
            axes.plot([1e6], [at_1mhz], "o", color=color, markersize=3)


def plot_rx(models, path):
    figure, axes = new_figure()

    def read(run, name):
        frequency, _, z_x = ac_columns(run, name)
        return frequency, z_x

    loglog_at_1mhz(axes, models, (("extracted", "model_ac.txt", "rx_transistors_ohm", "-"),
                                  ("model", "model_check_ac.txt", "rx_model_ohm", "--")), read, "r_x", "Ohm", 1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z_X| (Ohm)")
    axes.legend(fontsize=7)
    style(axes)
    finish(figure, "r_x, |Z_X| with 2 pF || 1 MOhm at X\nmodel bench at tt and ss_hot, "
           "extracted core (solid) and Verilog-A model (dashed)", models, path)


def plot_transfer(models, path):
    figure, axes = new_figure()
    for run in models:
        for source, name, figure_name, line in (("extracted", "model_ac.txt", "bw_transistors_mhz", "-"),
                                                ("model", "model_check_ac.txt", "bw_model_mhz", "--")):
            frequency, transfer, _ = ac_columns(run, name)
            f_3db, level = bandwidth(frequency, transfer)
            agree(f"{run.name} {name} bandwidth", f_3db / 1e6, run.figure(figure_name))
            color = CORNER_COLORS[run.corner]
            axes.semilogx(frequency, decibels(transfer), line, color=color, linewidth=1,
                          label=f"{run.corner}, {source}: -3 dB at {f_3db / 1e6:.0f} MHz")
            axes.plot([f_3db], [level], "o", color=color, markersize=3)
    axes.set_ylim(-12, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Iz / Ix| (dB)")
    axes.legend(fontsize=7, loc="lower left")
    style(axes)
    finish(figure, "Current transfer with 2 pF || 1 MOhm at X, 1 kOhm || 1 pF at Z\nmodel bench at tt and "
           "ss_hot, extracted core (solid) and Verilog-A model (dashed)", models, path)


def plot_loop(loops, path):
    figure, (magnitude, phase) = new_figure(2)
    for run in loops:
        for load, figure_name in (("10", "pm_deg"), ("2", "pm_photodiode_deg")):
            name = f"pm_{load}pf_0.txt"
            frequency, loop = tian_file(run.folder() / name, "vinject")
            try:
                crossover, crossover_phase, margin = phase_margin(frequency, loop)
            except MeasureError as error:
                raise DatasheetError(f"{run.name} {name}: {error}") from None
            agree(f"{run.name} {name} margin", margin, run.figure(figure_name))
            color, line = LOAD_COLORS[load], CORNER_STYLES[run.corner]
            magnitude.semilogx(frequency, decibels(loop), line, color=color, linewidth=1,
                               label=f"{load} pF, {run.corner}: {crossover / 1e6:.0f} MHz, {margin:.1f} deg")
            magnitude.plot([crossover], [0], "o", color=color, markersize=3)
            phase.semilogx(frequency, unwrapped_phase(loop), line, color=color, linewidth=1)
            phase.plot([crossover, crossover], [-180, crossover_phase], color=color, linewidth=1.5)
            phase.plot([crossover], [crossover_phase], "o", color=color, markersize=3)
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 30)
    magnitude.legend(fontsize=6, ncols=2)
    style(magnitude)
    style(phase)
    finish(figure, "Follower loop gain, dark, 10 pF and 2 pF || 1 MOhm at X, margin at the crossover\n"
           "pm bench (Tian) at tt (solid) and ss_hot (dashed), extracted core", loops, path)


def interpolate_linear(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise DatasheetError(f"{at:g} is outside {x[0]:g} to {x[-1]:g}")
    for index in range(1, len(x)):
        if x[index] >= at:
            share = (at - x[index - 1]) / (x[index] - x[index - 1])
            return y[index - 1] + share * (y[index] - y[index - 1])
    return y[-1]


def read_times(deck):
    """Times of the zbefore and zafter readings in the channel deck, in s."""
    text = deck.read_text()
    times = {}
    for name in ("zbefore", "zafter"):
        match = re.search(rf"^meas\s+tran\s+{name}\s+find\s+v\(z\)\s+at=({NUMBER})n\s*$", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{deck}: no reading of {name} at a time in ns")
        times[name] = float(match.group(1)) * 1e-9
    return times


def plot_channel(run, path):
    folder = run.folder()
    data = folder / "channel.txt"
    columns = read_columns(data, ["time", "v(z)", "v(rst)"])
    time_s = real_column(columns, "time", data)
    z = real_column(columns, "v(z)", data)
    reset = real_column(columns, "v(rst)", data)
    if any(later <= earlier for earlier, later in zip(time_s, time_s[1:])):
        raise DatasheetError(f"{data}: time does not rise")

    figure, axes = new_figure()
    time_ns = [value * 1e9 for value in time_s]
    axes.plot(time_ns, z, color="tab:blue", linewidth=1, label="v(z)")
    half = max(reset) / 2
    asserted = [value > half for value in reset]
    axes.fill_between(time_ns, 0, 1, where=asserted, transform=axes.get_xaxis_transform(),
                      color="0.85", label="RST asserted")
    readings = read_times(folder / "run.sp")
    for name, at in readings.items():
        level = interpolate_linear(time_s, z, at)
        if abs(level - run.figure(name)[0]) > READ_V:
            raise DatasheetError(f"{data}: v(z) at {at * 1e9:g} ns is {level:.4g} V, {name} printed "
                                 f"{run.figure(name)[0]:.4g} V")
        axes.plot([at * 1e9], [level], "o", color="tab:red", markersize=3)
    swing = run.figure("swing_4pf_v")[0]
    axes.annotate(f"swing {swing:.3f} V (referred to 4 pF)", xy=(readings["zafter"] * 1e9, run.figure("zafter")[0]),
                  xytext=(-10, -25), textcoords="offset points", ha="right", fontsize=7)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(z) (V)")
    axes.legend(fontsize=7, loc="upper left")
    style(axes)
    finish(figure, "Integrator, 20 uA for 100 ns into X after reset, readings marked\n"
           "channel bench at tt, extracted core", [run], path)


def staircase(path):
    columns = read_columns(path, ["trim_code", "offset_mv"])
    codes = real_column(columns, "trim_code", path)
    if codes != [float(code) for code in range(64)]:
        raise DatasheetError(f"{path}: codes are not 0 to 63 in order")
    return real_column(columns, "offset_mv", path)


def plot_trim(trimdac, model, path):
    offsets = staircase(trimdac.folder(TRIM_AT) / "trimdac.txt")
    steps = trim_steps(offsets)
    for name in ("low_mv", "high_mv", "max_step_mv"):
        agree(f"{trimdac.name} {name}", steps[name], trimdac.figure(name, TRIM_AT))
    modelled = staircase(model.folder(TRIM_AT) / "model_check_trim.txt")
    largest = max(later - earlier for earlier, later in zip(modelled, modelled[1:]))
    agree(f"{model.name} model trim step", largest, model.figure("trim_step_max_mv", TRIM_AT))

    figure, axes = new_figure()
    codes = range(64)
    axes.plot(codes, offsets, "o", color="tab:blue", markersize=2.5,
              label=f"extracted, trimdac bench: steps {steps['min_step_mv']:.3f} to {steps['max_step_mv']:.3f} mV")
    axes.plot(codes, modelled, "-", color="tab:orange", linewidth=1, label="Verilog-A model, model bench")
    axes.set_xlabel("trim code")
    axes.set_ylabel("X - Y (mV)")
    axes.set_xlim(0, 63)
    axes.legend(fontsize=7, loc="upper left")
    style(axes)
    finish(figure, "Trim transfer, Y-to-X offset against the code, 27 C, 3.3 V\n"
           "trimdac and model benches at tt, extracted core and Verilog-A model", [trimdac, model], path)


def plot_noise(models, path):
    figure, axes = new_figure()

    def read(run, name):
        data = run.folder() / name
        columns = read_columns(data, ["frequency", "in_spectrum"])
        spectrum = [value * 1e12 for value in real_column(columns, "in_spectrum", data)]
        return real_column(columns, "frequency", data), spectrum

    loglog_at_1mhz(axes, models, (("extracted", "model_noise.txt", "noise_transistors_pa_rthz", "-"),
                                  ("model", "model_check_noise.txt", "noise_model_pa_rthz", "--")),
                   read, "noise", "pA/rtHz", 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.set_yticks([5, 10, 20, 50, 100])
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.legend(fontsize=7)
    style(axes)
    finish(figure, "Input-referred current noise, 2 pF || 1 MOhm (noiseless) at X\nmodel bench at tt and ss_hot, "
           "extracted core (solid) and Verilog-A model (dashed)", models, path)


def cell_picture(gds, png):
    """Picture of a cell's bounding box at LAYOUT_PX_PER_UM, with the layers of doc/layout; its size in um."""
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file (make layout)")
    view = view_of(gds)
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: empty top cell")
    view.save_image_with_options(str(png), round(box.width() * LAYOUT_PX_PER_UM),
                                 round(box.height() * LAYOUT_PX_PER_UM), 0, 0, 0, box, False)
    return box.width(), box.height()


def plot_core(staging, path):
    pictures, sizes = [], []
    for cell in DRAWN:
        png = staging / f"cell_{cell}.png"
        sizes.append(cell_picture(REPO / "build" / "gds" / f"{cell}.gds", png))
        pictures.append(plt.imread(png))
    lefts = placements(sizes, LAYOUT_GAP_UM)

    figure, axes = new_figure()
    tallest = max(height for _, height in sizes)
    for index, (cell, picture, left, (width, height)) in enumerate(zip(DRAWN, pictures, lefts, sizes)):
        axes.imshow(picture, extent=(left, left + width, 0, height), interpolation="antialiased")
        axes.add_patch(plt.Rectangle((left, 0), width, height, fill=False, linewidth=0.4, edgecolor="0.3"))

        # the small cells are narrower than their labels, so every second label drops a line
        below = 0.03 * tallest + (index % 2 and width < LAYOUT_NARROW_UM) * 0.12 * tallest
        axes.text(left + width / 2, -below, f"{cell}\n{width:.1f} x {height:.1f} um",
                  ha="center", va="top", fontsize=6.5)
    axes.plot([0, 100], [0.8 * tallest] * 2, color="black", linewidth=1.5)
    axes.text(50, 0.83 * tallest, "100 um", ha="center", va="bottom", fontsize=6.5)
    axes.set_xlim(-5, lefts[-1] + sizes[-1][0] + 5)
    axes.set_ylim(-0.28 * tallest, 1.01 * tallest)
    axes.set_aspect("equal")
    axes.axis("off")
    area = sum(width * height for width, height in sizes) / 1e6
    finish(figure, f"Drawn core at one scale, four cells, {area:.3f} mm2\n"
           "build/gds from make layout, device layers and the first four metals", [], path)


PLOTS = ("rx", "transfer", "loop", "channel", "trim", "noise", "core")


def plot_all(runs, staging):
    models = [runs["model_tt"], runs["model_ss_hot"]]
    plot_rx(models, staging / "rx.png")
    plot_transfer(models, staging / "transfer.png")
    plot_loop([runs["pm_tt"], runs["pm_ss_hot"]], staging / "loop.png")
    plot_channel(runs["channel_tt"], staging / "channel.png")
    plot_trim(runs["trimdac_tt"], runs["model_tt"], staging / "trim.png")
    plot_noise(models, staging / "noise.png")
    plot_core(staging, staging / "core.png")
    for name in PLOTS:
        size = (staging / f"{name}.png").stat().st_size
        if size > MAX_BYTES:
            raise DatasheetError(f"{name}.png: {size} bytes, more than {MAX_BYTES}")


def run_all(runs, replot):
    failures = []

    def one(run):
        try:
            if replot:
                reread(run)
            else:
                simulate(run)
        except (DatasheetError, OSError) as error:
            failures.append(str(error))
            print(f"{run.name}: failed", flush=True)
            return
        spent = "" if run.seconds is None else f" in {run.seconds:.0f} s"
        print(f"{run.name}: {run.out}{spent}", flush=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(one, runs.values()))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from signoff sim runs")
    parser.add_argument("--replot", action="store_true",
                        help="plot from the runs already in build/datasheet, without simulating")
    arguments = parser.parse_args(argv)
    os.chdir(REPO)
    start = time.monotonic()

    runs = {run.name: run for run in (Run(bench, corner) for bench, corner in RUNS)}
    failures = run_all(runs, arguments.replot)
    if failures:
        for failure in failures:
            print(f"datasheet: error: {failure}", file=sys.stderr)
        print("datasheet: no plot written", file=sys.stderr)
        return 1

    # every plot is made before any is copied, so a failure leaves doc/datasheet as it was
    staging = OUT / "png"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    try:
        plot_all(runs, staging)
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        print("datasheet: no plot written", file=sys.stderr)
        return 1
    DOC.mkdir(parents=True, exist_ok=True)
    for name in PLOTS:
        shutil.copyfile(staging / f"{name}.png", DOC / f"{name}.png")
    print(f"datasheet: {len(PLOTS)} plots in {DOC}, {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
