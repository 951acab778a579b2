"""Merges the parallel fingers of an extracted netlist into one device each, with summed junctions.

Magic writes every finger as a device of its own, which makes the converter benches many times slower
than the schematic. Fingers with the same model, length, gate, bulk and pair of source and drain nets
become one device with the total width, the finger count as ng and the sums of their junction areas
and perimeters on each net. Every other line is kept as it is.
"""

import argparse
import pathlib
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
# what Magic writes on a device; any other parameter, or a multiplier other than 1, would be lost in the sum
KNOWN = {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout", "m"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def joined(lines):
    """Lines with their '+' continuations appended."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(text):
    lines = joined(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, drain, gate, source, bulk, model = fields[:6]
            params = {}
            for item in fields[6:]:
                key, _, text_value = item.partition("=")
                if not text_value:
                    raise NetlistError(f"unreadable parameter {item} in: {line}")
                params[key.lower()] = text_value
            unknown = sorted(set(params) - KNOWN)
            if unknown:
                raise NetlistError(f"{name} has parameters that merging would drop: {', '.join(unknown)}")
            if value(params.get("m", "1")) != 1:
                raise NetlistError(f"{name} has m={params['m']}, which merging does not carry")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{name} has no {key}")
            key = (model, frozenset((drain, source)), gate, bulk, params["l"])
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                               "area": {}, "perimeter": {}, "l": params["l"]}
                order.append(key)
                kept.append(("device", key))
            group = groups[key]
            group["w"] += value(params["w"])
            group["ng"] += int(round(value(params.get("ng", "1"))))
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
        else:
            kept.append(("line", line))

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        model, _, gate, bulk, _ = item
        drain, source = group["drain"], group["source"]
        if drain == source:
            # both sides on one net: its total is split evenly between the two terminals
            area = group["area"][drain] / 2
            perimeter = group["perimeter"][drain] / 2
            ad = as_ = area
            pd = ps = perimeter
        else:
            ad, as_ = group["area"][drain], group["area"][source]
            pd, ps = group["perimeter"][drain], group["perimeter"][source]
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                   f"l={group['l']} ng={group['ng']} ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u "
                   f"as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u pre_layout=0")
    fingers = sum(group["ng"] for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.netlist)
    if not source.is_file():
        print(f"merge: no {source}", file=sys.stderr)
        return 2
    try:
        text, fingers, devices = merge(source.read_text())
    except NetlistError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    target = pathlib.Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge: {source} to {target}, {fingers} fingers in {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
