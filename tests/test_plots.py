# ----------------------------------------------------------------------------
# test_plots.py  log reading and data of the datasheet figures
# ----------------------------------------------------------------------------

import pathlib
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
    assert data[corner]["codes"] == [64, 128, 192, 255]
    assert data[corner]["error"] == [0.21, -0.42, 0.17, 0.0]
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
# Missing benches
# ----------------------------------------------------------------------------

def test_missing_bench_names_the_option():
    with pytest.raises(PlotError, match="--only agreement"):
        plots.gather(CASES / "run_ss_hot_worst", list(plots.PLOTS), CORNERS)


def test_missing_corner_fails():
    with pytest.raises(PlotError, match="ff_cold"):
        plots.agreement_data(CASES / "run_tt_worst", CORNERS + ["ff_cold"])


def test_selected_benches_are_read():
    gathered = plots.gather(CASES / "run_tt_worst", ["null", "agreement"], CORNERS)
    assert set(gathered) == {"null", "agreement"}

# ----------------------------------------------------------------------------
# Pictures, where matplotlib is installed
# ----------------------------------------------------------------------------

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_pictures_of_the_synthetic_run(tmp_path):
    pytest.importorskip("matplotlib")
    gathered = plots.gather(CASES / "run_tt_worst", ["null", "agreement"], CORNERS)
    bounds = {"null_residual": -30, "model_agreement": 0.5}
    written = plots.draw(gathered, "synthetic run", bounds, tmp_path)
    assert sorted(path.name for path in written) == ["agreement_error.png", "agreement_power.png",
                                                     "null_residual.png"]
    for path in written:
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100_000
