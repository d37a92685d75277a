#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# half_last_inverter.py  deliberate test bug: driver copy, last stage halved
# ----------------------------------------------------------------------------
"""Deliberate test bug. Writes build/netlist/driver_half_last.spice, a copy of
the built driver whose last stage in every enable group (MN_LAST<g>, MP_LAST<g>
and its header MPH<g>) has half its width and junction areas. The patch
driver_b_half_width.patch puts it in branch B. Used only by the fault check
on a copy of the project."""

import pathlib
import re
import sys

SOURCE     = pathlib.Path("build/netlist/driver.spice")
TARGET     = pathlib.Path("build/netlist/driver_half_last.spice")
HALVED     = ("w", "as", "ad", "ps", "pd")
GROUPS     = 5
LAST_STAGE = re.compile(r"^X(MN_LAST|MP_LAST|MPH)[0-4]\s", re.I)


def halve(match):
    return f"{match.group(1)}={float(match.group(2)) / 2:g}{match.group(3)}"


def main():
    text = SOURCE.read_text()
    text = text.replace(".subckt driver ", ".subckt driver_half_last ")
    text = re.sub(r"^\.ends( driver)?\s*$", ".ends driver_half_last", text, flags=re.M)
    lines = []
    found = 0
    for line in text.splitlines():
        if LAST_STAGE.match(line):
            found += 1
            for name in HALVED:
                line = re.sub(rf"\b({name})=([0-9.eE+-]+)([a-zA-Z]*)", halve, line)
        lines.append(line)
    if found != 3 * GROUPS:
        print(f"half_last_inverter.py: found {found} last-stage devices, expected {3 * GROUPS}",
              file=sys.stderr)
        return 1
    TARGET.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
