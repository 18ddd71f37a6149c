import math
import re
from pathlib import Path

OFFSET_LINE = re.compile(r"^\s*offset_mv\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
FAILURE = re.compile(
    r"\berror\b|timestep too small|no such vector|not available|cannot|can't|could not|couldn't"
    r"|unable to|unknown|singular matrix|aborted|interrupted|fatal",
    re.IGNORECASE)

# the first newton attempt may hit a singular matrix that gmin or source stepping, or the transient
# fallback, then gets past
RECOVERED = re.compile(r"^\s*Warning: singular matrix\b")
STEPPING_DONE = re.compile(
    r"^\s*Note: ((Dynamic gmin|True gmin|Source) stepping completed|Transient op finished successfully)",
    re.IGNORECASE)

# ngspice reads v() of a missing node as a constant (v(c) gives the speed of light), so a value
# beyond any rail is taken as a garbled result
OFFSET_LIMIT_MV = 1e4


class LogError(Exception):
    pass


def read_offset(path, temperature=None):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LogError(f"{path}: cannot read log ({error.strerror})") from None
    if not text.strip():
        raise LogError(f"{path}: log is empty")

    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if RECOVERED.match(line) and any(STEPPING_DONE.match(later) for later in lines[number:]):
            continue
        if FAILURE.search(line):
            raise LogError(f"{path}:{number}: ngspice reported a failure: {line.strip()}")

    values = [match.group(1).strip() for match in map(OFFSET_LINE.match, lines) if match]
    if not values:
        raise LogError(f"{path}: no offset_mv line")
    if len(values) > 1:
        raise LogError(f"{path}: {len(values)} offset_mv lines, expected one")
    if not NUMBER.fullmatch(values[0]):
        raise LogError(f"{path}: offset_mv value {values[0]!r} is not a number")
    value = float(values[0])
    if not math.isfinite(value) or abs(value) > OFFSET_LIMIT_MV:
        raise LogError(f"{path}: offset_mv value {values[0]} is out of range")

    if temperature is not None:
        found = [match.group(1) for match in map(TEMPERATURE_LINE.search, lines) if match]
        if not found:
            raise LogError(f"{path}: no analysis temperature line")
        for entry in found:
            if not NUMBER.fullmatch(entry) or abs(float(entry) - temperature) > 1e-6:
                raise LogError(f"{path}: analysis ran at {entry} C, expected {temperature:g} C")
    return value
