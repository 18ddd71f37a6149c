import math
import re
from pathlib import Path

from .spice import logical_lines
from .wrdata import NUMBER, MeasureError

# the device totals must add up to the output noise within this share of its power
POWER_TOLERANCE = 0.02


def read_raw(path):
    """Vectors of an ngspice ascii raw file (write with filetype=ascii), by name."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = text.splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if line.startswith("Variables:"):
            break
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    complex_data = "complex" in header.get("Flags", "")

    # variable lines are tab separated, and noise names can hold spaces
    names = []
    start = number + 1
    for offset, line in enumerate(lines[start:start + count]):
        fields = line.strip("\n").split("\t")
        if len(fields) != 4 or fields[1] != str(offset):
            raise MeasureError(f"{path}:{start + offset + 1}: not a variable line: {line!r}")
        # the psp model names its flicker source twice, so a repeated name is numbered
        name = fields[2]
        repeat = 2
        while name in names:
            name = f"{fields[2]} ({repeat})"
            repeat += 1
        names.append(name)
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables, the header names {count}")
    values_at = start + count
    if values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise MeasureError(f"{path}: no Values section after the variables")

    words = [line.strip() for line in lines[values_at + 1:] if line.strip()]
    if len(words) != points * count:
        raise MeasureError(f"{path}: {len(words)} values, {points} points of {count} variables need {points * count}")
    vectors = {name: [] for name in names}
    for index, word in enumerate(words):
        position = index % count
        if position == 0:
            point, _, word = word.partition("\t")
            if point.strip() != str(index // count):
                raise MeasureError(f"{path}: point {index // count} is numbered {point.strip()!r}")
            word = word.strip()
        parts = word.split(",")
        if len(parts) != (2 if complex_data else 1) or not all(NUMBER.fullmatch(part) for part in parts):
            raise MeasureError(f"{path}: {word!r} is not a value of {names[position]}")
        value = complex(float(parts[0]), float(parts[1])) if complex_data else float(parts[0])
        if not all(map(math.isfinite, (value.real, value.imag))):
            raise MeasureError(f"{path}: {names[position]} is out of range")
        vectors[names[position]].append(value)
    return vectors


def device_totals(names):
    """Names of the per-device noise totals: an onoise vector that extends no other by _COMPONENT."""
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(noise)
    totals = []
    for name in noise:
        cuts = [index for index, char in enumerate(name) if char == "_" and index > len("onoise")]
        if not any(name[:cut] in known for cut in cuts):
            totals.append(name)
    return totals


def contributions(vectors, frequency=1e6):
    """Each device's noise at the point nearest frequency, referred to the input by the macro's transfer,
    largest first, with the input-referred total."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"no vector {name}")
    frequencies = [abs(value) for value in vectors["frequency"]]
    point = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - frequency))
    if abs(frequencies[point] - frequency) > 0.01 * frequency:
        raise MeasureError(f"no point within 1 % of {frequency:g} Hz")

    total_in = abs(vectors["inoise_spectrum"][point])
    total_out = abs(vectors["onoise_spectrum"][point])
    if total_in <= 0 or total_out <= 0:
        raise MeasureError("the noise totals are not positive")
    transfer = total_out / total_in

    totals = device_totals(vectors)
    if not totals:
        raise MeasureError("no device noise vector")
    parts = [(name[len("onoise_"):], abs(vectors[name][point]) / transfer) for name in totals]
    power = sum(value ** 2 for _, value in parts)
    if abs(power - total_in ** 2) > POWER_TOLERANCE * total_in ** 2:
        raise MeasureError(f"the devices add up to {math.sqrt(power):.4g}, the total is {total_in:.4g}")
    parts.sort(key=lambda part: (-part[1], part[0]))
    return parts, total_in


def read_subcircuits(texts):
    """Instance lines of every .subckt, and of the top level under '', from SPICE texts."""
    cells = {"": []}
    current = ""
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = ""
            elif not keyword.startswith("."):
                cells.setdefault(current, []).append(words)
    return cells


def instance_path(name):
    """The netlist instance that a noise vector's device belongs to, as a list of names."""
    instance = name.lower().split(".")
    if len(instance) > 2 and len(instance[0]) == 1:
        # an osdi device's path starts with its letter (n.xcore...)
        instance = instance[1:]
    if len(instance) > 1:
        # the last name is the compact model inside a kit subcircuit (.nsg13_hv_nmos, .nr1)
        instance = instance[:-1]
    return instance


def describe(instance, cells):
    """Model, sizes and nets of an instance, as its own cell names them."""
    cell = ""
    words = None
    for name in instance:
        found = [line for line in cells.get(cell, []) if line[0].lower() == name]
        if len(found) != 1:
            return "not found in the netlist"
        words = found[0]
        nodes = [word for word in words[1:] if "=" not in word]
        cell = nodes[-1].lower() if nodes else ""
    nodes = [word for word in words[1:] if "=" not in word]
    sizes = [word for word in words[1:] if word.split("=")[0].lower() in ("w", "l", "ng", "m")]
    return " ".join([nodes[-1]] + sizes + ["nets"] + nodes[:-1])


def print_noise(folder, count=12):
    folder = Path(folder)
    parts, total = contributions(read_raw(folder / "noise_parts.raw"))
    texts = []
    for name in ("run.sp", "cells.spice"):
        try:
            texts.append((folder / name).read_text(errors="replace"))
        except OSError:
            pass
    cells = read_subcircuits(texts)
    listed = parts[:count]
    share = sum(value ** 2 for _, value in listed) / total ** 2
    print(f"largest noise contributions at 1 MHz referred to x, pA/rtHz, {len(listed)} of {len(parts)} devices, "
          f"{100 * share:.0f} % of the noise power:")
    for name, value in listed:
        instance = instance_path(name)
        print(f"  {value * 1e12:6.3f}  {'.'.join(instance)}  {describe(instance, cells)}")
