#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decoder_flow.py  stock OpenROAD flow on the decoder, with figures
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

DESIGN_CONFIG    = ROOT / "flow" / "decoder" / "config.mk"
PLATFORM         = "ihp-sg13g2"
DESIGN           = "decoder"
VARIANT          = "base"
CORNERS          = ("slow", "fast")
CLOCK            = "clk"
POWER_CORNER     = "fast"
NUM_CORES        = 3
TIMEOUT          = 1800

TRACK_LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACK_PITCH      = {"x": 0.48, "y": 0.42}
LAYER_ADJUSTMENT = 0.3


class FlowError(Exception):
    """A flow that failed, or a report that is missing or unreadable."""


# ----------------------------------------------------------------------------
# Run-time platform copies
# ----------------------------------------------------------------------------

def tracks(platform_text):
    """The platform's track script with Metal1 to Metal5 on the cells' grid.

    The stock tracks miss the cells' grid, which slows detailed routing."""
    lines, found = [], set()
    for line in platform_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "make_tracks" and words[1] in TRACK_LAYERS:
            found.add(words[1])
            line = (f"make_tracks {words[1]} -x_offset 0.0 -x_pitch {TRACK_PITCH['x']}"
                    f" -y_offset 0.0 -y_pitch {TRACK_PITCH['y']}")
        lines.append(line)
    missing = [layer for layer in TRACK_LAYERS if layer not in found]
    if missing:
        raise FlowError(f"the platform's track script has no tracks on {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def fastroute(platform_text):
    """The platform's global-routing script with a layer adjustment of 0.3."""
    pattern = r"^(set_global_routing_layer_adjustment\s+\S+\s+)\S+\s*$"
    text, count = re.subn(pattern, rf"\g<1>{LAYER_ADJUSTMENT}", platform_text, flags=re.MULTILINE)
    if count != 1:
        raise FlowError("the platform's global-routing script has no single layer adjustment")
    return text

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def route_violations(log_text, drc_text):
    """Violations left by the detailed router's last iteration.

    The router's report lists each violation left; it must agree with the
    count in its log, and the log must show the routing complete."""
    found = list(re.finditer(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log_text, re.MULTILINE))
    if not found:
        raise FlowError("the detailed-route log gives no violation count")
    if "Complete detail routing" not in log_text[found[-1].end():]:
        raise FlowError("the detailed-route log does not reach the end of routing")
    if not re.fullmatch(r"\d+", found[-1].group(1)):
        raise FlowError(f"violation count '{found[-1].group(1)}' is not a count")
    count = int(found[-1].group(1))
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the log counts {count} violations and the DRC report lists {listed}")
    return count


def corner_slacks(report_text):
    """Worst setup and hold slack of each corner in ns, as {corner: {kind: slack}}."""
    slacks, corner = {}, None
    for line in report_text.splitlines():
        line = line.strip()
        if not line:
            continue
        heading = re.fullmatch(r"Corner:\s*(\S+)", line)
        if heading:
            corner = heading.group(1)
            slacks[corner] = {}
            continue
        slack = re.fullmatch(r"worst slack (max|min)\s+(\S+)", line)
        if not slack or corner is None:
            raise FlowError(f"corner slack report: unread line '{line}'")
        kind = "setup" if slack.group(1) == "max" else "hold"
        slacks[corner][kind] = number(slack.group(2), f"{corner} {kind} slack")
    return slacks


def worst_slack(slacks, kind, corners=CORNERS):
    """The lowest slack of one kind over the corners, each of which must be there."""
    values = []
    for corner in corners:
        if kind not in slacks.get(corner, {}):
            raise FlowError(f"no {kind} slack at the {corner} corner")
        values.append(slacks[corner][kind])
    return min(values)


def clock_period(sdc_text, clock=CLOCK):
    """Period in ns of the named clock in an SDC."""
    found = []
    for line in sdc_text.splitlines():
        if not line.startswith("create_clock"):
            continue
        name = re.search(r"-name\s+\{?([^\s}]+)", line)
        if not name or name.group(1) != clock:
            continue
        period = re.search(r"-period\s+(\S+)", line)
        if not period:
            raise FlowError(f"create_clock of {clock} has no period")
        found.append(number(period.group(1), f"period of {clock}"))
    if len(found) != 1:
        raise FlowError(f"the SDC creates clock {clock} {len(found)} times")
    return found[0]


def section(report_text, title):
    """Body of one titled section of an ORFS metrics report."""
    parts = re.split(r"^=+\s*$", report_text, flags=re.MULTILINE)
    bodies = []
    for part in parts:
        lines = part.strip("\n").splitlines()
        if len(lines) >= 2 and lines[0].strip() == title and set(lines[1].strip()) == {"-"}:
            bodies.append("\n".join(lines[2:]))
    if len(bodies) != 1:
        raise FlowError(f"the report has {len(bodies)} sections titled '{title}'")
    return bodies[0]


def total_power(report_text, corner, title="finish report_power"):
    """Total power in W at one corner of the flow's final report."""
    body = section(report_text, title)
    parts = re.split(r"^Corner:\s*(\S+)\s*$", body, flags=re.MULTILINE)
    bodies = dict(zip(parts[1::2], parts[2::2]))
    if corner not in bodies:
        raise FlowError(f"the final report has no power at the {corner} corner")
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", bodies[corner], re.MULTILINE)
    if not total:
        raise FlowError(f"the power report at the {corner} corner has no total")
    return number(total.group(1), f"total power at {corner}")

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def run_flow(work, flow_home):
    platform = flow_home / "platforms" / PLATFORM
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    if shutil.which("make") is None:
        raise FlowError("make is not on the path")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "make_tracks.tcl").write_text(tracks(read(platform / "make_tracks.tcl")))
    (work / "fastroute.tcl").write_text(fastroute(read(platform / "fastroute.tcl")))

    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={DESIGN_CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"NUM_CORES={NUM_CORES}",
        f"MAKE_TRACKS={work / 'make_tracks.tcl'}",
        f"FASTROUTE_TCL={work / 'fastroute.tcl'}",
    ]
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow ran past {TIMEOUT} s; see {log}") from error
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow exited with {result.returncode}; see {log}\n{tail}")
    return time.monotonic() - start


def figures(work):
    part = pathlib.Path(PLATFORM) / DESIGN / VARIANT
    logs, reports, results = (work / kind / part for kind in ("logs", "reports", "results"))

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    return {
        "route_violations": route_violations(read(logs / "5_2_route.log"),
                                             read(reports / "5_route_drc.rpt")),
        "setup_slack_ns":   worst_slack(slacks, "setup"),
        "hold_slack_ns":    worst_slack(slacks, "hold"),
        "clock_period_ns":  clock_period(read(results / "6_final.sdc")),
        "power_mw":         total_power(read(reports / "6_finish.rpt"), POWER_CORNER) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description="Stock ORFS flow on the decoder.")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the work folder")
    args = parser.parse_args()

    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = (base / "decoder_flow").resolve()
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        if not args.reports_only:
            seconds = run_flow(work, flow_home)
            print(f"flow ran in {seconds:.0f} s; work folder {work}")
        values = figures(work)
    except FlowError as error:
        print(f"decoder_flow.py: {error}", file=sys.stderr)
        return 1

    print(f"power at the {POWER_CORNER} corner of the final report, default activities")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
