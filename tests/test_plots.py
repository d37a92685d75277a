# ----------------------------------------------------------------------------
# test_plots.py  log reading and data of the datasheet figures
# ----------------------------------------------------------------------------

import pathlib
import shutil
import struct
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import plots                                              # noqa: E402
from plots import PlotError                               # noqa: E402

CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "plots"
CORNERS = ["tt", "ss_hot"]

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def test_figures_of_a_known_log():
    figures = plots.read_figures(CASES / "figures.log")
    assert figures == {"pout_dbm": 11.9897, "drain_efficiency_pct": 45.6643,
                       "supply_power_mw": 43.53, "backoff_ratio_pct": -26.2678}


def test_named_figures_only():
    figures = plots.read_figures(CASES / "figures.log", ["supply_power_mw", "pout_dbm"])
    assert figures == {"supply_power_mw": 43.53, "pout_dbm": 11.9897}


def test_missing_file_fails():
    with pytest.raises(PlotError, match="no such file"):
        plots.read_figures(CASES / "absent.log", ["pout_dbm"])


def test_garbled_value_fails():
    with pytest.raises(PlotError, match="drain_efficiency_pct"):
        plots.read_figures(CASES / "garbled.log")


def test_unparsed_line_fails():
    with pytest.raises(PlotError, match=r"unparsed.log:2: not a figure: 'model_bench.py"):
        plots.read_figures(CASES / "unparsed.log", ["max_error_db"])


def test_missing_figure_fails():
    with pytest.raises(PlotError, match="no figure pout_backoff_dbm"):
        plots.read_figures(CASES / "figures.log", ["pout_dbm", "pout_backoff_dbm"])


@pytest.mark.parametrize("text", ["residual_dbc = nan\n", "residual_dbc = \n",
                                  "residual_dbc = -35.1\nresidual_dbc = -40.2\n"])
def test_unusable_values_fail(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(PlotError):
        plots.read_figures(log, ["residual_dbc"])

# ----------------------------------------------------------------------------
# Worst corner and sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("run, corner", [("run_tt_worst", "tt"), ("run_ss_hot_worst", "ss_hot")])
def test_worst_agreement_corner(run, corner):
    data = plots.agreement_data(CASES / run, CORNERS)
    assert plots.worst({name: sweep["max_error"] for name, sweep in data.items()}) == (corner, 0.42)
    assert data[corner]["codes"] == [32, 128, 160, 250]
    assert data[corner]["error"] == [0.21, -0.42, 0.17, -0.03]
    assert data[corner]["units"] == [5, 7, 9, 16]
    assert data[corner]["model_pout"][1] == pytest.approx(data[corner]["pout"][1] - 0.42)


def test_worst_takes_either_sense():
    values = {"tt": -35.11, "ss_hot": -33.77}
    assert plots.worst(values) == ("ss_hot", -33.77)
    assert plots.worst(values, larger_is_worse=False) == ("tt", -35.11)
    assert plots.worst(dict(reversed(values.items()))) == ("ss_hot", -33.77)


def test_null_samples_and_nominal():
    data = plots.null_data(CASES / "run_tt_worst", CORNERS)
    assert data["tt"]["nominal"] == -60.39
    assert data["ss_hot"]["samples"] == {1: -34.99, 2: -33.77, 3: -34.55}
    assert plots.worst(data["tt"]["samples"]) == (2, -35.11)


def test_view_of_an_extracted_run():
    view = plots.view_of(CASES / "run_tt_worst", "agreement", CORNERS)
    assert view == "extracted pa_core, other leaves schematic"

# ----------------------------------------------------------------------------
# Code sweep and back-off
# ----------------------------------------------------------------------------

def test_sweep_ends_with_the_peak_point():
    data = plots.gather(CASES / "run_tt_worst", ["sweep"], CORNERS)["sweep"]["figures"]
    assert data["tt"]["codes"] == [32, 128, 160, 250, 255]
    assert data["tt"]["pout"] == [-5.93, 6.05, 8.02, 11.81, 11.99]
    assert data["ss_hot"]["efficiency"] == [3.7, 24.0, 30.1, 39.0, 39.4]
    assert data["ss_hot"]["units"] == [5, 7, 9, 16, 16]


def test_backoff_amplitude_and_eta0():
    data = plots.gather(CASES / "run_tt_worst", ["backoff"], CORNERS)["backoff"]["figures"]
    assert data["tt"]["amplitude"][1] == pytest.approx(128 / 255)
    assert data["tt"]["amplitude"][-1] == 1.0
    assert data["tt"]["efficiency"][1] == 26.2
    assert data["tt"]["peak"] == 45.7
    assert data["ss_hot"]["peak"] == 39.4


@pytest.mark.parametrize("conductance, eta0", [(2.5e-3, 45.7 * 1.25), (5e-3, 45.7 * 1.5)])
def test_stage_efficiency_puts_the_curve_through_the_peak(conductance, eta0):
    assert plots.stage_efficiency(45.7, conductance) == pytest.approx(eta0)
    assert plots.backoff_curve(eta0, conductance, [1.0]) == pytest.approx([45.7])


@pytest.mark.parametrize("conductance, full, half", [(2.5e-3, 40 / 1.25, 20.0),
                                                     (5e-3, 40 / 1.5, 40 / 3)])
def test_eq25_curve(conductance, full, half):
    assert plots.backoff_curve(40.0, conductance, [1.0, 0.5]) == pytest.approx([full, half])


def test_units_where_corners_differ():
    data = {"tt": {"codes": [104, 255], "units": [6, 16]},
            "ss_hot": {"codes": [104, 255], "units": [7, 16]}}
    assert plots.unit_labels(data, [104, 255]) == ["6/7", "16"]
    assert plots.unit_labels(dict(reversed(data.items())), [104, 255]) == ["7/6", "16"]

# ----------------------------------------------------------------------------
# Missing benches, figures and corners
# ----------------------------------------------------------------------------

def copy_run(tmp_path):
    return shutil.copytree(CASES / "run_tt_worst", tmp_path / "run")


def drop_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))


def test_missing_bench_names_the_option():
    message = r"holds no null or peak or testpin bench .*\(for example --only agreement\)"
    with pytest.raises(PlotError, match=message):
        plots.gather(CASES / "run_ss_hot_worst", list(plots.PLOTS), CORNERS)


def test_missing_corner_fails():
    with pytest.raises(PlotError, match="ff_cold"):
        plots.agreement_data(CASES / "run_tt_worst", CORNERS + ["ff_cold"])


def test_missing_peak_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    drop_line(run / "spec" / "peak" / "ss_hot" / "post.log", "units_255")
    with pytest.raises(PlotError, match="ss_hot/post.log: no figure units_255"):
        plots.gather(run, ["sweep"], CORNERS)


def test_missing_sweep_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    drop_line(run / "spec" / "agreement" / "tt" / "command.log", "model_pout_160_dbm")
    message = "model_pout_<code>_dbm and pout_<code>_dbm differ at codes 160"
    with pytest.raises(PlotError, match=message):
        plots.gather(run, ["agreement"], CORNERS)


def test_sweep_with_full_scale_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "agreement" / "tt" / "command.log"
    log.write_text(log.read_text().replace("_250", "_255"))
    with pytest.raises(PlotError, match="sweep at tt holds code 255"):
        plots.gather(run, ["backoff"], CORNERS)


def test_mixed_views_fail(tmp_path):
    run = copy_run(tmp_path)
    for corner in CORNERS:
        drop_line(run / "spec" / "peak" / corner / "cells.spice", plots.EXTRACTED_MARK)
    assert plots.view_of(run, "peak", CORNERS) == "schematic"
    with pytest.raises(PlotError, match="agreement and peak benches of the sweep plot"):
        plots.gather(run, ["sweep"], CORNERS)


def test_selected_plots_are_read():
    gathered = plots.gather(CASES / "run_tt_worst", ["null", "agreement"], CORNERS)
    assert set(gathered) == {"null", "agreement"}

# ----------------------------------------------------------------------------
# Pictures, where matplotlib is installed
# ----------------------------------------------------------------------------

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def pyplot():
    matplotlib = pytest.importorskip("matplotlib")
    matplotlib.use("Agg")
    import matplotlib.pyplot
    yield matplotlib.pyplot
    matplotlib.pyplot.close("all")


def line(axes, label):
    found = [item for item in axes.get_lines() if item.get_label() == label]
    assert len(found) == 1
    return list(zip(found[0].get_xdata(), found[0].get_ydata()))


def test_sweep_points_land_where_expected(pyplot):
    gathered = plots.gather(CASES / "run_tt_worst", ["sweep"], CORNERS)["sweep"]
    figure = plots.draw_sweep(pyplot, gathered["figures"], gathered["view"], "synthetic run")
    power, efficiency = figure.axes[:2]
    assert (128, 6.05) in line(power, "tt")
    assert (255, 11.99) in line(power, "tt")
    assert (128, 24.0) in line(efficiency, "ss_hot")
    figure.canvas.draw()
    units = power.child_axes[0]
    assert [label.get_text() for label in units.get_xticklabels()] == ["5", "7", "9", "16", "16"]
    assert figure.get_suptitle().endswith("extracted pa_core, other leaves schematic, synthetic run")


def test_backoff_curve_lands_where_expected(pyplot):
    gathered = plots.gather(CASES / "run_tt_worst", ["backoff"], CORNERS)["backoff"]
    figure = plots.draw_backoff(pyplot, gathered["figures"], gathered["view"], "synthetic run",
                                2.5e-3)
    axes = figure.axes[0]
    assert (pytest.approx(128 / 255), 26.2) in line(axes, "tt, eta0 57.1 %")
    curves = sorted((item.get_ydata()[50], item.get_ydata()[100]) for item in axes.get_lines()
                    if item.get_linestyle() == "--")
    assert curves[0] == pytest.approx((39.4 * 1.25 / 2, 39.4))
    assert curves[1] == pytest.approx((45.7 * 1.25 / 2, 45.7))
    assert "G_loss 2.5 mS" in axes.get_legend().get_title().get_text()


def test_pictures_of_the_synthetic_run(tmp_path, pyplot):
    gathered = plots.gather(CASES / "run_tt_worst", ["null", "sweep", "backoff", "agreement"],
                            CORNERS)
    bounds = {"null_residual": -30, "model_agreement": 0.5}
    written = plots.draw(gathered, "synthetic run", bounds, tmp_path)
    assert sorted(path.name for path in written) == [
        "agreement_error.png", "agreement_power.png", "backoff_efficiency.png", "code_sweep.png",
        "null_residual.png"]
    for path in written:
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100_000


def test_command_line(tmp_path, pyplot):
    arguments = [str(CASES / "run_tt_worst"), "--corners", "tt,ss_hot",
                 "--run-name", "synthetic run", "--out", str(tmp_path)]
    assert plots.main(arguments + ["--only", "backoff", "--g-loss", "2.33"]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["backoff_efficiency.png"]
    assert plots.main(arguments + ["--only", "testpin"]) == 1
    with pytest.raises(SystemExit):
        plots.main(arguments + ["--g-loss", "-1"])
