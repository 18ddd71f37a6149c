from pathlib import Path

from measure.noise import read_raw
from measure.wrdata import MeasureError

from .logs import LogError


def write_nodeset(raw, out):
    """A .nodeset line for every node of an operating point's ascii raw file, internal device nodes left out."""
    try:
        vectors = read_raw(raw)
    except MeasureError as error:
        raise LogError(str(error)) from None
    if any(len(values) != 1 for values in vectors.values()):
        raise LogError(f"{raw}: not a single operating point")
    lines = [f".nodeset {name}={values[0]:.9g}" for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise LogError(f"{raw}: no node voltage")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)
