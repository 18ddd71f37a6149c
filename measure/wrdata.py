import math
import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name given twice in the header is a complex vector (real, then imaginary part).
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")

    # wrdata ends every row with a newline, so a missing one means the file was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline, the file is truncated")

    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    if any(NUMBER.fullmatch(word) for word in header):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data line")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, the header names {len(header)}")
        for word in words:
            if not NUMBER.fullmatch(word):
                raise MeasureError(f"{path}:{number}: {word!r} is not a number")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: value out of range")
        rows.append(values)

    columns = {}
    for name in names:
        places = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if not places:
            raise MeasureError(f"{path}: no vector {name} (header: {' '.join(header)})")
        if len(places) == 1:
            columns[name] = [row[places[0]] for row in rows]
        elif len(places) == 2 and places[1] == places[0] + 1:
            columns[name] = [complex(row[places[0]], row[places[1]]) for row in rows]
        else:
            raise MeasureError(f"{path}: vector {name} appears {len(places)} times in the header")
    return columns
