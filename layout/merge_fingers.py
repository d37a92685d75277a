#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  merges Magic's per-finger MOS devices into units
# ----------------------------------------------------------------------------

import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")
SUMMED   = ("w", "ad", "as", "pd", "ps")
SWAPPED  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, terminals, model and parameters of a four-terminal subcircuit
    device with a width and length, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional:
        raise MergeError(f"parameters before nodes: {line}")

    names = {}
    for token in parameters:
        key, _, value = token.partition("=")
        if not key or not value:
            raise MergeError(f"garbled parameter '{token}': {line}")
        names[key.lower()] = value
    if len(positional) != 6 or "w" not in names or "l" not in names:
        return None

    values = {key: spice_number(names[key]) for key in (*SUMMED, "l") if key in names}
    for key in ("ng", "nf", "m"):
        if key in names:
            values[key] = spice_number(names[key])
    return {"name": positional[0], "nodes": positional[1:5], "model": positional[5],
            "text": names, "values": values}


def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    fixed = tuple(sorted((key, value) for key, value in device["text"].items()
                         if key not in SUMMED and key not in ("ng", "nf")))
    return device["model"], gate, bulk, frozenset((drain, source)), fixed


def merged_line(fingers):
    first = fingers[0]
    drain, gate, source, bulk = first["nodes"]
    totals = {key: 0.0 for key in SUMMED}
    count = 0
    for finger in fingers:
        flipped = finger["nodes"][0] != drain
        for key in SUMMED:
            target = SWAPPED.get(key, key) if flipped else key
            totals[target] += finger["values"].get(key, 0.0)
        count += int(finger["values"].get("ng", finger["values"].get("nf", 1)))

    others = [f"{key}={value}" for key, value in first["text"].items()
              if key not in SUMMED and key not in ("ng", "nf")]
    sized = [f"w={totals['w'] * 1e6:.6g}u", f"ng={count}",
             f"ad={totals['ad'] * 1e12:.6g}p", f"as={totals['as'] * 1e12:.6g}p",
             f"pd={totals['pd'] * 1e6:.6g}u", f"ps={totals['ps'] * 1e6:.6g}u"]
    return " ".join([first["name"], drain, gate, source, bulk, first["model"], *sized, *others])


def merge(text):
    """The netlist with the parallel fingers of every MOS unit merged, and
    counts of devices before and after and of the capacitance kept."""
    lines = logical_lines(text)
    groups = {}
    slots = []
    capacitance = 0.0
    before = 0

    for line in lines:
        device = parse_mos(line)
        if device is None:
            if line[:1].lower() == "c":
                tokens = line.split()
                if len(tokens) < 4:
                    raise MergeError(f"capacitor without a value: {line}")
                capacitance += spice_number(tokens[3])
            slots.append(line)
            continue
        before += 1
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(device)

    if before == 0:
        raise MergeError("the netlist holds no MOS device")

    output = []
    for slot in slots:
        if isinstance(slot, str):
            output.append(slot)
        elif len(groups[slot]) == 1:
            output.append(next(line for line in lines if line.split()[:1] == [groups[slot][0]["name"]]))
        else:
            output.append(merged_line(groups[slot]))
    return "\n".join(output) + "\n", before, len(groups), capacitance


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = arguments
    try:
        with open(source) as handle:
            text = handle.read()
        merged, before, after, capacitance = merge(text)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")

    with open(target, "w") as handle:
        handle.write(merged)
    print(f"{source}: {before} devices merged into {after}, "
          f"{capacitance * 1e15:.1f} fF of capacitance kept")


if __name__ == "__main__":
    main(sys.argv[1:])
