# ----------------------------------------------------------------------------
# test_outphasing.py  known answers of the outphasing model
# ----------------------------------------------------------------------------

import cmath
import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import encoding                                           # noqa: E402
import outphasing                                         # noqa: E402

OMEGA0 = outphasing.OMEGA0
Source = outphasing.Source


def bits(scale=1.0, loss=2e-6):
    """Bank bit admittances near the encoding's LSB of 21.7 fF, with a small
    switch loss."""
    return [scale * (loss + 1j * OMEGA0 * 21.7e-15) * 2**bit for bit in range(5)]


def on_line(low, high, share):
    return low + share * (high - low)


# the source at 11 units has its admittance on the line between 7 and 16
# units, and its current off it
SOURCES_A = {7:  Source(0.0220 + 0.0024j, 0.0131 + 0.0022j),
             16: Source(0.0500 + 0.0040j, 0.0300 + 0.0050j)}
SOURCES_B = {7:  Source(0.0214 - 0.0015j, 0.0135 + 0.0021j),
             16: Source(0.0490 - 0.0030j, 0.0310 + 0.0048j)}
for table, current in ((SOURCES_A, 0.0352 + 0.0041j), (SOURCES_B, 0.0338 - 0.0019j)):
    table[11] = Source(current, on_line(table[7].admittance, table[16].admittance, 4 / 9))

# (P_0 in W, slope dP_dc / dP_rf) at each measured count
SUPPLY   = {7: (0.004, 1.8), 16: (0.012, 1.4)}
COUPLING = 0.6e-3 - 1.7e-3j


def known_model(counts=(7, 11, 16)):
    return outphasing.Model(
        outphasing.Branch({k: SOURCES_A[k] for k in counts}, outphasing.Bank(bits())),
        outphasing.Branch({k: SOURCES_B[k] for k in counts}, outphasing.Bank(bits(1.02))),
        dict(SUPPLY), COUPLING)

# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def test_two_percent_gain_error_gives_minus_40_dbc():
    assert 20 * math.log10(outphasing.null_residual(0.02, 0.0)) == pytest.approx(-40.09, abs=0.01)
    assert 20 * math.log10(outphasing.null_residual(-0.02, 0.0)) == pytest.approx(-39.91, abs=0.01)


def test_skew_alone_gives_its_closed_form_residual():
    skew = math.radians(2.0)
    assert outphasing.null_residual(0.0, skew) == pytest.approx(math.tan(skew / 2), rel=1e-9)
    assert outphasing.null_residual(0.0, -skew) == pytest.approx(math.tan(skew / 2), rel=1e-9)


def test_mismatch_output_follows_eq_16_in_both_signs():
    phi = math.radians(40)
    for error in (0.03, -0.03):
        output = outphasing.mismatch_output(phi, error, 0.0)
        assert output.real == pytest.approx((1 + error / 2) * math.sin(phi), rel=1e-9)
        assert output.imag == pytest.approx(error / 2 * math.cos(phi), rel=1e-9)


def test_shunt_loss_efficiency_closed_form():
    assert outphasing.shunt_loss_efficiency(1.0, 0.6, 1e-3) == pytest.approx(0.6 / 1.1)
    assert outphasing.shunt_loss_efficiency(0.5, 0.6, 1e-3) == pytest.approx(0.6 * 0.25 / 0.35)
    assert outphasing.shunt_loss_efficiency(0.5, 0.6, 0.0) == pytest.approx(0.6)


def test_average_efficiency_of_a_two_level_pdf():
    def efficiency(a):
        return a
    assert outphasing.average_efficiency(efficiency, [0.5, 1.0], [1, 3]) == pytest.approx(0.875)
    assert outphasing.average_efficiency(efficiency, [1.0, 0.5], [3, 1]) == pytest.approx(0.875)
    with pytest.raises(outphasing.ModelError):
        outphasing.average_efficiency(efficiency, [0.5, 1.0], [1])
    with pytest.raises(outphasing.ModelError):
        outphasing.average_efficiency(efficiency, [0.5, 1.0], [1, -1])


def test_symbol_codes_put_the_rings_at_85_190_255():
    codes = outphasing.symbol_codes(outphasing.qam16())
    assert sorted(set(codes)) == [85, 190, 255]
    assert list(codes).count(190) == 8

# ----------------------------------------------------------------------------
# EVM
# ----------------------------------------------------------------------------

def test_evm_takes_out_a_complex_gain():
    symbols = outphasing.qam16()
    assert outphasing.evm(symbols, 0.5j * symbols) == pytest.approx(0.0, abs=1e-12)


def test_middle_ring_turned_by_3_degrees():
    # Half of the power (80 of 160) sits on the middle ring, so the best
    # gain is (1 + exp(-j theta)) / 2 and every point misses by sin(theta / 2)
    # of its own magnitude.
    turn = math.radians(3.0)
    symbols = outphasing.qam16()
    rings = {255: abs(3 + 3j), 190: abs(3 + 1j) * cmath.exp(1j * turn), 85: abs(1 + 1j)}
    assert outphasing.symbol_evm(symbols, rings) == pytest.approx(math.sin(turn / 2), rel=1e-9)
    assert outphasing.symbol_evm(symbols, rings) == pytest.approx(0.026177, rel=1e-4)

    measured = [point * cmath.exp(1j * turn) if abs(abs(point) ** 2 - 10) < 1e-9 else point
                for point in symbols]
    assert outphasing.evm(symbols, measured) == pytest.approx(math.sin(turn / 2), rel=1e-9)


def test_evm_of_one_displaced_point():
    symbols = outphasing.qam16()
    measured = symbols.copy()
    measured[0] += 0.1
    value = outphasing.evm(symbols, measured)
    assert 0 < value < 0.1 / math.sqrt(sum(abs(symbols) ** 2))


@pytest.mark.parametrize("reference, measured", [([1, 2], [1]), ([], []), ([1, 2], [0, 0]),
                                                 ([1, 2], [1, float("nan")])],
                         ids=["unequal", "empty", "all_zero", "nan"])
def test_evm_refuses_a_garbled_input(reference, measured):
    with pytest.raises(outphasing.ModelError):
        outphasing.evm(reference, measured)


def test_symbol_evm_refuses_a_garbled_or_missing_ring():
    symbols = outphasing.qam16()
    with pytest.raises(outphasing.ModelError):
        outphasing.symbol_evm(symbols, {255: 1.0, 190: complex("nan"), 85: 0.33})
    with pytest.raises(KeyError):
        outphasing.symbol_evm(symbols, {255: 1.0, 85: 0.33})
    with pytest.raises((outphasing.ModelError, ValueError)):
        outphasing.symbol_evm(np.array([], dtype=complex), {})

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

B0, B1, B2, B3, B4 = (1e-6 + 0.135e-3j, 2e-6 + 0.270e-3j, 4e-6 + 0.547e-3j,
                      8e-6 + 1.091e-3j, 15e-6 + 2.180e-3j)


@pytest.mark.parametrize("word, reference, changes", [
    (31, 16, [1, 1, 1, 1, 0]), (1, 16, [1, 0, 0, 0, -1]), (16, 16, [0, 0, 0, 0, 0]),
    (24, 17, [-1, 0, 0, 1, 0]), (17, 24, [1, 0, 0, -1, 0])])
def test_bit_changes_of_a_word_against_its_reference(word, reference, changes):
    assert outphasing.bit_changes(word, reference) == changes


def test_bank_composes_any_word_from_its_bits():
    bank = outphasing.Bank([B0, B1, B2, B3, B4])
    assert bank.step(31) == pytest.approx(B0 + B1 + B2 + B3, rel=1e-12)
    assert bank.step(19) == pytest.approx(B0 + B1, rel=1e-12)
    assert bank.step(16) == 0
    assert bank.step(1) == pytest.approx(B0 - B4, rel=1e-12)
    assert bank.step(10) == pytest.approx(B1 + B3 - B4, rel=1e-12)
    assert bank.step(0) == pytest.approx(-B4, rel=1e-12)


def test_composed_word_against_a_measured_word():
    # a measured step over word 16 and the same word composed from the bits
    # that other measured words gave
    bank = outphasing.Bank([B0, B1, B2, B3, None])
    measured_29 = B0 + B2 + B3
    assert bank.step(29) == pytest.approx(measured_29, rel=1e-12)
    assert bank.step(31, reference=29) == pytest.approx(B1, rel=1e-12)
    assert bank.step(17, reference=24) == pytest.approx(B0 - B3, rel=1e-12)
    assert bank.step(24, reference=17) == pytest.approx(B3 - B0, rel=1e-12)


def test_word_that_needs_an_unmeasured_bit_fails():
    bank = outphasing.Bank([B0, B1, B2, B3, None])
    with pytest.raises(outphasing.ModelError, match="bit 4"):
        bank.step(15)
    with pytest.raises(outphasing.ModelError):
        bank.step(32)

# ----------------------------------------------------------------------------
# Sources and supply
# ----------------------------------------------------------------------------

NORTON, ADMITTANCE = 0.05 * cmath.exp(0.4j), 0.03 + 0.005j
NORTONS = {"a": NORTON, "b": 0.048 * cmath.exp(0.43j)}


def segment(lead, v, norton=NORTON, admittance=ADMITTANCE):
    return lead, v, norton * cmath.exp(1j * lead) - admittance * v


def shared_segments(admittances=None):
    """A loaded segment with the drives in phase and a null segment with
    them apart, each a map of branch to (lead, v, rest)."""
    admittances = admittances or {"a": ADMITTANCE, "b": ADMITTANCE}
    drives = {"a": ((0.3, 1.2 * cmath.exp(0.2j)), (math.pi / 2 + 0.1, 1.5 * cmath.exp(1.4j))),
              "b": ((0.25, 1.1 * cmath.exp(0.1j)), (-math.pi / 2 + 0.2, 1.4 * cmath.exp(-1.2j)))}
    return [{branch: segment(*drives[branch][index], NORTONS[branch], admittances[branch])
             for branch in "ab"} for index in (0, 1)]


def test_shared_sources_recover_the_norton_currents_and_admittance():
    loaded, null = shared_segments()
    sources, misfit = outphasing.shared_sources(loaded, null)
    assert sorted(sources) == ["a", "b"]
    for branch in "ab":
        assert sources[branch].norton == pytest.approx(NORTONS[branch], rel=1e-9)
        assert sources[branch].admittance == pytest.approx(ADMITTANCE, rel=1e-9)
    assert misfit == pytest.approx(0.0, abs=1e-12)

    # 0.03 / (0.03^2 + 0.005^2)
    assert sources["a"].resistance == pytest.approx(32.4324, rel=1e-5)
    assert sources["a"].voltage == pytest.approx(NORTON / ADMITTANCE, rel=1e-9)


def test_shared_admittance_lies_between_unlike_branches_and_keeps_the_loaded_drains():
    low, high = 0.028 + 0.004j, 0.032 + 0.006j
    loaded, null = shared_segments({"a": low, "b": high})
    sources, misfit = outphasing.shared_sources(loaded, null)
    shared = sources["a"].admittance
    assert sources["b"].admittance == shared
    assert low.real < shared.real < high.real and low.imag < shared.imag < high.imag
    for branch, (lead, v, rest) in loaded.items():
        source = sources[branch]
        assert source.norton * cmath.exp(1j * lead) - shared * v == pytest.approx(rest, rel=1e-12)
    assert misfit > 0.01


def test_null_misfit_is_the_planted_error_over_the_drain_current():
    # both branches alike but for their currents, and the null's rest off by
    # +e on A and -e on B: the errors cancel in Y, so each branch misses by e
    lead, v = 0.3, 1.2 * cmath.exp(0.2j)
    null_lead, null_v = 1.6, 1.5 * cmath.exp(1.4j)
    error = 0.4e-3 + 0.3e-3j
    loaded = {branch: segment(lead, v, NORTONS[branch]) for branch in "ab"}
    null = {}
    for branch, sign in (("a", 1), ("b", -1)):
        rest = segment(null_lead, null_v, NORTONS[branch])[2]
        null[branch] = (null_lead, null_v, rest + sign * error)

    sources, misfit = outphasing.shared_sources(loaded, null)
    assert sources["a"].admittance == pytest.approx(ADMITTANCE, rel=1e-9)
    assert sources["b"].norton == pytest.approx(NORTONS["b"], rel=1e-9)
    assert misfit == pytest.approx(abs(error) / abs(ADMITTANCE * null_v), rel=1e-9)


@pytest.mark.parametrize("planted", ["a", "b"])
def test_null_misfit_is_the_worse_branch(planted):
    # the planted branch's null drain turns with its lead, so its two
    # segments say nothing of Y: Y comes from the other branch alone, and
    # the planted branch misses by the whole error while the other fits
    lead, v, null_lead = 0.3, 1.2 * cmath.exp(0.2j), 1.9
    loaded, null = shared_segments()
    loaded[planted] = segment(lead, v, NORTONS[planted])
    null_v = v * cmath.exp(1j * (null_lead - lead))
    error = 0.5e-3 - 0.2e-3j
    _, _, rest = segment(null_lead, null_v, NORTONS[planted])
    null[planted] = (null_lead, null_v, rest + error)

    sources, misfit = outphasing.shared_sources(loaded, null)
    assert sources["a"].admittance == pytest.approx(ADMITTANCE, rel=1e-9)
    assert misfit == pytest.approx(abs(error) / abs(ADMITTANCE * null_v), rel=1e-9)


def test_segments_that_do_not_separate_the_sources_fail():
    loaded, _ = shared_segments()
    with pytest.raises(outphasing.ModelError):
        outphasing.shared_sources(loaded, loaded)
    still = {branch: (lead, 0j, rest) for branch, (lead, v, rest) in loaded.items()}
    with pytest.raises(outphasing.ModelError):
        outphasing.shared_sources(still, still)


def test_one_segment_and_a_known_admittance_give_the_current():
    source = outphasing.source_from_one(segment(-0.7, 0.9 * cmath.exp(-0.5j)), ADMITTANCE)
    assert source.norton == pytest.approx(NORTON, rel=1e-12)
    assert source.admittance == ADMITTANCE


@pytest.mark.parametrize("offset, slope", [(0.010, 1.6), (0.030, -0.4), (0.020, 0.0)],
                         ids=["rising", "falling", "flat"])
def test_supply_fit_recovers_its_line_in_either_order(offset, slope):
    segments = [(offset + slope * rf, rf) for rf in (0.020, 0.006)]
    for pair in (segments, segments[::-1]):
        assert outphasing.fit_supply(*pair) == pytest.approx((offset, slope), rel=1e-12, abs=1e-15)


def test_supply_fit_refuses_two_segments_at_one_power():
    with pytest.raises(outphasing.ModelError):
        outphasing.fit_supply((0.035, 0.020), (0.028, 0.020))


def test_interpolation_is_linear_between_the_nearest_counts():
    table = {4: 1.0, 8: 3.0, 12: 11.0}
    assert outphasing.interpolate(table, 6) == pytest.approx(2.0)
    assert outphasing.interpolate(table, 10) == pytest.approx(7.0)
    assert outphasing.interpolate(table, 4) == 1.0
    assert outphasing.interpolate(table, 12) == 11.0
    assert outphasing.interpolate({4: (1.0, 2j), 8: (3.0, 6j)}, 7) == pytest.approx((2.5, 5j))


@pytest.mark.parametrize("k", [3, 13])
def test_interpolation_does_not_extrapolate(k):
    with pytest.raises(outphasing.ModelError):
        outphasing.interpolate({4: 1.0, 8: 3.0, 12: 11.0}, k)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_every_code_gives_an_output_at_the_tables_units_and_words():
    model = known_model()
    for code in range(encoding.CODES):
        point = model.point(code)
        word_a, word_b, k = encoding.code_words(code)
        assert cmath.isfinite(point["output"]) and abs(point["output"]) > 0, code
        assert point["units"] == k == encoding.unit_count(code)
        assert point["words"] == (word_a, word_b)
        assert 0 < point["efficiency"] < 1, code


def test_sources_between_measured_counts_are_interpolated():
    model = known_model()
    middle = model.a.source(9)
    assert middle.norton == pytest.approx(on_line(SOURCES_A[7].norton, SOURCES_A[11].norton, 0.5))
    assert middle.admittance == pytest.approx(on_line(SOURCES_A[7].admittance,
                                                      SOURCES_A[11].admittance, 0.5))
    assert model.b.source(13).norton == pytest.approx(on_line(SOURCES_B[11].norton,
                                                              SOURCES_B[16].norton, 0.4))
    assert model.a.source(11) is SOURCES_A[11]
    assert model.supply_fit(9) == pytest.approx((0.004 + 2 / 9 * 0.008, 1.8 - 2 / 9 * 0.4))


def test_unit_count_outside_the_measured_counts_fails():
    model = known_model(counts=(11, 16))
    with pytest.raises(outphasing.ModelError):
        model.point(85)
    with pytest.raises(outphasing.ModelError):
        model.a.source(17)
    assert cmath.isfinite(model.point(190)["output"])


def test_missing_bank_bit_fails():
    model = known_model()
    model.b.bank.bits[4] = None
    with pytest.raises(outphasing.ModelError):
        model.point(128)


def test_lossless_quarter_wave_combiner():
    # An exact 100 ohm quarter-wave pi section into 50 ohm puts 100 ohm on
    # each drain in phase and an open in antiphase. The sources' susceptance
    # cancels what the choke leaves of the drain and pad capacitance.
    network = outphasing.Network(qchoke=math.inf, qcomb=math.inf, lcomb=100 / OMEGA0,
                                 ccomb=1 / (100 * OMEGA0), cblock=1e-6)
    conductance = 0.03
    source = Source(0.05, conductance + 1j * OMEGA0 * (network.cdrain - network.cpad))
    bank = outphasing.Bank([0j] * 5)
    model = outphasing.Model(outphasing.Branch({16: source}, bank),
                             outphasing.Branch({16: source}, bank), {16: (0.01, 1.25)},
                             network=network)

    drains, currents, output = model.solve(0.0, 0.0, 16, 16, 16)
    assert abs(drains[0]) == pytest.approx(0.05 / (conductance + 0.01), rel=1e-4)
    assert abs(output) == pytest.approx(0.05 / (conductance + 0.01), rel=1e-4)
    assert (currents[1] / drains[1]).real == pytest.approx(0.01, rel=1e-4)

    point = model.point(255)
    assert point["p_out"] == pytest.approx(point["p_rf"], rel=1e-4)
    assert point["efficiency"] == pytest.approx(point["p_out"] / (0.01 + 1.25 * point["p_out"]),
                                                rel=1e-4)

    drains, _, output = model.solve(math.pi / 2, -math.pi / 2, 16, 16, 16)
    assert abs(drains[0]) == pytest.approx(0.05 / conductance, rel=1e-4)
    assert abs(output) < 1e-4 * 0.05 / conductance


@pytest.mark.parametrize("supply", [{7: (0.040, -0.3), 16: (0.060, -0.5)},
                                    {7: (0.002, 2.1), 16: (0.015, 1.2)}],
                         ids=["falling", "rising"])
def test_drain_power_follows_the_supply_line_of_either_slope(supply):
    model = known_model()
    model.supply = supply
    for code in (85, 255):
        point = model.point(code)
        offset, slope = model.supply_fit(point["units"])
        assert point["p_dc"] == pytest.approx(offset + slope * point["p_rf"], rel=1e-12)
        assert point["efficiency"] == pytest.approx(point["p_out"] / point["p_dc"], rel=1e-12)
    assert model.point(255)["p_dc"] == pytest.approx(supply[16][0] + supply[16][1]
                                                     * model.point(255)["p_rf"], rel=1e-12)


@pytest.mark.parametrize("code", [0, 255])
def test_code_without_drain_power_fails(code):
    model = known_model()
    k = encoding.unit_count(code)
    p_rf = model.point(code)["p_rf"]
    model.supply = {count: (-1.8 * p_rf - 1e-6, 1.8) for count in (7, 16)}
    with pytest.raises(outphasing.ModelError, match=f"{k} units"):
        model.point(code)
    model.supply = {count: (-1.8 * p_rf + 1e-6, 1.8) for count in (7, 16)}
    assert model.point(code)["p_dc"] == pytest.approx(1e-6, rel=1e-6)


def test_model_averages_its_points(monkeypatch):
    model = known_model()
    points = {85:  {"efficiency": 0.1,  "p_out": 1.0, "p_dc": 10.0},
              190: {"efficiency": 0.4,  "p_out": 2.0, "p_dc": 5.0},
              255: {"efficiency": 0.75, "p_out": 3.0, "p_dc": 4.0}}
    monkeypatch.setattr(model, "point", lambda code: points[code])

    # 4, 8 and 4 symbols on the rings at 85, 190 and 255
    assert model.average_efficiency() == pytest.approx((4 * 0.1 + 8 * 0.4 + 4 * 0.75) / 16)
    assert model.power_efficiency() == pytest.approx(32 / 96)


@pytest.mark.parametrize("phases", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_am_pm_spread_is_peak_to_peak(monkeypatch, phases):
    model = known_model()
    asked = []

    def am_pm(codes):
        asked.append(list(codes))
        return np.array(phases)

    monkeypatch.setattr(model, "am_pm", am_pm)
    assert model.am_pm_spread() == pytest.approx(0.5)
    assert asked == [list(range(85, 256))]


def test_am_pm_follows_the_drives_common_lead(monkeypatch):
    model = known_model()
    plain = model.am_pm([128, 190])
    assert model.am_pm([255])[0] == pytest.approx(0.0, abs=1e-12)

    # a lead common to both drives at code 128 turns its output by as much
    correction = encoding.am_pm_correction
    monkeypatch.setattr(encoding, "am_pm_correction",
                        lambda code, table=None: correction(code, table) + (0.2 if code == 128 else 0.0))
    assert model.am_pm([128, 190]) - plain == pytest.approx([0.2, 0.0], abs=1e-12)


def test_drive_carries_the_am_pm_correction():
    lead_a, lead_b, word_a, word_b, k = outphasing.Model.drive(128)
    phi = encoding.angle(128)
    assert (lead_a + lead_b) / 2 == pytest.approx(encoding.am_pm_correction(128), abs=1e-12)
    assert (lead_a - lead_b) / 2 == pytest.approx(math.pi / 2 - phi, abs=1e-12)
    assert (word_a, word_b, k) == encoding.code_words(128)

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameters_survive_a_round_trip(tmp_path):
    model = known_model()
    model.a.bank.bits[4] = None
    outphasing.save(model, tmp_path / "parameters.json")
    loaded = outphasing.load(tmp_path / "parameters.json")
    for name in "ab":
        original, copy = getattr(model, name), getattr(loaded, name)
        assert sorted(copy.sources) == [7, 11, 16]
        for k, source in original.sources.items():
            assert copy.sources[k].norton == source.norton
            assert copy.sources[k].admittance == source.admittance
        assert copy.bank.bits == original.bank.bits
    assert loaded.a.bank.bits[4] is None
    assert loaded.supply == model.supply
    assert loaded.coupling == model.coupling
    assert loaded.point(128)["output"] == model.point(128)["output"]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(outphasing.ModelError):
        outphasing.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{ not json", "", "[]", "null"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(outphasing.ModelError):
        outphasing.load(path)


def add_count(entries, k, like):
    entries[k] = entries[like]


def drop(data, *keys):
    *path, last = keys
    for key in path:
        data = data[key]
    del data[last]


DAMAGE = {
    "no_coupling":          lambda d: drop(d, "coupling_s"),
    "no_branch_b":          lambda d: drop(d, "branches", "b"),
    "no_supply":            lambda d: drop(d, "supply"),
    "no_norton":            lambda d: drop(d, "branches", "a", "sources", "11", "norton_a"),
    "no_sources":           lambda d: d["branches"]["b"].update(sources={}),
    "no_supply_counts":     lambda d: d.update(supply={}),
    "nan_norton":           lambda d: d["branches"]["a"]["sources"]["7"].update(norton_a=[math.nan, 0.0]),
    "infinite_offset":      lambda d: d["supply"]["7"].update(offset_w=float("inf")),
    "bool_slope":           lambda d: d["supply"]["16"].update(slope=True),
    "nan_slope":            lambda d: d["supply"]["7"].update(slope=math.nan),
    "text_slope":           lambda d: d["supply"]["7"].update(slope="1.8"),
    "efficiency_for_slope": lambda d: d["supply"]["7"].update(efficiency=d["supply"]["7"].pop("slope")),
    "bool_coupling":        lambda d: d.update(coupling_s=[True, 0.0]),
    "text_bit":             lambda d: d["branches"]["b"]["bank_bits_s"].__setitem__(2, ["1e-6", 0.0]),
    "units_0":              lambda d: add_count(d["supply"], "0", "7"),
    "units_17":             lambda d: add_count(d["branches"]["a"]["sources"], "17", "16"),
    "units_fractional":     lambda d: add_count(d["branches"]["b"]["sources"], "7.5", "7"),
    "units_text":           lambda d: add_count(d["supply"], "many", "7"),
    "four_bits":            lambda d: d["branches"]["a"]["bank_bits_s"].pop(),
    "six_bits":             lambda d: d["branches"]["b"]["bank_bits_s"].append(None),
}


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_damaged_parameter_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    outphasing.save(known_model(), path)
    data = json.loads(path.read_text())
    DAMAGE[damage](data)
    path.write_text(json.dumps(data))
    with pytest.raises(outphasing.ModelError):
        outphasing.load(path)


def test_file_stores_the_supply_slope(tmp_path):
    path = tmp_path / "parameters.json"
    outphasing.save(known_model(), path)
    data = json.loads(path.read_text())
    assert data["supply"]["7"] == {"offset_w": 0.004, "slope": 1.8}


def test_compressing_stage_and_falling_supply_survive_a_round_trip(tmp_path):
    # a compressing stage fits a slightly negative parallel conductance, and
    # a stage that draws the same current into a light load a negative slope
    model = known_model()
    model.b.sources[11] = Source(model.b.sources[11].norton, -0.4e-3 + 0.006j)
    model.supply[16] = (0.060, -0.2)
    path = tmp_path / "parameters.json"
    outphasing.save(model, path)
    loaded = outphasing.load(path)
    assert loaded.b.sources[11].admittance == -0.4e-3 + 0.006j
    assert loaded.supply[16] == (0.060, -0.2)


def test_network_constants_match_the_bench():
    text = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "network.sp").read_text()
    network = outphasing.Network()
    for name, value in (("cdrain", network.cdrain), ("qchoke", network.qchoke),
                        ("lcomb", network.lcomb), ("ccomb", network.ccomb), ("qcomb", network.qcomb)):
        line = next(line for line in text.splitlines() if line.startswith(f".param {name} "))
        literal = line.split("=")[1].strip()
        scale = {"p": 1e-12, "n": 1e-9}.get(literal[-1], 1.0)
        number = float(literal[:-1]) * scale if literal[-1] in "pn" else float(literal)
        assert number == pytest.approx(value, rel=1e-9), name
