#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn MOS as a device of its own. Fingers with the
same gate, bulk, model, length and width, between the same two nets in either
order, become one device of one finger with m the finger count, and each
junction area and perimeter the mean over the fingers on the side it belongs to.
The model multiplies every current and charge by m, and junctions are linear in
area and perimeter, so the device is the same. (Summing w with ng the finger
count is not: the PSP model then gives 14% less gate capacitance than the
separate fingers.) The kit's mismatch sigma scales with 1/sqrt(m w l), so the
one draw of the merged device has the spread of the mean of its fingers' draws. Devices whose terminals all lie on one net are dropped. Every other line
(resistors, capacitors, parasitics, subcircuit lines, and MOS with m, ng or nf
of their own or without junction sizes, as a schematic's) passes unchanged.

    merge_fingers.py IN.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(token, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", token.strip().lower())
    if not match:
        raise MergeError(f"{where}: '{token}' is not a number")
    return float(match.group(1)) * UNIT.get(match.group(2), 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_mos(line, where):
    tokens = line.split()
    model_at = next((i for i, token in enumerate(tokens) if token.lower() in MOS_MODELS), None)
    if model_at != 5:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    params = OrderedDict()
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError(f"{where}: '{token}' is not a parameter")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: {name} has no {key}")
    # a device with fingers or copies of its own, or without junction sizes, is kept as it is
    if any(key in params for key in ("m", "ng", "nf")) or not all(key in params for key in JUNCTIONS):
        return None
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params}


def format_value(value):
    return f"{value:.6g}"


def merge_group(devices, where):
    first = devices[0]
    drain, source = first["d"], first["s"]
    totals = {key: 0.0 for key in JUNCTIONS}
    for device in devices:
        params = device["params"]
        swapped = device["d"] != drain
        for key in JUNCTIONS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            totals[side] += number(params[key], where)
    params = OrderedDict(first["params"])
    for key in JUNCTIONS:
        params[key] = format_value(totals[key] / len(devices))
    params["m"] = str(len(devices))
    text = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} {text}"


def merge(text, where="netlist"):
    lines = join_continuations(text.splitlines())
    output, groups, order = [], OrderedDict(), []
    merged = dropped = fingers = 0
    for number_, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.lower().startswith(".ends"):
            for key in order:
                output.append(merge_group(groups[key], where))
                merged += 1
            groups.clear()
            order.clear()
            output.append(line)
            continue
        device = parse_mos(stripped, f"{where} line {number_}") if stripped[:1].lower() == "x" else None
        if device is None:
            output.append(line)
            continue
        fingers += 1
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            dropped += 1
            continue
        params = device["params"]
        key = (device["g"], device["b"], device["model"].lower(), frozenset((device["d"], device["s"])),
               number(params["l"], where), number(params["w"], where),
               tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTIONS)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if groups:
        raise MergeError(f"{where}: devices after the last .ends")
    if fingers == 0:
        raise MergeError(f"{where}: no MOS device found")
    return "\n".join(output) + "\n", {"fingers": fingers, "devices": merged, "dropped": dropped}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such file")
        text, counts = merge(source.read_text(), source.name)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by tools/merge_fingers.py\n" + text)
    print(f"{source.name}: {counts['fingers']} fingers into {counts['devices']} devices, {counts['dropped']} dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
