#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet figures from a sign-off run folder
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "outphaser.limits.toml"

PLOTS   = ("null", "testpin", "peak", "agreement")
CASES   = ("skew_plus", "skew_minus", "gain", "mixed")
TARGETS = (30, 40)
CODES   = (128, 255)

FILES = {
    "null":      "null_residual.png",
    "testpin":   "testpin_shift.png",
    "peak":      "peak_codes.png",
    "power":     "agreement_power.png",
    "agreement": "agreement_error.png",
}

WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100

EXTRACTED_MARK = "* pa_core, extracted by the project"
FIGURE_LINE    = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class PlotError(Exception):
    """A run folder, log or figure that the plots can't be made from."""


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def read_figures(path, names=None):
    """The `name = value` lines of a log as floats, every one of `names`
    required when it is given. Lines of other forms are passed over."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} = {text} is not a finite number")
        if name in figures and figures[name] != value:
            raise PlotError(f"{path}:{number}: {name} is printed twice with different values")
        figures[name] = value
    if names is None:
        return figures
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def worst(values, larger_is_worse=True):
    """Key and value of the worst entry, the first in order on a tie."""
    if not values:
        raise PlotError("no values to take the worst of")
    pick = max if larger_is_worse else min
    key = pick(values, key=lambda item: values[item])
    return key, values[key]


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def limits():
    """Corners and the limits that the figures draw, from the locked file."""
    try:
        with open(LIMITS, "rb") as handle:
            table = tomllib.load(handle)
        rows = {row["name"]: row for row in table["spec"]}
        return {"corners": [corner["name"] for corner in table["corner"]],
                "null_residual": rows["null_residual"]["max"],
                "model_agreement": rows["model_agreement"]["max"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: can't read the corners and limits ({error})") from None


def bench_folder(run, bench):
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"the run holds no {bench} bench ({folder} is missing)")
    return folder


def view_of(run, bench, corners):
    """The core's view in a bench's runs, read from the cells they were given."""
    views = set()
    for corner in corners:
        cells = bench_folder(run, bench) / corner / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: no such file, so the view is unknown")
        text = cells.read_text(errors="replace")
        if EXTRACTED_MARK in text:
            views.add("extracted pa_core, other leaves schematic")
        elif re.search(r"^\.subckt\s+pa_core\b", text, re.M | re.I):
            views.add("schematic")
        else:
            raise PlotError(f"{cells}: holds no pa_core")
    if len(views) != 1:
        raise PlotError(f"the {bench} runs mix views: {', '.join(sorted(views))}")
    return views.pop()


def run_name(run):
    """'run of commit X' from the git work tree that holds the run folder."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(run), *arguments],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"{run} is not in a git work tree; name the run with --run-name")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"run of commit {commit}" + (" with local changes" if changed else "")


# ----------------------------------------------------------------------------
# Figures of each bench
# ----------------------------------------------------------------------------

def null_data(run, corners):
    """Nominal residual and every mismatch sample's residual at each corner."""
    folder = bench_folder(run, "null")
    data = {}
    for corner in corners:
        nominal = read_figures(folder / corner / "post.log", ["residual_dbc"])["residual_dbc"]
        samples = {}
        for sample in folder.glob(f"{corner}_sample_*"):
            number = sample.name.rsplit("_", 1)[1]
            if not number.isdigit():
                raise PlotError(f"{sample}: not a numbered sample")
            samples[int(number)] = read_figures(sample / "post.log", ["residual_dbc"])["residual_dbc"]
        if not samples:
            raise PlotError(f"{folder}: no mismatch sample at {corner}")
        data[corner] = {"nominal": nominal, "samples": dict(sorted(samples.items()))}
    return data


def testpin_data(run, corners):
    """(residual in dBc, pin shift in mV) of each case and target at each corner."""
    folder = bench_folder(run, "testpin")
    data = {}
    for corner in corners:
        names = [f"{kind}_{case}_{target}_{unit}" for case in CASES for target in TARGETS
                 for kind, unit in (("residual", "dbc"), ("shift", "mv"))]
        figures = read_figures(folder / corner / "command.log", names)
        data[corner] = {case: [(figures[f"residual_{case}_{target}_dbc"],
                                figures[f"shift_{case}_{target}_mv"]) for target in TARGETS]
                        for case in CASES}
    return data


def peak_data(run, corners):
    """Output power and drain efficiency at codes 128 and 255 at each corner."""
    folder = bench_folder(run, "peak")
    names = ["pout_backoff_dbm", "pout_dbm", "drain_efficiency_backoff_pct", "drain_efficiency_pct"]
    data = {}
    for corner in corners:
        figures = read_figures(folder / corner / "post.log", names)
        data[corner] = {"codes": list(CODES),
                        "pout": [figures["pout_backoff_dbm"], figures["pout_dbm"]],
                        "efficiency": [figures["drain_efficiency_backoff_pct"],
                                       figures["drain_efficiency_pct"]]}
    return data


def agreement_data(run, corners):
    """Transistor and model sweeps over code at each corner, with the error
    of the model and its largest size."""
    folder = bench_folder(run, "agreement")
    data = {}
    for corner in corners:
        log = folder / corner / "command.log"
        codes = sorted(int(match.group(1)) for name in read_figures(log)
                       if (match := re.fullmatch(r"pout_(\d+)_dbm", name)))
        if not codes:
            raise PlotError(f"{log}: no pout_<code>_dbm figure")
        names = {"pout": "pout_{}_dbm", "efficiency": "drain_efficiency_{}_pct",
                 "model_pout": "model_pout_{}_dbm",
                 "model_efficiency": "model_drain_efficiency_{}_pct", "error": "error_{}_db"}
        wanted = [pattern.format(code) for pattern in names.values() for code in codes]
        figures = read_figures(log, wanted + ["max_error_db"])
        data[corner] = {key: [figures[pattern.format(code)] for code in codes]
                        for key, pattern in names.items()}
        data[corner]["codes"] = codes
        data[corner]["max_error"] = figures["max_error_db"]
    return data


READERS = {"null": null_data, "testpin": testpin_data, "peak": peak_data,
           "agreement": agreement_data}


def gather(run, plots, corners):
    """Every selected bench's figures and view, read before anything is drawn."""
    missing = [plot for plot in plots if not (pathlib.Path(run) / "spec" / plot).is_dir()]
    if missing:
        others = [plot for plot in plots if plot not in missing]
        hint = f" (for example --only {' '.join(others)})" if others else ""
        raise PlotError(f"the run {run} holds no {', '.join(missing)} bench; name the plots "
                        f"to make with --only{hint}")
    return {plot: {"figures": READERS[plot](run, corners),
                   "view": view_of(run, plot, corners)} for plot in plots}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def new_figure(pyplot, columns=1, rows=1, **options):
    pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    return pyplot.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(pyplot, figure, title, view, name, path):
    figure.suptitle(f"{title}\n{view}, {name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_null(pyplot, data, view, name, limit, path):
    figure, axes = new_figure(pyplot)
    corners = list(data)
    for index, corner in enumerate(corners):
        samples = data[corner]["samples"]
        spread = [index - 0.25 + 0.5 * rank / max(len(samples) - 1, 1) for rank in range(len(samples))]
        axes.plot(spread, list(samples.values()), "o", color="C0", markersize=4,
                  label="mismatch sample" if index == 0 else None)
        worst_sample, worst_value = worst(samples)
        axes.annotate(f"{worst_value:.1f} (sample {worst_sample})", (index, worst_value),
                      textcoords="offset points", xytext=(0, 6), ha="center")
        axes.plot(index, data[corner]["nominal"], "D", color="C2", markerfacecolor="none",
                  markersize=5, label="no mismatch" if index == 0 else None)
    axes.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {limit:g} dBc")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("Null residual, dBc")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="lower right")
    save(pyplot, figure, "Null residual of every mismatch sample", view, name, path)


def draw_testpin(pyplot, data, view, name, path):
    figure, grid = new_figure(pyplot, 2, 2, sharex=True)
    markers = dict(zip(CASES, "osD^"))
    for axes, corner in zip(grid.flat, data):
        for index, case in enumerate(CASES):
            residuals, shifts = zip(*data[corner][case])
            axes.plot(residuals, shifts, marker=markers[case], color=f"C{index}", markersize=4,
                      linewidth=0.8, label=case.replace("_", " "))
        axes.set_title(corner)
        axes.grid(True, linewidth=0.3)
    for axes in grid[-1]:
        axes.set_xlabel("Null residual, dBc")
    for axes in grid[:, 0]:
        axes.set_ylabel("Pin, RF on less off, mV")
    grid[0, 0].legend(loc="lower left")
    save(pyplot, figure, "Test-pin shift against null residual", view, name, path)


def draw_codes(pyplot, data, view, name, title, path, model=False):
    figure, (power, efficiency) = new_figure(pyplot, 2)
    style = "o-" if model else "o:"
    for index, (corner, sweep) in enumerate(data.items()):
        power.plot(sweep["codes"], sweep["pout"], style, color=f"C{index}", markersize=3,
                   linewidth=0.8, label=corner)
        efficiency.plot(sweep["codes"], sweep["efficiency"], style, color=f"C{index}",
                        markersize=3, linewidth=0.8, label=corner)
        if model:
            power.plot(sweep["codes"], sweep["model_pout"], "--", color=f"C{index}", linewidth=0.8)
            efficiency.plot(sweep["codes"], sweep["model_efficiency"], "--", color=f"C{index}",
                            linewidth=0.8)
    power.set_ylabel("Output power, dBm")
    efficiency.set_ylabel("Drain efficiency, %")
    codes = sorted({code for sweep in data.values() for code in sweep["codes"]})
    for axes in (power, efficiency):
        axes.set_xlabel("Code")
        axes.set_xticks(codes)
        axes.grid(True, linewidth=0.3)
    power.legend(title="transistors solid, model dashed" if model else None)
    save(pyplot, figure, title, view, name, path)


def draw_agreement(pyplot, data, view, name, limit, path):
    figure, axes = new_figure(pyplot)
    for index, (corner, sweep) in enumerate(data.items()):
        axes.plot(sweep["codes"], sweep["error"], "o-", color=f"C{index}", markersize=3,
                  linewidth=0.8, label=f"{corner}, max {sweep['max_error']:.2f} dB")
    for level in (limit, -limit):
        axes.axhline(level, color="C3", linestyle="--", linewidth=1)
    corner, value = worst({corner: sweep["max_error"] for corner, sweep in data.items()})
    axes.set_xlabel("Code")
    axes.set_xticks(sorted({code for sweep in data.values() for code in sweep["codes"]}))
    axes.set_ylabel("Model less transistors, dB")
    axes.grid(True, linewidth=0.3)
    axes.legend(title=f"limit {limit:g} dB, worst {value:.2f} dB at {corner}")
    save(pyplot, figure, "Output power, model against transistors", view, name, path)


def draw(gathered, name, bounds, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for plot, entry in gathered.items():
        figures, view = entry["figures"], entry["view"]
        if plot == "null":
            draw_null(pyplot, figures, view, name, bounds["null_residual"], out / FILES["null"])
            written.append(out / FILES["null"])
        elif plot == "testpin":
            draw_testpin(pyplot, figures, view, name, out / FILES["testpin"])
            written.append(out / FILES["testpin"])
        elif plot == "peak":
            draw_codes(pyplot, figures, view, name, "Output power and drain efficiency, peak bench",
                       out / FILES["peak"])
            written.append(out / FILES["peak"])
        else:
            draw_codes(pyplot, figures, f"model and {view}", name,
                       "Output power and drain efficiency against code", out / FILES["power"],
                       model=True)
            draw_agreement(pyplot, figures, f"model and {view}", name, bounds["model_agreement"],
                           out / FILES["agreement"])
            written += [out / FILES["power"], out / FILES["agreement"]]
    return written


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/outphaser",
                        help="run folder of signoff/outphaser.toml")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS),
                        help="plots to make, every one by default")
    parser.add_argument("--run-name", help="name of the run in the titles, e.g. "
                        "'CI run of commit c99903c'; by default the run folder's git commit")
    parser.add_argument("--corners", help="comma-separated corners, every corner of the "
                        "limits by default")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs")
    args = parser.parse_args(argv)

    try:
        if not pathlib.Path(args.run).is_dir():
            raise PlotError(f"{args.run}: no such run folder")
        bounds = limits()
        plots = [plot for plot in PLOTS if plot in args.only]
        corners = args.corners.split(",") if args.corners else bounds["corners"]
        gathered = gather(args.run, plots, corners)
        name = args.run_name or run_name(args.run)
        written = draw(gathered, name, bounds, args.out)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}  {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
