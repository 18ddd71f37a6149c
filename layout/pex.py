"""Merge the parallel fingers of an extracted netlist: pex.py EXTRACTED.spice OUT.spice

Magic extracts every finger of a drawn device as a transistor of its own, about
seven times the schematic's count, which slows every operating point as much,
and a resistor drawn as segments in series leaves nodes between two r3_cmc
resistors on which the operating point's gmin and source stepping fail.
Fingers with the same model, length, width, gate, body and channel ends (in
either order) become one multi-finger device, as the kit models one that its
PCell draws: w is the sum of the fingers, ng their number, and the junction
areas and perimeters their sums, so the total junction is kept and the width
mismatch applies to the whole device as it does in the schematic. A dummy whose
four terminals are one net carries nothing and is dropped. Resistor segments
that meet at a node of their own (only capacitors beside them) become one
resistor as long as both, plus the two heads that the joint had (the model's
rzspec over the sheet resistance each), and the capacitors of that node go
half to each end. Every other line passes through unchanged.
"""
import re
import sys
from collections import OrderedDict

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# length that one head of a segment adds: rzspec / rsh of the kit's typical model, in m
HEAD_M = {"rppd": 35e-6 / 260.0, "rhigh": 80e-6 / 1360.0}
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


def resistor(line):
    words = line.split()
    if len(words) < 5 or not words[0].lower().startswith("x") or words[4] not in HEAD_M:
        return None
    params = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
    if set(params) - {"l", "w"} or len(params) != 2:
        return None
    return words[0], words[1], words[2], words[3], words[4], number(params["l"]), params["w"]


def capacitor(line):
    words = line.split()
    if len(words) == 4 and words[0][:1] in "cC":
        return words[0], words[1], words[2], number(words[3])
    return None


def join_series(text):
    """merge resistor segments in series through nodes that nothing else but capacitors touches"""
    lines = text.split("\n")
    merged = 0
    while True:
        ports, uses = set(), {}
        for index, line in enumerate(lines):
            words = line.split()
            if words[:1] == [".subckt"]:
                ports.update(words[2:])
                continue
            if not words or words[0].startswith((".", "*")) or capacitor(line):
                continue
            found = resistor(line)
            nets = found[1:3] if found else [word for word in words[1:] if "=" not in word]
            for net in nets:
                uses.setdefault(net, []).append(index)
        joint = None
        for net, where in uses.items():
            if net in ports or len(where) != 2 or where[0] == where[1]:
                continue
            first, second = (resistor(lines[i]) for i in where)
            if first and second and first[3:5] == second[3:5] and first[6] == second[6]:
                joint = net, where, first, second
                break
        if joint is None:
            return "\n".join(lines), merged
        net, where, first, second = joint
        ends = [first[1] if first[2] == net else first[2], second[1] if second[2] == net else second[2]]
        length = first[5] + second[5] + 2 * HEAD_M[first[4]]
        lines[where[0]] = f"{first[0]} {ends[0]} {ends[1]} {first[3]} {first[4]} l={length:.6g} w={first[6]}"
        lines[where[1]] = ""
        for index, line in enumerate(lines):
            found = capacitor(line)
            if found and net in found[1:3]:
                other = found[2] if found[1] == net else found[1]
                half = found[3] / 2
                # a half that lands on its own other end holds no charge
                lines[index] = "\n".join(f"{found[0]}{tag} {other} {end} {half:.6g}"
                                          for tag, end in zip("ab", ends) if end != other)
        lines = [line for line in "\n".join(lines).split("\n") if line]
        merged += 1


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            text, fingers, dropped = merge(source.read())
        text, joints = join_series(text)
    except (OSError, PexError) as error:
        print(f"pex: {argv[0]}: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as target:
        target.write(text)
    kept = sum(1 for line in text.splitlines() if len(line.split()) > 5 and line.split()[5] in MODELS)
    print(f"pex: {argv[1]}: {fingers} fingers, {dropped} shorted dummies dropped, {kept} transistors, "
          f"{joints} resistor joints")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
