"""v_ds - v_dsat of every signal device, on schematic or extracted cells.

A drawn cell is extracted flat with its devices renumbered and split in units,
so the probes are found anew in each run: a unit belongs to a schematic device
when its gate, body, model and length are the device's and its two channel
ends are the device's drain and source in either order.
"""
import os
import re
import sys
from pathlib import Path

from trim.bench import CORE_INCLUDES, SimulationError, prepare_dir, run_ngspice

from .spice import command_paths, logical_lines

REPO = Path(__file__).resolve().parent.parent
TEMPLATE = REPO / "benches" / "headroom.sp"
INCLUDES = (*CORE_INCLUDES, "benches/core_fixture.inc")
TIMEOUT_S = 900

# the signal devices, by the instance path of their cell in the core and their schematic name
SIGNAL = {
    "xfollower.xgain": ("fcs_gain", "mn1 mn2 mcn1 mcn2 mtn mp1 mp2 mcp1 mcp2 mtp"),
    "xfollower.xfast": ("fcs_fast", "mn1 mn2 mcn1 mcn2 mtn mp1 mp2 mcp1 mcp2 mtp"),
    "xfollower.xload": ("follower_load", "mlp mln mlt msp msn"),
    "xconvey": ("fcs_convey", "mn1 mn2 mcnx mcnz mtn mmid mp1 mp2 mcpx mcpz mtp msx msz mcsx mcsz"),
}
CLAMPED = ("xconvey", "mcpz")
# the z-side conveying pair, which a weak z-side cascode pushes out of saturation
Z_PAIR = "xconvey.xmp2"
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class HeadroomError(Exception):
    pass


def subcircuits(text):
    """{name: [(instance, nets, model, params)]} of the mos instances of every subcircuit"""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) == 5 and positional[4] in MODELS:
                current.append((key, positional[:4], positional[4], params))
    return cells


def length_um(value):
    match = re.fullmatch(r"([0-9.e+-]+)(u|n|m)?", value)
    if not match:
        raise HeadroomError(f"unreadable length {value!r}")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def units(schematic, simulated, cell, device):
    """the instances of the simulated cell that make up one schematic device"""
    wanted = [entry for entry in schematic.get(cell, []) if entry[0] == "x" + device]
    if len(wanted) != 1:
        raise HeadroomError(f"{cell}: no device {device} in its schematic")
    _, (drain, gate, source, body), model, params = wanted[0]
    length = length_um(params["l"])
    found = []
    for name, (d, g, s, b), kind, unit_params in simulated.get(cell, []):
        if kind == model and g == gate and b == body and {d, s} == {drain, source} \
                and abs(length_um(unit_params["l"]) - length) < 1e-3:
            found.append((name, kind))
    if not found:
        raise HeadroomError(f"{cell}: no unit of {device} ({model} {drain} {gate} {source} {body}) "
                            "in the simulated netlist")
    return found


def probe(path, name, kind):
    # the extracted drain may be the schematic's source, so the magnitude of v_ds is used
    stem = f"@n.xcore.{path}.{name}.n{kind}"
    return f"abs({stem}[vds]) - {stem}[vdss]"


def echo_lines(schematic, simulated, tag, path, device, indent=""):
    """a probe and an echo, tagged for figures(), for every unit of one device"""
    lines = []
    for name, kind in units(schematic, simulated, SIGNAL[path][0], device):
        lines.append(f"{indent}let h = {probe(path, name, kind)}")
        lines.append(f'{indent}echo "{tag} {path}.x{device} {name} $&h"')
    return lines


def probe_lines(schematic, simulated):
    lines = []
    for path, (cell, devices) in SIGNAL.items():
        for device in devices.split():
            lines += echo_lines(schematic, simulated, "unit", path, device, "    ")
    return "\n".join(lines)


def clamped_line(schematic, simulated):
    return "\n".join(echo_lines(schematic, simulated, "clamped", *CLAMPED))


def render(template, **fields):
    for key, value in fields.items():
        mark = "{{" + key + "}}"
        if template.count(mark) != 1:
            raise HeadroomError(f"the deck template holds {mark} {template.count(mark)} times")
        template = template.replace(mark, str(value))
    return template


def number(word, line):
    """a figure of an echoed line, which must be a number and not nan"""
    try:
        value = float(word)
    except ValueError:
        raise HeadroomError(f"no number in: {line!r}") from None
    if value != value:
        raise HeadroomError(f"nan in: {line!r}")
    return value


def figures(log_text):
    """headroom_v over the four cases, cascode_clamped_v and z_pair_v, from the echoed units"""
    cases = {}
    clamped = []
    case = None
    for line in log_text.splitlines():
        words = line.split()
        if line.startswith("case "):
            case = line[5:].strip()
            cases.setdefault(case, {})
        elif words[:1] == ["unit"] or words[:1] == ["clamped"]:
            if len(words) != 4:
                raise HeadroomError(f"garbled line: {line!r}")
            value = number(words[3], line)
            if words[0] == "clamped":
                clamped.append(value)
            elif case is None:
                raise HeadroomError(f"unit before any case: {line!r}")
            else:
                device = words[1]
                cases[case][device] = min(value, cases[case].get(device, value))
    if len(cases) != 4 or any(not devices for devices in cases.values()):
        raise HeadroomError(f"{len(cases)} cases with units, 4 expected")
    if not clamped:
        raise HeadroomError("no clamped cascode in the log")
    if any(Z_PAIR not in devices for devices in cases.values()):
        raise HeadroomError(f"a case without {Z_PAIR}")
    z_pair = min(devices[Z_PAIR] for devices in cases.values())
    report = []
    for name, devices in cases.items():
        device = min(devices, key=devices.get)
        report.append(f"{name}: tightest {device} {devices[device]:.4f} V")
    worst = min(min(devices.values()) for devices in cases.values())
    return worst, min(clamped), z_pair, report


def rail_offsets(log_text):
    """the largest tn - rn and tp - rp over the four cases, each kept with its sign"""
    offsets = []
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] == ["rails"]:
            if len(words) != 3:
                raise HeadroomError(f"garbled line: {line!r}")
            offsets.append((number(words[1], line), number(words[2], line)))
    if len(offsets) != 4:
        raise HeadroomError(f"{len(offsets)} rail lines, 4 expected")
    tn_rn = max((pair[0] for pair in offsets), key=abs)
    tp_rp = max((pair[1] for pair in offsets), key=abs)
    return tn_rn, tp_rp


def main(environ=None):
    environ = os.environ if environ is None else environ
    paths = command_paths(environ, "headroom")
    if paths is None:
        return 2
    header, netlist, workdir = paths
    try:
        schematic = {}
        for path in sorted((REPO / "build" / "netlist").glob("*.spice")):
            schematic.update(subcircuits(path.read_text()))
        if not schematic:
            raise HeadroomError("no schematic netlists in build/netlist")
        simulated = subcircuits(netlist.read_text())
        deck = render(TEMPLATE.read_text(), header=header, netlist=netlist,
                      includes="\n".join(f".include {REPO / name}" for name in INCLUDES),
                      probes=probe_lines(schematic, simulated),
                      clamped=clamped_line(schematic, simulated))
        workdir.mkdir(parents=True, exist_ok=True)
        prepare_dir(workdir)
        (workdir / "headroom.sp").write_text(deck)
        text = run_ngspice(workdir / "headroom.sp", TIMEOUT_S).read_text(errors="replace")
        worst, clamped, z_pair, report = figures(text)
        tn_rn, tp_rp = rail_offsets(text)
    except (HeadroomError, SimulationError, OSError, KeyError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(f"headroom: {line}", file=sys.stderr)
    print(f"headroom_v = {worst:.6g}")
    print(f"cascode_clamped_v = {clamped:.6g}")
    print(f"z_pair_v = {z_pair:.6g}")
    print(f"tn_rn_mv = {tn_rn * 1e3:.4g}")
    print(f"tp_rp_mv = {tp_rp * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
