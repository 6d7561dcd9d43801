# ==============================================================================
#  simnet.py                reduced simulation netlist of an extracted cell
# ==============================================================================

import argparse
import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "vss"
COUPLING_LIMIT = 0.1e-15

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parameters(words):
    result = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, got {word!r}")
        name, text = word.split("=", 1)
        result[name.lower()] = text
    return result


# ------------------------------------------------------------------------------
#  Device signatures
# ------------------------------------------------------------------------------
# Fingers in parallel share a model, gate, bulk, length and the pair of
# channel nets in either order. They are merged with m, not by summing w into
# ng, because the wide ng device gave 3 % less pump current than its fingers.

def signature(model, drain, gate, source, bulk, length):
    return (model, tuple(sorted((drain, source))), gate, bulk, round(value(length) * 1e9, 3))


def schematic_names(text, cell):
    """Kit MOS instances of cell in a schematic netlist, by signature; shared signatures map to None."""
    names = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            key = signature(model, drain, gate, source, bulk, parameters(words[6:])["l"])
            names[key] = None if key in names else words[0]
    if not names:
        raise NetlistError(f"no MOS devices of {cell} in the schematic")
    return names


# ------------------------------------------------------------------------------
#  Reduction
# ------------------------------------------------------------------------------

def reduce(extracted, schematic, cell, coupling_limit=COUPLING_LIMIT):
    """Merge parallel fingers and move couplings under coupling_limit to ground on both nets."""
    names = schematic_names(schematic, cell)
    lines = logical_lines(extracted)
    header = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(header) != 1:
        raise NetlistError(f"expected one subcircuit {cell}, found {len(header)}")
    start = header[0]
    ends = [i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    stop = ends[0]

    groups = collections.OrderedDict()
    couplings = collections.OrderedDict()
    grounded = collections.OrderedDict()
    others = []
    for line in lines[start + 1:stop]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:])
            for name in ("w", "l", "ad", "as", "pd", "ps"):
                if name not in values:
                    raise NetlistError(f"{words[0]} has no {name}")
            key = signature(model, drain, gate, source, bulk, values["l"])
            finger = (round(value(values["w"]) * 1e9, 3), int(value(values.get("ng", "1"))))
            if drain != key[1][0]:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            group = groups.setdefault(key + finger, {"l": values["l"], "w": values["w"], "ng": finger[1],
                                                     "m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                                     "extra": {}})
            group["m"] += 1
            for name in ("ad", "as", "pd", "ps"):
                group[name] += value(values[name])
            for name, text in values.items():
                if name not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"):
                    group["extra"].setdefault(name, text)
            if value(values.get("m", "1")) != 1:
                raise NetlistError(f"{words[0]} carries m, which is not merged")
        elif kind == "C":
            if len(words) != 4:
                raise NetlistError(f"unparsed capacitor {line!r}")
            first, second, capacitance = words[1], words[2], value(words[3])
            if first == second:
                continue
            if GROUND in (first, second):
                net = second if first == GROUND else first
                grounded[net] = grounded.get(net, 0.0) + capacitance
            else:
                pair = tuple(sorted((first, second)))
                couplings[pair] = couplings.get(pair, 0.0) + capacitance
        else:
            others.append(line)

    kept = collections.OrderedDict()
    for (first, second), capacitance in couplings.items():
        if capacitance < coupling_limit:
            for net in (first, second):
                grounded[net] = grounded.get(net, 0.0) + capacitance
        else:
            kept[(first, second)] = capacitance

    # Output
    widths = collections.Counter(key[:5] for key in groups)
    used = set()
    body = []
    for index, (key, group) in enumerate(groups.items()):
        model, (drain, source), gate, bulk, _ = key[:5]
        name = names.get(key[:5]) if widths[key[:5]] == 1 else None
        if name is None or name.lower() in used:
            name = f"X{index}"
        used.add(name.lower())
        count = group["m"]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        body.append(f"{name} {drain} {gate} {source} {bulk} {model} w={group['w']} l={group['l']} "
                    f"ng={group['ng']} m={count} ad={group['ad'] / count * 1e12:.6g}p "
                    f"as={group['as'] / count * 1e12:.6g}p pd={group['pd'] / count * 1e6:.6g}u "
                    f"ps={group['ps'] / count * 1e6:.6g}u {extra}".rstrip())
    body.extend(others)
    for index, ((first, second), capacitance) in enumerate(kept.items()):
        body.append(f"Cc{index} {first} {second} {capacitance * 1e15:.6g}f")
    for index, (net, capacitance) in enumerate(grounded.items()):
        body.append(f"Cg{index} {net} {GROUND} {capacitance * 1e15:.6g}f")

    return "\n".join(lines[:start + 1] + body + lines[stop:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduced simulation netlist of an extracted cell")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--coupling", type=float, default=COUPLING_LIMIT)
    args = parser.parse_args(argv)
    with open(args.extracted) as handle:
        extracted = handle.read()
    with open(args.schematic) as handle:
        schematic = handle.read()
    text = reduce(extracted, schematic, args.cell, args.coupling)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.cell}, reduced by python/spora/simnet.py from {args.extracted}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
