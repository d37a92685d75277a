# ----------------------------------------------------------------------------
# test_outphasing.py  known answers of the outphasing model
# ----------------------------------------------------------------------------

import cmath
import json
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import encoding                                           # noqa: E402
import outphasing                                         # noqa: E402

LOSSLESS = outphasing.Network(qchoke=math.inf, qcomb=math.inf)


def ideal(resistance=1e-4, gain_error=0.0, skew=0.0, network=LOSSLESS, r_table=None,
          turn=-math.radians(encoding.AM_PM_DEG)):
    """Model with exact bank steps on a lossless network, drain tuned, and
    the drains' AM-PM exactly what the drives' correction takes out."""
    steps = {d: 1j * outphasing.OMEGA0 * encoding.C_LSB * d for d in range(-15, 16)}
    branch_a = outphasing.Branch((1 + gain_error) * cmath.exp(1j * skew), resistance, dict(steps), turn)
    branch_b = outphasing.Branch(1.0, resistance, dict(steps), turn)
    return outphasing.Model(branch_a, branch_b, 0.0, 0.6, network=network,
                            r_table=resistance if r_table is None else r_table)


@pytest.fixture
def plain_relation(monkeypatch):
    """Drives on the relation alone, without the measured residual, which
    corrects the transistors and not this ideal circuit."""
    monkeypatch.setattr(encoding, "RESIDUAL_DB", {})


def residual(model):
    null = model.solve(math.pi / 2, -math.pi / 2, 0)[2]
    return abs(null) / abs(model.point(255)["output"])

# ----------------------------------------------------------------------------
# Mismatch and EVM
# ----------------------------------------------------------------------------

def test_two_percent_gain_error_gives_minus_40_dbc():
    assert 20 * math.log10(outphasing.null_residual(0.02, 0.0)) == pytest.approx(-40.09, abs=0.01)
    assert 20 * math.log10(residual(ideal(gain_error=0.02))) == pytest.approx(-40.09, abs=0.01)


def test_two_percent_gain_error_gives_two_thirds_percent_evm(plain_relation):
    assert 100 * ideal(gain_error=0.02).evm() == pytest.approx(0.667, abs=0.002)


def test_skew_alone_gives_its_closed_form_residual():
    skew = math.radians(2.0)
    assert outphasing.null_residual(0.0, skew) == pytest.approx(math.tan(skew / 2), rel=1e-9)
    assert residual(ideal(skew=skew)) == pytest.approx(math.tan(skew / 2), rel=1e-6)
    assert residual(ideal(skew=-skew)) == pytest.approx(math.tan(skew / 2), rel=1e-6)


def test_mismatch_output_follows_eq_16_in_both_signs():
    phi = math.radians(40)
    for error in (0.03, -0.03):
        output = outphasing.mismatch_output(phi, error, 0.0)
        assert output.real == pytest.approx((1 + error / 2) * math.sin(phi), rel=1e-9)
        assert output.imag == pytest.approx(error / 2 * math.cos(phi), rel=1e-9)


def test_matched_branches_leave_only_the_code_rounding(plain_relation):
    # code 190 stands for sqrt(10/18) of full scale, 0.035 % short
    assert ideal().evm() == pytest.approx(0.0, abs=5e-4)
    assert ideal().evm() > 0


def test_am_pm_correction_takes_out_the_drains_turn():
    corrected, bare = ideal(), ideal(turn=0.0)
    full = corrected.point(255)["output"]
    assert cmath.phase(corrected.point(85)["output"] / full) == pytest.approx(0.0, abs=1e-6)
    expected = math.radians(encoding.AM_PM_DEG) * (1 - (85 / 255) ** 2)
    assert cmath.phase(bare.point(85)["output"] / bare.point(255)["output"]) == pytest.approx(
        expected, abs=1e-6)
    assert ideal(turn=math.radians(encoding.AM_PM_DEG)).evm() > 0.1


def test_evm_takes_out_a_complex_gain():
    symbols = outphasing.qam16()
    assert outphasing.evm(symbols, 0.5j * symbols) == pytest.approx(0.0, abs=1e-12)


def test_evm_of_one_displaced_point():
    symbols = outphasing.qam16()
    measured = symbols.copy()
    measured[0] += 0.1
    value = outphasing.evm(symbols, measured)
    assert 0 < value < 0.1 / math.sqrt(sum(abs(symbols) ** 2))


def test_evm_refuses_unequal_or_empty_lists():
    with pytest.raises(outphasing.ModelError):
        outphasing.evm([1, 2], [1])
    with pytest.raises(outphasing.ModelError):
        outphasing.evm([], [])
    with pytest.raises(outphasing.ModelError):
        outphasing.evm([1, 2], [0, 0])


def test_symbol_codes_put_the_rings_at_85_190_255():
    codes = outphasing.symbol_codes(outphasing.qam16())
    assert sorted(set(codes)) == [85, 190, 255]
    assert list(codes).count(190) == 8

# ----------------------------------------------------------------------------
# Encoding and quantisation
# ----------------------------------------------------------------------------

def test_eq_10_at_zero_source_resistance_is_sin_phi():
    for degrees in (10, 30, 60, 80):
        phi = math.radians(degrees)
        ratio = encoding.amplitude(phi, 0.0) / encoding.amplitude(math.pi / 2, 0.0)
        assert ratio == pytest.approx(math.sin(phi), rel=1e-12)


def test_circuit_follows_eq_10_with_exact_compensation():
    resistance, phi = 20.0, math.radians(30)
    model = ideal(resistance)
    susceptance = math.sin(2 * phi) / encoding.R_LOAD
    model.a.steps = {0: 0j, 1: 1j * susceptance}
    model.b.steps = {0: 0j, -1: -1j * susceptance}
    lead = math.pi / 2 - phi
    ratio = abs(model.solve(lead, -lead, 1)[2]) / abs(model.solve(0.0, 0.0, 0)[2])
    expected = encoding.amplitude(phi, resistance) / encoding.amplitude(math.pi / 2, resistance)
    assert ratio == pytest.approx(expected, rel=1e-4)


def test_circuit_at_zero_source_resistance_tracks_the_code(plain_relation):
    model = ideal(1e-4)
    full = abs(model.point(255)["output"])
    for code in (32, 85, 128, 190):
        assert abs(model.point(code)["output"]) / full == pytest.approx(code / 255, rel=1e-3)


@pytest.mark.parametrize("code, db", [(64, 1.25), (80, 0.75), (192, -0.48)])
def test_circuit_at_zero_source_resistance_carries_the_residual(monkeypatch, code, db):
    monkeypatch.setattr(encoding, "RESIDUAL_DB", {0: 1.25, 64: 1.25, 96: 0.25, 128: -0.29,
                                                  160: -0.09, 192: -0.48, 224: -0.12, 255: 0.0})
    model = ideal(1e-4)
    full = abs(model.point(255)["output"])
    expected = code / 255 * 10 ** (-db / 20)
    assert abs(model.point(code)["output"]) / full == pytest.approx(expected, rel=1e-3)


def test_quantisation_at_20_degrees(monkeypatch):
    phi = math.radians(20)
    table_step = encoding.step(phi)
    expected = math.sin(2 * phi) / 200 - table_step / (15 * 200)
    assert outphasing.compensation_error(phi) == pytest.approx(expected, rel=1e-9)

    # sin(2 phi) alone rounds 9.64 up to step 10
    monkeypatch.setattr(encoding, "step", lambda angle: 10)
    expected = math.sin(2 * phi) / 200 - 10 / (15 * 200)
    assert outphasing.compensation_error(phi) == pytest.approx(expected, rel=1e-9)
    assert outphasing.compensation_error(phi) < 0

# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

def test_shunt_loss_efficiency_closed_form():
    assert outphasing.shunt_loss_efficiency(1.0, 0.6, 1e-3) == pytest.approx(0.6 / 1.1)
    assert outphasing.shunt_loss_efficiency(0.5, 0.6, 0.0) == pytest.approx(0.6)


def test_circuit_efficiency_with_a_choke_loss_follows_eq_25(plain_relation):
    conductance = 1e-3
    network = outphasing.Network(qchoke=outphasing.OMEGA0 * 2.03e-12 / conductance, qcomb=math.inf)
    model = ideal(network=network, r_table=0.0)
    for code in (255, 128, 64):
        expected = outphasing.shunt_loss_efficiency(code / 255, 0.6, conductance)
        assert model.point(code)["efficiency"] == pytest.approx(expected, rel=2e-3)


def test_average_efficiency_of_a_two_level_pdf():
    def efficiency(a):
        return a
    assert outphasing.average_efficiency(efficiency, [0.5, 1.0], [1, 3]) == pytest.approx(0.875)
    assert outphasing.average_efficiency(efficiency, [1.0, 0.5], [3, 1]) == pytest.approx(0.875)
    with pytest.raises(outphasing.ModelError):
        outphasing.average_efficiency(efficiency, [0.5, 1.0], [1])


def test_supply_fit_recovers_its_line():
    offset, efficiency = outphasing.fit_supply((0.035, 0.020), (0.0285, 0.006))
    assert 0.035 == pytest.approx(offset + 0.020 / efficiency)
    assert 0.0285 == pytest.approx(offset + 0.006 / efficiency)
    with pytest.raises(outphasing.ModelError):
        outphasing.fit_supply((0.0285, 0.006), (0.035, 0.020))

# ----------------------------------------------------------------------------
# Source fit
# ----------------------------------------------------------------------------

def test_source_fit_recovers_resistance_magnitude_and_turn():
    magnitude, resistance = 1.8, 33.0
    peak_load, null_load = 11.5e-3, 2.0e-3
    peak = (magnitude / (1 + resistance * peak_load) * cmath.exp(0.5j), peak_load, 0.0)
    null = (magnitude / (1 + resistance * null_load) * cmath.exp(1j * (math.pi / 2 - 0.6)),
            null_load, math.pi / 2)
    source, fitted, turn = outphasing.fit_source(peak, null)
    assert fitted == pytest.approx(resistance, rel=1e-9)
    assert abs(source) == pytest.approx(magnitude, rel=1e-9)
    assert cmath.phase(source) == pytest.approx(0.5, abs=1e-9)
    assert turn == pytest.approx(-1.1, abs=1e-9)


def test_source_fit_refuses_swapped_segments():
    peak = (1.3, 11.5e-3, 0.0)
    null = (1.7, 2.0e-3, math.pi / 2)
    with pytest.raises(outphasing.ModelError):
        outphasing.fit_source(null, peak)

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameters_survive_a_round_trip(tmp_path):
    model = ideal(33.0, gain_error=0.01, skew=0.02, network=outphasing.Network())
    model.a.turn, model.b.turn, model.coupling = -1.0, -0.9, 0.5e-3 - 1.7e-3j
    outphasing.save(model, tmp_path / "parameters.json")
    loaded = outphasing.load(tmp_path / "parameters.json")
    assert loaded.evm() == pytest.approx(model.evm(), rel=1e-12)
    assert loaded.point(128)["output"] == pytest.approx(model.point(128)["output"], rel=1e-12)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(outphasing.ModelError):
        outphasing.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ not json")
    with pytest.raises(outphasing.ModelError):
        outphasing.load(path)


@pytest.mark.parametrize("damage", ["drop_turn", "text_resistance", "nan_source", "zero_resistance"])
def test_damaged_parameter_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    outphasing.save(ideal(33.0), path)
    data = json.loads(path.read_text())
    if damage == "drop_turn":
        del data["branches"]["a"]["turn_rad"]
    elif damage == "text_resistance":
        data["branches"]["a"]["resistance_ohm"] = "33"
    elif damage == "nan_source":
        data["branches"]["b"]["source_v"] = [float("nan"), 0.0]
    else:
        data["branches"]["b"]["resistance_ohm"] = 0.0
    path.write_text(json.dumps(data))
    with pytest.raises(outphasing.ModelError):
        outphasing.load(path)


def test_missing_bank_step_fails():
    model = ideal()
    model.a.steps = {0: 0j}
    with pytest.raises(outphasing.ModelError):
        model.point(128)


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
