import math
from pathlib import Path

from .logs import LogError


def read_node_voltages(path):
    """Node voltages of an ngspice ascii raw file of one operating point, by name."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise LogError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise LogError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise LogError(f"{path}: {points} points, an operating point has one")
    variables = [line.split("\t") for line in lines[start:values_at]]
    values = [line.strip() for line in lines[values_at + 1:] if line.strip()]
    if len(variables) != count or len(values) != count:
        raise LogError(f"{path}: {len(variables)} variables and {len(values)} values, the header names {count}")

    voltages = {}
    for fields, word in zip(variables, values):
        if len(fields) != 4:
            raise LogError(f"{path}: not a variable line: {fields!r}")
        word = word.split("\t")[-1]
        try:
            value = float(word)
        except ValueError:
            raise LogError(f"{path}: {word!r} is not a value of {fields[2]}") from None
        if not math.isfinite(value):
            raise LogError(f"{path}: {fields[2]} is out of range")
        if fields[3] == "voltage":
            voltages[fields[2]] = value
    if not voltages:
        raise LogError(f"{path}: no node voltage")
    return voltages


def write_nodeset(raw, out):
    """A .nodeset line for every node of the operating point, internal device nodes left out."""
    voltages = read_node_voltages(raw)
    lines = [f".nodeset {name}={value:.9g}" for name, value in voltages.items()
             if name.startswith("v(") and "#" not in name]
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)
