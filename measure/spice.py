import sys
from pathlib import Path


def logical_lines(text):
    """The lines of a SPICE text with every + continuation joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def command_paths(environ, tool, extra=()):
    """Header, netlist and run folder that signoff gives a command bench, or None after saying what is missing."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *extra) if not environ.get(name)]
    if missing:
        print(f"{tool}: error: {', '.join(missing)} not set", file=sys.stderr)
        return None
    return tuple(Path(environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
