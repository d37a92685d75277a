# ----------------------------------------------------------------------------
# test_decoder_flow.py  report reading of the decoder's flow script
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import decoder_flow                                       # noqa: E402
from decoder_flow import FlowError                        # noqa: E402

CASES   = pathlib.Path(__file__).resolve().parent / "cases"
GARBLED = (CASES / "garbled.dat").read_text()

SLOW = "Corner: slow\nworst slack max 4.8125\nworst slack min 0.3011\n"
FAST = "Corner: fast\nworst slack max 6.2504\nworst slack min 0.0873\n"

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_violations_of_the_last_iteration():
    log = (CASES / "decoder_route.log").read_text()
    drc = (CASES / "decoder_route_drc.rpt").read_text()
    assert decoder_flow.route_violations(log, drc) == 3


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert decoder_flow.route_violations(log, "") == 0


def test_route_cut_short_fails():
    log = (CASES / "decoder_route.log").read_text().split("[INFO DRT-0198]")[0]
    with pytest.raises(FlowError, match="end of routing"):
        decoder_flow.route_violations(log, (CASES / "decoder_route_drc.rpt").read_text())


def test_route_count_against_the_report_fails():
    log = (CASES / "decoder_route.log").read_text()
    with pytest.raises(FlowError, match="lists 0"):
        decoder_flow.route_violations(log, "")

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_corner_slacks_of_a_known_report():
    slacks = decoder_flow.corner_slacks((CASES / "decoder_corner_slack.rpt").read_text())
    assert slacks == {"slow": {"setup": 4.8125, "hold": 0.3011},
                      "fast": {"setup": 6.2504, "hold": 0.0873}}


@pytest.mark.parametrize("text", [SLOW + FAST, FAST + SLOW], ids=["slow_first", "fast_first"])
def test_worst_slack_over_both_corners_in_either_order(text):
    slacks = decoder_flow.corner_slacks(text)
    assert decoder_flow.worst_slack(slacks, "setup") == 4.8125
    assert decoder_flow.worst_slack(slacks, "hold") == 0.0873


def test_worst_slack_with_a_corner_missing_fails():
    with pytest.raises(FlowError, match="fast"):
        decoder_flow.worst_slack(decoder_flow.corner_slacks(SLOW), "hold")


def test_negative_slack_is_kept():
    slacks = decoder_flow.corner_slacks(SLOW.replace("0.3011", "-0.0420") + FAST)
    assert decoder_flow.worst_slack(slacks, "hold") == -0.042

# ----------------------------------------------------------------------------
# Clock period and power
# ----------------------------------------------------------------------------

def test_clock_period_of_the_flow_sdc():
    assert decoder_flow.clock_period((CASES / "decoder_final.sdc").read_text()) == 10.0


def test_sdc_without_the_clock_fails():
    with pytest.raises(FlowError, match="0 times"):
        decoder_flow.clock_period("create_clock -name other -period 5 [get_ports other]\n")


@pytest.mark.parametrize("corner, watts", [("slow", 7.96e-05), ("fast", 1.21e-04)])
def test_total_power_of_each_corner(corner, watts):
    text = (CASES / "decoder_finish.rpt").read_text()
    assert decoder_flow.total_power(text, corner) == pytest.approx(watts)


def test_power_of_an_absent_corner_fails():
    with pytest.raises(FlowError, match="typical"):
        decoder_flow.total_power((CASES / "decoder_finish.rpt").read_text(), "typical")

# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reader", [
    lambda text: decoder_flow.route_violations(text, ""),
    decoder_flow.corner_slacks,
    decoder_flow.clock_period,
    lambda text: decoder_flow.total_power(text, "fast"),
], ids=["route", "slack", "period", "power"])
def test_garbled_report_fails(reader):
    with pytest.raises(FlowError):
        reader(GARBLED)


@pytest.mark.parametrize("value", ["INF?", "nan", "inf"])
def test_unreadable_slack_value_fails(value):
    with pytest.raises(FlowError, match="not a"):
        decoder_flow.corner_slacks(f"Corner: slow\nworst slack max {value}\n")


def fill_work(work):
    part = work / "{}" / "ihp-sg13g2" / "decoder" / "base"
    files = {
        ("logs", "5_2_route.log"):            "decoder_route.log",
        ("reports", "5_route_drc.rpt"):       "decoder_route_drc.rpt",
        ("reports", "6_corner_slack.rpt"):    "decoder_corner_slack.rpt",
        ("reports", "6_finish.rpt"):          "decoder_finish.rpt",
        ("results", "6_final.sdc"):           "decoder_final.sdc",
    }
    for (kind, name), case in files.items():
        folder = pathlib.Path(str(part).format(kind))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text((CASES / case).read_text())
    return work


def test_figures_of_a_work_folder(tmp_path):
    values = decoder_flow.figures(fill_work(tmp_path))
    assert values == {
        "route_violations": 3,
        "setup_slack_ns":   4.8125,
        "hold_slack_ns":    0.0873,
        "clock_period_ns":  10.0,
        "power_mw":         pytest.approx(0.121),
    }


@pytest.mark.parametrize("missing", ["reports/ihp-sg13g2/decoder/base/6_corner_slack.rpt",
                                     "reports/ihp-sg13g2/decoder/base/5_route_drc.rpt",
                                     "results/ihp-sg13g2/decoder/base/6_final.sdc"])
def test_missing_report_fails(tmp_path, missing):
    (fill_work(tmp_path) / missing).unlink()
    with pytest.raises(FlowError):
        decoder_flow.figures(tmp_path)

# ----------------------------------------------------------------------------
# Run-time platform copies
# ----------------------------------------------------------------------------

PLATFORM_TRACKS = "\n".join(
    [f"make_tracks Metal{n} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48" for n in range(1, 6)]
    + ["make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"])


def test_tracks_on_the_cells_grid():
    lines = decoder_flow.tracks(PLATFORM_TRACKS).splitlines()
    assert lines[2] == "make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    assert lines[5] == PLATFORM_TRACKS.splitlines()[5]


def test_tracks_without_a_metal_layer_fail():
    text = "\n".join(line for line in PLATFORM_TRACKS.splitlines() if "Metal4 " not in line)
    with pytest.raises(FlowError, match="Metal4"):
        decoder_flow.tracks(text)


def test_fastroute_layer_adjustment():
    text = ("set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.05\n"
            "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")
    adjusted = decoder_flow.fastroute(text).splitlines()
    assert adjusted[0].endswith("$::env(MAX_ROUTING_LAYER) 0.3")
    assert adjusted[1] == text.splitlines()[1]
    with pytest.raises(FlowError):
        decoder_flow.fastroute(adjusted[1])
