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

sys.path.insert(0, str(ROOT / "model"))

import encoding                                           # noqa: E402
import outphasing                                         # noqa: E402

# benches that each plot reads
PLOTS = {
    "null":      ("null",),
    "testpin":   ("testpin",),
    "sweep":     ("agreement", "peak"),
    "backoff":   ("agreement", "peak"),
    "agreement": ("agreement",),
}

FILES = {
    "null":      ["null_residual.png"],
    "testpin":   ["testpin_shift.png"],
    "sweep":     ["code_sweep.png"],
    "backoff":   ["backoff_efficiency.png"],
    "agreement": ["agreement_power.png", "agreement_error.png"],
}

CASES      = ("skew_plus", "skew_minus", "gain", "mixed")
TARGETS    = (30, 40)
FULL_SCALE = encoding.FULL_SCALE

# per-code figures of the agreement bench's sweep
SWEEP_FIGURES = {
    "units":            "units_{}",
    "pout":             "pout_{}_dbm",
    "efficiency":       "drain_efficiency_{}_pct",
    "model_pout":       "model_pout_{}_dbm",
    "model_efficiency": "model_drain_efficiency_{}_pct",
    "error":            "error_{}_db",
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
    required when it is given. Blank lines are allowed, any other line
    fails, since a bench that failed leaves its error message there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: not a figure: {line.strip()[:120]!r}")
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


def codes_of(figures, pattern):
    """Codes for which a per-code figure such as `pout_{}_dbm` is printed."""
    expression = re.compile(re.escape(pattern).replace(r"\{\}", r"(\d+)"))
    return {int(match.group(1)) for name in figures if (match := expression.fullmatch(name))}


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
    """Output power, drain efficiency and units on at code 255 at each corner."""
    folder = bench_folder(run, "peak")
    data = {}
    for corner in corners:
        figures = read_figures(folder / corner / "post.log",
                               ["pout_dbm", "drain_efficiency_pct", f"units_{FULL_SCALE}"])
        data[corner] = {"pout": figures["pout_dbm"],
                        "efficiency": figures["drain_efficiency_pct"],
                        "units": figures[f"units_{FULL_SCALE}"]}
    return data


def agreement_data(run, corners):
    """Transistor and model sweeps over code at each corner, with the error
    of the model and its largest size."""
    folder = bench_folder(run, "agreement")
    data = {}
    for corner in corners:
        log = folder / corner / "command.log"
        figures = read_figures(log)
        codes = codes_of(figures, SWEEP_FIGURES["pout"])
        if not codes:
            raise PlotError(f"{log}: no pout_<code>_dbm figure")
        for pattern in SWEEP_FIGURES.values():
            others = codes_of(figures, pattern) ^ codes
            if others:
                raise PlotError(f"{log}: {pattern.format('<code>')} and pout_<code>_dbm "
                                f"differ at codes {', '.join(map(str, sorted(others)))}")
        codes = sorted(codes)
        wanted = [pattern.format(code) for pattern in SWEEP_FIGURES.values() for code in codes]
        figures = read_figures(log, wanted + ["max_error_db"])
        data[corner] = {key: [figures[pattern.format(code)] for code in codes]
                        for key, pattern in SWEEP_FIGURES.items()}
        data[corner]["codes"] = codes
        data[corner]["max_error"] = figures["max_error_db"]
    return data


READERS = {"null": null_data, "testpin": testpin_data, "peak": peak_data,
           "agreement": agreement_data}


def sweep_data(agreement, peak):
    """The agreement bench's sweep on the transistors with the peak bench's
    code 255 appended, at each corner."""
    data = {}
    for corner, sweep in agreement.items():
        if FULL_SCALE in sweep["codes"]:
            raise PlotError(f"the agreement sweep at {corner} holds code {FULL_SCALE}, "
                            f"which the peak bench gives")
        data[corner] = {key: sweep[key] + [peak[corner][key]]
                        for key in ("pout", "efficiency", "units")}
        data[corner]["codes"] = sweep["codes"] + [FULL_SCALE]
    return data


def backoff_data(agreement, peak):
    """Drain efficiency against a = code / 255, and the peak's, at each corner."""
    sweep = sweep_data(agreement, peak)
    return {corner: {"amplitude": [code / FULL_SCALE for code in points["codes"]],
                     "efficiency": points["efficiency"],
                     "peak": peak[corner]["efficiency"]}
            for corner, points in sweep.items()}


def stage_efficiency(peak, conductance):
    """eta0 of eq. (25) that gives the measured peak efficiency at a = 1."""
    return peak * (1 + 0.5 * encoding.R_LOAD * conductance)


def backoff_curve(eta0, conductance, amplitudes):
    """eq. (25) at each amplitude, with the encoding's R."""
    return [outphasing.shunt_loss_efficiency(a, eta0, conductance, encoding.R_LOAD)
            for a in amplitudes]


def gather(run, plots, corners):
    """Every selected plot's bench figures and views, read before anything
    is drawn."""
    run = pathlib.Path(run)
    present = {bench for benches in PLOTS.values() for bench in benches
               if (run / "spec" / bench).is_dir()}
    lacking = [plot for plot in plots if not set(PLOTS[plot]) <= present]
    if lacking:
        benches = sorted({bench for plot in lacking for bench in PLOTS[plot]} - present)
        possible = [plot for plot in PLOTS if set(PLOTS[plot]) <= present]
        hint = f" (for example --only {' '.join(possible)})" if possible else ""
        raise PlotError(f"the run {run} holds no {' or '.join(benches)} bench (plots "
                        f"{', '.join(lacking)}); name the plots to make with --only{hint}")

    benches = list(dict.fromkeys(bench for plot in plots for bench in PLOTS[plot]))
    figures = {bench: READERS[bench](run, corners) for bench in benches}
    views = {bench: view_of(run, bench, corners) for bench in benches}
    gathered = {}
    for plot in plots:
        seen = {views[bench] for bench in PLOTS[plot]}
        if len(seen) != 1:
            raise PlotError(f"the {' and '.join(PLOTS[plot])} benches of the {plot} plot "
                            f"ran different views: {', '.join(sorted(seen))}")
        if plot == "sweep":
            data = sweep_data(figures["agreement"], figures["peak"])
        elif plot == "backoff":
            data = backoff_data(figures["agreement"], figures["peak"])
        else:
            data = figures[PLOTS[plot][0]]
        gathered[plot] = {"figures": data, "view": seen.pop()}
    return gathered


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def new_figure(pyplot, columns=1, rows=1, **options):
    pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    return pyplot.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def finish(figure, title, view, name):
    figure.suptitle(f"{title}\n{view}, {name}", fontsize=8)
    figure.tight_layout()
    return figure


def unit_labels(data, codes):
    """Units on at each code, one count where the corners agree and every
    corner's count in legend order where they don't."""
    labels = []
    for code in codes:
        counts = [sweep["units"][sweep["codes"].index(code)] for sweep in data.values()
                  if code in sweep["codes"]]
        texts = [f"{count:g}" for count in counts]
        labels.append(texts[0] if len(set(texts)) == 1 else "/".join(texts))
    return labels


def draw_null(pyplot, data, view, name, limit):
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
    axes.legend(loc="best")
    return finish(figure, "Null residual of every mismatch sample", view, name)


def draw_testpin(pyplot, data, view, name):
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
    return finish(figure, "Test-pin shift against null residual", view, name)


def draw_sweep(pyplot, data, view, name):
    figure, (power, efficiency) = new_figure(pyplot, 1, 2, sharex=True)
    for index, (corner, sweep) in enumerate(data.items()):
        for axes, key in ((power, "pout"), (efficiency, "efficiency")):
            axes.plot(sweep["codes"], sweep[key], "o-", color=f"C{index}", markersize=3,
                      linewidth=0.8, label=corner)
            axes.plot(sweep["codes"][-1], sweep[key][-1], "s", color=f"C{index}", markersize=5)
    power.plot([], [], "s", color="0.4", markersize=5, label=f"code {FULL_SCALE}, peak bench")

    codes = sorted({code for sweep in data.values() for code in sweep["codes"]})
    units = power.secondary_xaxis("top")
    units.set_xticks(codes, unit_labels(data, codes))
    units.tick_params(labelsize=6, labelrotation=90)
    units.set_xlabel("Units on a branch")
    power.set_ylabel("Output power, dBm")
    efficiency.set_ylabel("Drain efficiency, %")
    efficiency.set_xlabel("Code")
    efficiency.set_xticks([0, 32, 64, 96, 128, 160, 192, 224, FULL_SCALE])
    efficiency.set_xlim(0, FULL_SCALE + 5)
    for axes in (power, efficiency):
        axes.grid(True, linewidth=0.3)
    power.legend(loc="lower right", ncols=2)
    return finish(figure, "Output power and drain efficiency against code, transistors", view, name)


def draw_backoff(pyplot, data, view, name, conductance):
    figure, axes = new_figure(pyplot)
    grid = [step / 100 for step in range(101)]
    for index, (corner, points) in enumerate(data.items()):
        eta0 = stage_efficiency(points["peak"], conductance)
        axes.plot(points["amplitude"], points["efficiency"], "o-", color=f"C{index}",
                  markersize=3, linewidth=0.8, label=f"{corner}, eta0 {eta0:.1f} %")
        axes.plot(grid, backoff_curve(eta0, conductance, grid), "--",
                  color=f"C{index}", linewidth=0.8)
    axes.set_xlabel(f"Normalised amplitude a = code/{FULL_SCALE}")
    axes.set_ylabel("Drain efficiency, %")
    axes.set_xlim(0, 1.02)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", title="measured solid, eq. (25) dashed through the peak:\n"
                f"eta0 a^2/(a^2 + R G_loss/2), R {encoding.R_LOAD:g} ohm, "
                f"G_loss {1e3 * conductance:g} mS")
    return finish(figure, "Back-off efficiency against the shunt-loss efficiency of eq. (25)",
                  view, name)


def draw_agreement_power(pyplot, data, view, name):
    figure, (power, efficiency) = new_figure(pyplot, 2)
    for index, (corner, sweep) in enumerate(data.items()):
        for axes, key in ((power, "pout"), (efficiency, "efficiency")):
            axes.plot(sweep["codes"], sweep[key], "o-", color=f"C{index}", markersize=3,
                      linewidth=0.8, label=corner)
            axes.plot(sweep["codes"], sweep[f"model_{key}"], "--", color=f"C{index}",
                      linewidth=0.8)
    power.set_ylabel("Output power, dBm")
    efficiency.set_ylabel("Drain efficiency, %")
    codes = sorted({code for sweep in data.values() for code in sweep["codes"]})
    for axes in (power, efficiency):
        axes.set_xlabel("Code")
        axes.set_xticks(codes)
        axes.tick_params(axis="x", labelsize=6)
        axes.grid(True, linewidth=0.3)
    power.legend(title="transistors solid, model dashed")
    return finish(figure, "Output power and drain efficiency, model against transistors",
                  view, name)


def draw_agreement(pyplot, data, view, name, limit):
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
    return finish(figure, "Output power, model against transistors", view, name)


def figures_of(pyplot, plot, entry, name, bounds, conductance):
    """The matplotlib figures of one plot, in the order of its FILES."""
    data, view = entry["figures"], entry["view"]
    if plot == "null":
        return [draw_null(pyplot, data, view, name, bounds["null_residual"])]
    if plot == "testpin":
        return [draw_testpin(pyplot, data, view, name)]
    if plot == "sweep":
        return [draw_sweep(pyplot, data, view, name)]
    if plot == "backoff":
        return [draw_backoff(pyplot, data, view, name, conductance)]
    return [draw_agreement_power(pyplot, data, f"model and {view}", name),
            draw_agreement(pyplot, data, f"model and {view}", name, bounds["model_agreement"])]


def draw(gathered, name, bounds, out, conductance=encoding.G_LOSS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for plot, entry in gathered.items():
        for figure, file in zip(figures_of(pyplot, plot, entry, name, bounds, conductance),
                                FILES[plot], strict=True):
            figure.savefig(out / file, dpi=DPI)
            pyplot.close(figure)
            written.append(out / file)
    return written


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def conductance_ms(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text} is not a conductance")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/outphaser",
                        help="run folder of signoff/outphaser.toml")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS),
                        help="plots to make, every one by default")
    parser.add_argument("--run-name", help="name of the run in the titles, e.g. "
                        "'CI run of commit c99903c'; by default the run folder's git commit")
    parser.add_argument("--corners", help="comma-separated corners, every corner of the "
                        "limits by default")
    parser.add_argument("--g-loss", type=conductance_ms, default=1e3 * encoding.G_LOSS,
                        help="shunt loss conductance of one drain in mS for the eq. (25) "
                        "curve of the backoff plot (default: the encoding's, %(default)g)")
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
        written = draw(gathered, name, bounds, args.out, 1e-3 * args.g_loss)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}  {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
