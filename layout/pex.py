"""Merge the parallel fingers of an extracted netlist: pex.py EXTRACTED.spice OUT.spice

Magic extracts every finger of a drawn device as a transistor of its own, about
seven times the schematic's count, which slows every operating point as much.
Fingers with the same model, length, width, gate, body and channel ends (in
either order) become one multi-finger device, as the kit models one that its
PCell draws: w is the sum of the fingers, ng their number, and the junction
areas and perimeters their sums, so the total junction is kept and the width
mismatch applies to the whole device as it does in the schematic. A dummy whose
four terminals are one net carries nothing and is dropped. Capacitors,
resistors and every other line pass through unchanged.
"""
import re
import sys
from collections import OrderedDict

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class PexError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnum])?", text.lower())
    if not match:
        raise PexError(f"unreadable value {text!r}")
    suffix = match.group(2) or ""
    return float(match.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(text):
    lines = joined(text.splitlines())
    groups = OrderedDict()
    out = []
    dropped = fingers = 0
    inside = False
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            inside = True
        elif key == ".ends":
            for (model, gate, body, ends, length, width), members in groups.items():
                first = members[0]
                params = dict(first["params"])
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                for name in JUNCTION:
                    if name in params:
                        # a finger drawn the other way round has its drain on the first's source
                        values = [number(m["params"][name if m["drain"] == first["drain"] else swap[name]])
                                  for m in members]
                        params[name] = f"{sum(values):.6g}"
                count = sum(round(number(m["params"].get("m", "1"))) for m in members)
                params["w"] = f"{width * count * 1e-9:.6g}"
                params["ng"] = str(count)
                params["m"] = "1"
                rest = " ".join(f"{k}={v}" for k, v in params.items())
                out.append(f"{first['name']} {first['drain']} {gate} {first['source']} {body} {model} {rest}")
            groups.clear()
            inside = False
        elif inside and key.startswith("x") and len(words) >= 6 and words[5] in MODELS:
            drain, gate, source, body, model = words[1:6]
            params = OrderedDict()
            for word in words[6:]:
                if "=" not in word:
                    raise PexError(f"unexpected word {word!r} in: {line}")
                name, value = word.split("=", 1)
                params[name.lower()] = value
            if "l" not in params or "w" not in params:
                raise PexError(f"no l or w in: {line}")
            fingers += 1
            if drain == gate == source == body:
                dropped += 1
                continue
            group = (model, gate, body, frozenset((drain, source)),
                     round(number(params["l"]) * 1e9), round(number(params["w"]) * 1e9))
            groups.setdefault(group, []).append(
                {"name": words[0], "drain": drain, "source": source, "params": params})
            continue
        out.append(line)
    if inside:
        raise PexError("a .subckt without .ends")
    if fingers == 0:
        raise PexError("no transistor in the netlist")
    return "\n".join(out) + "\n", fingers, dropped


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            text, fingers, dropped = merge(source.read())
    except (OSError, PexError) as error:
        print(f"pex: {argv[0]}: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as target:
        target.write(text)
    kept = sum(1 for line in text.splitlines() if len(line.split()) > 5 and line.split()[5] in MODELS)
    print(f"pex: {argv[1]}: {fingers} fingers, {dropped} shorted dummies dropped, {kept} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
