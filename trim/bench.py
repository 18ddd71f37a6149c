import os
import subprocess
import sys
from pathlib import Path
from string import Template

from measure.spice import command_paths

from .logs import LogError, read_offset
from .nodeset import write_nodeset
from .search import CODE_MAX, run_sample

REPO = Path(__file__).resolve().parent.parent
CORE_INCLUDES = ("netlist/follower.spice", "netlist/ccii_core.spice")
TEMPLATE = Path(__file__).with_name("operating_point.sp")
PDK = "ihp-sg13g2"
DRIFT_TEMPERATURES = (-40.0, 125.0)
TIMEOUT_S = 600


class SimulationError(Exception):
    pass


def deck_name(code, temperature=None):
    stem = f"op_code{code:02d}"
    if temperature is not None:
        stem += f"_tm{-temperature:g}" if temperature < 0 else f"_t{temperature:g}"
    return stem + ".sp"


def temperature_line(temperature):
    # a later .temp overrides the header's own, while .options temp= is ignored
    return "" if temperature is None else f".temp {temperature:g}"


def render_deck(code, header, netlist, temperature=None, includes=None, nodeset=None, save_raw=False):
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside 0..{CODE_MAX}")
    if includes is None:
        includes = [REPO / path for path in CORE_INCLUDES]
    levels = {f"trim{bit}": "{vdd}" if code >> bit & 1 else "0" for bit in range(6)}
    return Template(TEMPLATE.read_text()).substitute(
        header=header,
        netlist=netlist,
        includes="\n".join(f".include {path}" for path in [*includes, *([nodeset] if nodeset else [])]),
        temperature=temperature_line(temperature),
        save=raw_lines(deck_name(code, temperature)) if save_raw else "",
        **levels)


def raw_lines(deck):
    # node voltages of the operating point, the starting guess of the sample's later decks
    return f"set filetype=ascii\nwrite {Path(deck).with_suffix('.raw').name} all"


def prepare_dir(workdir):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    source = Path(root) / PDK / "libs.tech/ngspice/.spiceinit"
    try:
        text = source.read_text()
    except OSError as error:
        raise SimulationError(f"{source}: {error.strerror}") from None
    Path(workdir, ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def run_ngspice(deck, timeout=TIMEOUT_S):
    deck = Path(deck)
    log = deck.with_suffix(".log")

    # a stale log from an earlier run must never be read as this run's result
    log.unlink(missing_ok=True)

    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=deck.parent,
                              env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: no result within {timeout} s") from None

    if done.returncode != 0:
        detail = log.read_text(errors="replace") if log.exists() else done.stderr
        tail = "\n".join(detail.strip().splitlines()[-8:])
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}\n{tail}")

    # ngspice goes on after many errors and still exits 0
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.strip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"{deck.name}: ngspice reported an error: {errors[0]}")
    return log


def make_measure(header, netlist, workdir, temperature=None, includes=None):
    # at the trim temperature the first operating point may need the transient fallback, so its node
    # voltages are kept as the .nodeset of the sample's later decks at that temperature, which then
    # converge by gmin stepping; the solution is the same, only the starting guess differs
    seed = []

    def measure(code, drift_temperature=None):
        deck = Path(workdir, deck_name(code, drift_temperature))
        nodeset = seed[0] if seed and drift_temperature is None else None
        first = not seed and drift_temperature is None
        deck.write_text(render_deck(code, header, netlist, drift_temperature, includes, nodeset, first))
        expected = temperature if drift_temperature is None else drift_temperature
        value = read_offset(run_ngspice(deck), expected)
        if first:
            seed.append(write_nodeset(deck.with_suffix(".raw"), Path(workdir, "nodeset.inc")))
        print(f"trim: {deck.stem} {value:+.4f} mV", file=sys.stderr)
        return value

    return measure


def format_figures(result):
    return (f"offset_before_mv = {result.offset_before_mv:.6g}\n"
            f"offset_after_mv = {result.offset_after_mv:.6g}\n"
            f"drift_mv = {result.drift_mv:.6g}\n"
            f"trim_code = {result.code}\n")


def main(environ=None):
    environ = os.environ if environ is None else environ
    # ngspice runs inside the work folder, so every include must be absolute
    paths = command_paths(environ, "trim")
    if paths is None:
        return 2
    header, netlist, workdir = paths
    try:
        temperature = float(environ["SIGNOFF_TEMP"]) if environ.get("SIGNOFF_TEMP") else None
    except ValueError:
        print(f"trim: error: SIGNOFF_TEMP={environ['SIGNOFF_TEMP']!r} is not a number",
              file=sys.stderr)
        return 2

    corner, seed, vdd = (environ.get(name, "?") for name in
                         ("SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_VDD"))
    print(f"trim: corner {corner}, seed {seed}, {environ.get('SIGNOFF_TEMP', '?')} C, {vdd} V",
          file=sys.stderr)

    try:
        for path in [header, netlist] + [REPO / name for name in CORE_INCLUDES]:
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        workdir.mkdir(parents=True, exist_ok=True)
        prepare_dir(workdir)
        result = run_sample(make_measure(header, netlist, workdir, temperature),
                            DRIFT_TEMPERATURES)
    except (SimulationError, LogError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(format_figures(result))
    return 0
