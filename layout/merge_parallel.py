#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py  Extracted netlist with its parallel transistors merged
# ----------------------------------------------------------------------------
"""Merge the parallel transistors of a flat extracted netlist.

Magic extracts every unit and finger of the drawn all-pass section as a
transistor of its own: 801 of them, against 123 in the schematic. The whole
macro's benches spend most of their time evaluating these devices, so this
script writes the same netlist with each group of identical parallel
transistors (same model, gate, bulk, pair of source and drain nets, and the
same sizes, areas and perimeters once source and drain are put in one
order) as one device with m set to the group's size. The kit's model takes
m as that many copies, so currents and capacitances are unchanged, and its
area-scaled mismatch (sigma over the square root of m w l) is that of the
units together. Summing widths into one many-finger device instead changed
the gate capacitance by about 28 % in the model, so it is not done. A
transistor whose four terminals are one net is a shorted dummy and is
dropped, as LVS drops it. Every other line (parasitic capacitors,
resistors, MIM capacitors) is copied unchanged.

Usage: merge_parallel.py EXTRACTED.spice MERGED.spice
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter, as Magic writes it."""
    body = text.lower()
    scale = ""
    if body and body[-1] in SUFFIX and body[-1] != "":
        body, scale = body[:-1], body[-1]
    try:
        return float(body) * SUFFIX[scale]
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def parse_mos(line, lineno):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {lineno}: too few fields for a transistor")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"line {lineno}: parameter without a value: {item!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise NetlistError(f"line {lineno}: transistor {name} has no {key}")
    if params.get("m", "1") != "1":
        raise NetlistError(f"line {lineno}: transistor {name} already has m")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Return the netlist lines with parallel transistors merged, the number
    of transistors read and the number written."""
    out = []
    groups = OrderedDict()
    read = 0
    for lineno, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {lineno}: continuation lines are not read")
        if len(fields) >= 6 and fields[0][:1] in "Xx" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_mos(line, lineno)
            read += 1
            if drain == gate == source == bulk:
                continue
            if source < drain:
                drain, source = source, drain
                params["as"], params["ad"] = params["ad"], params["as"]
                params["ps"], params["pd"] = params["pd"], params["ps"]
            sizes = tuple((key, number(value)) for key, value in sorted(params.items())
                          if key not in ("m",))
            key = (model, drain, gate, source, bulk, sizes)
            if key not in groups:
                groups[key] = {"line": len(out), "name": name, "params": params, "count": 0}
                out.append(None)
            groups[key]["count"] += 1
            continue
        out.append(line)
    for (model, drain, gate, source, bulk, _), group in groups.items():
        text = " ".join(f"{key}={value}" for key, value in group["params"].items())
        out[group["line"]] = (f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                              f"{text} m={group['count']}")
    return out, read, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source} holds no subcircuit")
        merged, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel.py: {error}", file=sys.stderr)
        return 1
    header = [f"* Generated by layout/merge_parallel.py from {source}: do not edit.",
              f"* {before} extracted transistors written as {after}, each with its m."]
    with open(target, "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    print(f"merge_parallel.py: {before} transistors written as {after}, in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
