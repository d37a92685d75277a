# ----------------------------------------------------------------------------
# test_model_bench.py  readings and fits of the model's parameter transient
# ----------------------------------------------------------------------------

import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import drives                                             # noqa: E402
import encoding                                           # noqa: E402
import model_bench                                        # noqa: E402
import outphasing                                         # noqa: E402
from measure import F0, MeasureError                      # noqa: E402

OMEGA = 2 * math.pi * F0
Source = outphasing.Source


def reading(v_a, v_b, i_a, i_b, out=1.0, supply=0.03, units=16):
    return {"v_a": v_a, "v_b": v_b, "i_a": i_a, "i_b": i_b, "out": out, "supply": supply,
            "units": units}

# ----------------------------------------------------------------------------
# Known model
# ----------------------------------------------------------------------------

def bits(scale):
    return [scale * (2e-6 + 1j * OMEGA * 21.7e-15) * 2**bit for bit in range(5)]


COUPLING = 0.6e-3 - 1.7e-3j

# the idle pins at words 16 with the drives off, and the probe currents
IDLE = np.array([[0.2e-3 + 27e-3j, COUPLING],
                 [COUPLING,         0.1e-3 + 26e-3j]])
IN_PHASE  = np.array([1, 1]) * model_bench.PROBE_AMPS
ANTIPHASE = np.array([1, -1]) * model_bench.PROBE_AMPS


def counts(bench):
    """Unit counts of a plan with a null segment beside their fit, and
    those with a fit alone."""
    labels = model_bench.plan(bench)[2]
    nulls = {encoding.unit_count(code) for kind, code in labels if kind == "null"}
    fits = {encoding.unit_count(code) for kind, code in labels if kind == "fit"}
    return sorted(nulls), sorted(fits - nulls)


def known_model(bench):
    """A model that the fit can give back exactly: both branches share their
    own admittance at each paired count, and a count with a fit alone has
    its admittance and supply offset on the line between the paired counts.
    Currents and slopes are off those lines."""
    paired, single = counts(bench)
    admittance = {k: 1.9e-3 * k + 0.1e-3 * k**1.5 + 1j * (2e-3 + 0.2e-3 * k) for k in paired}
    offset = {k: 1e-3 + 0.4e-3 * k for k in paired}
    for k in single:
        admittance[k] = outphasing.interpolate({count: admittance[count] for count in paired}, k)
        offset[k] = outphasing.interpolate({count: offset[count] for count in paired}, k)

    sources = {"a": {}, "b": {}}
    for k in admittance:
        norton = 3.1e-3 * k**1.1 * cmath.exp(1j * (0.3 + 0.01 * k))
        sources["a"][k] = Source(norton, admittance[k])
        sources["b"][k] = Source(norton * (0.98 + 0.002 * k) * cmath.exp(0.02j), admittance[k])
    supply = {k: (offset[k], 1.3 + 0.03 * k + (0.05 if k in single else 0.0)) for k in offset}
    return outphasing.Model(outphasing.Branch(sources["a"], outphasing.Bank(bits(1.0))),
                            outphasing.Branch(sources["b"], outphasing.Bank(bits(1.03))),
                            supply, COUPLING)


def probe_reading(model, label):
    """Drains of the idle pins under the probe currents, and the pin
    currents out of the IP."""
    word_a, word_b, k = encoding.code_words(label[1])
    own = IDLE + np.diag([model.a.bank.step(word_a), model.b.bank.step(word_b)])
    probe = ANTIPHASE if label[0] == "antiphase" else IN_PHASE
    voltage = np.linalg.solve(outphasing.Network().matrices()[0] + own, probe)
    return reading(*voltage, *(-own @ voltage), out=0j, supply=0.02, units=k)


def synthetic_readings(model, bench):
    """Readings of every segment of a bench's plan as the model gives them."""
    readings = {}
    for label in model_bench.plan(bench)[2]:
        if label[0] in ("probe", "antiphase"):
            readings[label] = probe_reading(model, label)
            continue
        word_a, word_b, k = encoding.code_words(model_bench.segment_code(label),
                                                model_bench.segment_test(label))
        voltage, current, out = model.solve(*model_bench.leads(label), word_a, word_b, k)
        offset, slope = model.supply_fit(k)
        supply = offset + slope * model_bench.rf_power(reading(*voltage, *current))
        readings[label] = reading(*voltage, *current, out=out, supply=supply, units=k)
    return readings


def probe_readings(labels=None):
    model = known_model("model")
    labels = labels or [label for label in model_bench.plan("model")[2]
                        if label[0] in ("probe", "antiphase")]
    return {label: probe_reading(model, label) for label in labels}


def touched_bits(index):
    """Bits of one bank that some probe word sets apart from words 16."""
    words = [encoding.code_words(code)[index] for code in model_bench.probe_codes()]
    return {bit for word in words for bit in range(5)
            if outphasing.word_bits(word)[bit] != outphasing.word_bits(encoding.MID_WORD)[bit]}

# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------

def probe_currents(text, time):
    """Sum of the probe sources into each drain at `time`, by the SIN rule:
    zero before the delay, then amplitude sin(omega (t - delay) + phase)."""
    total = {"a": 0.0, "b": 0.0}
    for line in text.splitlines():
        name, _, node, source = line.split(" ", 3)
        _, amplitude, _, delay, _, phase = source[4:-1].split()
        delay = float(delay)
        if time >= delay:
            total[node[-1]] += float(amplitude) * math.sin(OMEGA * (time - delay)
                                                           + math.radians(float(phase)))
    return total


def test_probe_runs_in_phase_then_antiphase_then_in_phase_then_stops():
    text = model_bench.probe_text(20e-9, 40e-9, 100e-9)
    for start, stop, sign in ((0.0, 20e-9, 1), (20e-9, 40e-9, -1), (40e-9, 100e-9, 1)):
        for time in np.linspace(start + 1e-9, stop - 1e-9, 7):
            currents = probe_currents(text, time)
            assert currents["b"] == pytest.approx(sign * currents["a"], abs=1e-9)
        times = np.linspace(start + 1e-9, start + 2e-9, 200)
        peak = max(abs(probe_currents(text, time)["a"]) for time in times)
        assert peak == pytest.approx(model_bench.PROBE_AMPS, rel=1e-2)
    for time in np.linspace(101e-9, 120e-9, 7):
        currents = probe_currents(text, time)
        assert currents["a"] == pytest.approx(0.0, abs=1e-9)
        assert currents["b"] == pytest.approx(0.0, abs=1e-9)


def test_probe_fit_recovers_the_idle_pins_coupling_and_bits():
    admittance_a, admittance_b, coupling, banks, misfit = model_bench.probe_fit(probe_readings())
    assert admittance_a == pytest.approx(IDLE[0, 0], rel=1e-9)
    assert admittance_b == pytest.approx(IDLE[1, 1], rel=1e-9)
    assert coupling == pytest.approx(COUPLING, rel=1e-9)
    assert misfit == pytest.approx(0.0, abs=1e-12)
    for index, (branch, scale) in enumerate((("a", 1.0), ("b", 1.03))):
        touched = touched_bits(index)
        for bit, value in enumerate(banks[branch].bits):
            if bit in touched:
                assert value == pytest.approx(bits(scale)[bit], rel=1e-9), (branch, bit)
            else:
                assert value is None, (branch, bit)

    # branch A's words never fall below 16, so its bit 4 is never measured
    assert touched_bits(0) == {0, 1, 2, 3} and touched_bits(1) == {0, 1, 2, 3, 4}


def test_probe_fit_leaves_the_driven_segments_out():
    readings = probe_readings()
    readings[("fit", 255)] = reading(1.0, 1.0, 0.5, -0.5, units=16)
    assert model_bench.probe_fit(readings)[2] == pytest.approx(COUPLING, rel=1e-9)


def test_probe_misfit_reads_an_inconsistent_pin_current():
    readings = probe_readings()
    label = ("probe", model_bench.probe_codes()[1])
    readings[label]["i_a"] += 1e-3 * abs(readings[label]["v_a"])
    misfit = model_bench.probe_fit(readings)[4]
    assert 1e-5 < misfit < 1e-3


def test_probe_set_that_cannot_separate_the_bits_fails():
    # a single stepped word sets several bits of each bank together
    last = model_bench.probe_codes()[-1]
    readings = probe_readings([("probe", 0), ("probe", last), ("antiphase", last)])
    with pytest.raises(MeasureError, match="do not separate"):
        model_bench.probe_fit(readings)


def test_probes_alike_on_both_pins_cannot_separate_the_coupling():
    # without the antiphase segment and with equal drains, the coupling adds
    # to each pin as its own admittance does
    voltage = np.array([0.1 + 0.02j, 0.1 + 0.02j])
    readings = {}
    for code in (0, *model_bench.probe_codes()):
        word_a, word_b, k = encoding.code_words(code)
        steps = [outphasing.Bank(bits(1.0)).step(word_a), outphasing.Bank(bits(1.03)).step(word_b)]
        own = IDLE + np.diag(steps)
        readings[("probe", code)] = reading(*voltage, *(-own @ voltage), units=k)
    with pytest.raises(MeasureError, match="do not separate"):
        model_bench.probe_fit(readings)


def test_probe_fit_without_probe_segments_fails():
    with pytest.raises(MeasureError):
        model_bench.probe_fit({("fit", 255): reading(1.0, 1.0, 0.5, 0.5)})


def test_probe_codes_are_the_lowest_of_each_step_at_the_fewest_units():
    codes = model_bench.probe_codes()
    steps = [encoding.step(encoding.angle(code)) for code in codes]
    few = [code for code in range(encoding.CODES) if encoding.unit_count(code) == encoding.K_MIN]
    assert steps[:-1] == list(model_bench.PROBE_STEPS) == [1, 2, 4, 8]
    assert steps[-1] == max(encoding.step(encoding.angle(code)) for code in few)
    for code, d in zip(codes, steps):
        assert encoding.unit_count(code) == encoding.K_MIN
        assert code == min(other for other in few if encoding.step(encoding.angle(other)) == d)

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def fit_codes(bench):
    return model_bench.RING_CODES


@pytest.mark.parametrize("bench", ["model", "agreement"])
def test_plan_puts_the_probes_first_and_the_units_fall(bench):
    segments, lengths, labels = model_bench.plan(bench)
    codes = model_bench.probe_codes()
    probes = 2 + len(codes)
    sweeps = len(model_bench.SWEEP_CODES) if bench == "agreement" else 0
    driven = len(fit_codes(bench)) + len(model_bench.NULL_TESTS) + sweeps
    assert len(segments) == len(lengths) == len(labels) == probes + driven

    assert labels[:probes] == [("probe", 0), *[("probe", code) for code in codes],
                               ("antiphase", codes[-1])]
    assert segments[:probes] == [(code, 0, drives.OFF, 0.0) for code in (0, *codes, codes[-1])]
    assert all(encoding.unit_count(code) == encoding.K_MIN for code in (0, *codes))
    assert lengths[:probes] == [model_bench.STEP, *[model_bench.PROBE_STEP] * len(codes),
                                model_bench.STEP]

    # units never rise, and at one count the fit comes first, then the null
    rank = {"fit": 0, "null": 1, "sweep": 2}
    keys = [(-encoding.unit_count(code), rank[kind]) for kind, code in labels[probes:]]
    assert keys == sorted(keys)
    for segment, (kind, code) in zip(segments[probes:], labels[probes:]):
        test = model_bench.NULL_TESTS[code] if kind == "null" else 0
        assert segment == ((code, test, 0.0, 0.0) if kind == "null" else (code, 0, None, 0.0))
        assert model_bench.segment_test((kind, code)) == test

    # the nulls follow a loaded segment at their own unit count, so they are short
    nulls = len(model_bench.NULL_TESTS)
    assert lengths[probes:] == [model_bench.FIRST if index == 0 else
                                model_bench.NULL_STEP if kind == "null" else model_bench.STEP
                                for index, (kind, _) in enumerate(labels[probes:])]
    assert lengths[probes] == model_bench.FIRST and labels[probes][0] == "fit"
    expected = (2 * model_bench.STEP + len(codes) * model_bench.PROBE_STEP + model_bench.FIRST
                + nulls * model_bench.NULL_STEP + (driven - 1 - nulls) * model_bench.STEP)
    assert model_bench.segment_stops(lengths)[-1] == pytest.approx(expected, rel=1e-12)


def test_plans_hold_their_codes():
    for bench in ("model", "agreement"):
        labels = model_bench.plan(bench)[2]
        assert sorted(code for kind, code in labels if kind == "fit") == sorted(fit_codes(bench))
        assert sorted(code for kind, code in labels if kind == "null") == sorted(model_bench.NULL_TESTS)
    sweeps = [code for kind, code in model_bench.plan("agreement")[2] if kind == "sweep"]
    assert sorted(sweeps) == sorted(model_bench.SWEEP_CODES)
    assert not any(kind == "sweep" for kind, _ in model_bench.plan("model")[2])


def test_null_tests_are_the_null_mode_at_full_scale_and_normal_mode_at_zero():
    # code 0 in normal mode has the drives antiphase and words 16 already
    for code, test in model_bench.NULL_TESTS.items():
        word_a, word_b, _ = encoding.code_words(code, test)
        assert word_a == word_b == encoding.MID_WORD
        assert test in (0, 1) and (test == 1 or encoding.angle(code) == 0.0)
        lead_a, lead_b = model_bench.leads(("null", code))
        assert lead_a - lead_b == pytest.approx(math.pi, abs=1e-12)


PROBES = [("probe", 0), ("probe", 5), ("antiphase", 5)]
PAIRS = [("fit", 255), ("null", 255), ("fit", 85), ("null", 0)]


@pytest.mark.parametrize("labels, message", [
    ([("fit", 85), ("null", 0), ("fit", 255), ("null", 255)], "rises"),
    ([("fit", 255), ("null", 255), ("fit", 190), ("fit", 85)], "two unit counts"),
    ([("fit", 255), ("null", 255), ("null", 0)], "no fit segment beside it"),
    ([("fit", 255), ("null", 255), ("null", 190), ("sweep", 199), ("fit", 85), ("null", 0)],
     "no fit segment beside it"),
    ([("fit", 255), ("null", 255), ("fit", 190), ("null", 190), ("fit", 85)], "outside"),
    ([("fit", 255), ("null", 255), ("fit", 190), ("null", 190), ("sweep", 128)], "outside"),
], ids=["rising", "one_pair", "null_without_fit", "sweep_beside_a_lone_null",
        "fit_below_pairs", "sweep_below_pairs"])
def test_plan_the_fit_cannot_use_is_refused(labels, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.check_plan([*PROBES, *labels])


def test_plan_the_fit_can_use_passes():
    model_bench.check_plan([*PROBES, *PAIRS[:2], ("fit", 190), ("sweep", 199), *PAIRS[2:],
                            ("sweep", 32)])


def test_sweep_between_paired_counts_needs_no_fit_of_its_own():
    # 14 units at code 224: its source is interpolated between 16 and 7
    model_bench.check_plan([*PROBES, *PAIRS[:2], ("sweep", 224), *PAIRS[2:]])


def test_run_refuses_the_plan_before_simulating(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "NULL_TESTS", {encoding.FULL_SCALE: 1})

    def simulate(*args, **kwargs):
        raise AssertionError("the transient ran")

    monkeypatch.setattr(model_bench.testpin, "simulate", simulate)
    with pytest.raises(MeasureError, match="two unit counts"):
        model_bench.run(tmp_path, "model")


def test_bench_without_the_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main(["model"]) == 2

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def segment_wave(unit_word=0b0110):
    time = np.linspace(0, 20e-9, 40001)
    wave = {"time": time,
            "v(out)": 0.9 * np.cos(OMEGA * time - 1.0),
            "v(drain_a)": 1.5 + 1.2 * np.cos(OMEGA * time + 0.3),
            "v(drain_b)": 1.5 + 1.1 * np.cos(OMEGA * time - 0.3),
            "i(vsense_a)": 0.04 * np.cos(OMEGA * time - 0.2),
            "i(vsense_b)": 0.03 * np.cos(OMEGA * time + 0.4),
            "v(vdrain)": np.full_like(time, 1.5),
            "i(vsupply_vdrain)": np.full_like(time, -0.02),
            "v(vdd)": np.full_like(time, 1.2)}
    for bit in range(4):
        wave[f"v(unit{bit})"] = np.full_like(time, 1.2 * (unit_word >> bit & 1))
    return wave


def test_read_segment_gives_known_phasors_and_power():
    result = model_bench.read_segment(segment_wave(), 20e-9)
    assert result["v_a"] == pytest.approx(1.2 * np.exp(0.3j), rel=1e-3)
    assert result["i_b"] == pytest.approx(0.03 * np.exp(0.4j), rel=1e-3)
    assert result["out"] == pytest.approx(0.9 * np.exp(-1.0j), rel=1e-3)
    assert result["supply"] == pytest.approx(0.03, rel=1e-6)
    expected = (1.2 * 0.04 * math.cos(0.5) + 1.1 * 0.03 * math.cos(-0.7)) / 2
    assert model_bench.rf_power(result) == pytest.approx(expected, rel=1e-3)
    assert result["units"] == 7


def test_read_segment_saves_what_it_reads():
    wave = segment_wave(0b1001)
    assert set(wave) == {"time", *model_bench.VECTORS}
    assert model_bench.read_segment(wave, 20e-9)["units"] == 10
    del wave["v(unit3)"]
    with pytest.raises(KeyError):
        model_bench.read_segment(wave, 20e-9)


@pytest.mark.parametrize("label, units", [(("fit", 128), 6), (("fit", 128), 8),
                                          (("null", 255), 15), (("antiphase", 110), 6),
                                          (("probe", 0), 8)])
def test_units_off_the_table_are_refused(label, units):
    readings = {("fit", 255): reading(0, 0, 0, 0, units=16), label: reading(0, 0, 0, 0, units=units)}
    with pytest.raises(MeasureError, match=f"{units} units on"):
        model_bench.check_units(readings)


def test_units_on_the_table_pass():
    model_bench.check_units({("fit", 128): reading(0, 0, 0, 0, units=encoding.unit_count(128)),
                             ("null", 255): reading(0, 0, 0, 0, units=16),
                             ("probe", 0): reading(0, 0, 0, 0, units=encoding.K_MIN),
                             ("antiphase", 110): reading(0, 0, 0, 0, units=encoding.unit_count(110))})

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_source_terms_take_the_network_currents_not_the_measured_ones():
    known = known_model("model")
    readings = synthetic_readings(known, "model")
    banks = {"a": known.a.bank, "b": known.b.bank}
    for label in (("fit", encoding.FULL_SCALE), ("null", encoding.FULL_SCALE)):
        measured = dict(readings[label], i_a=0j, i_b=0j)
        terms = model_bench.source_terms(label, measured, banks, COUPLING, outphasing.Network())
        k = encoding.unit_count(label[1])
        for index, branch in enumerate("ab"):
            source = getattr(known, branch).sources[k]
            lead, v, rest = terms[branch]
            assert lead == pytest.approx(model_bench.leads(label)[index], abs=1e-12)
            assert v == readings[label][f"v_{branch}"]
            assert rest == pytest.approx(source.norton * cmath.exp(1j * lead) - source.admittance * v,
                                         rel=1e-9)


@pytest.mark.parametrize("bench", ["model", "agreement"])
def test_fit_recovers_the_model_that_gave_its_readings(bench):
    known = known_model(bench)
    paired, single = counts(bench)
    model, figures = model_bench.fit(synthetic_readings(known, bench))

    assert sorted(model.a.sources) == sorted(model.b.sources) == sorted([*paired, *single])
    for name in "ab":
        fitted, original = getattr(model, name), getattr(known, name)
        for k in fitted.sources:
            assert fitted.sources[k].norton == pytest.approx(original.sources[k].norton, rel=1e-9), k
            assert fitted.sources[k].admittance == pytest.approx(original.sources[k].admittance,
                                                                 rel=1e-9), k
    assert sorted(model.supply) == sorted(model.a.sources)
    for k in model.supply:
        assert model.supply[k] == pytest.approx(known.supply[k], rel=1e-9), k
    assert model.coupling == pytest.approx(COUPLING, rel=1e-9)

    assert model.a.bank.bits[:4] == pytest.approx(known.a.bank.bits[:4], rel=1e-9)
    assert model.a.bank.bits[4] is None
    assert model.b.bank.bits == pytest.approx(known.b.bank.bits, rel=1e-9)

    assert sorted(figures) == sorted(["probe_misfit_us", *[f"null_misfit_k{k}_pct" for k in paired]])
    assert all(value == pytest.approx(0.0, abs=1e-6) for value in figures.values())


def test_fitted_model_survives_its_parameter_file(tmp_path):
    readings = synthetic_readings(known_model("agreement"), "agreement")
    model = model_bench.fit(readings)[0]
    outphasing.save(model, tmp_path / "agreement_parameters.json")
    loaded = outphasing.load(tmp_path / "agreement_parameters.json")
    assert loaded.supply == model.supply
    for code in (*model_bench.SWEEP_CODES, encoding.FULL_SCALE):
        assert loaded.point(code)["output"] == model.point(code)["output"]


def test_null_misfit_names_the_count_of_the_disturbed_null():
    readings = synthetic_readings(known_model("model"), "model")
    code = min(model_bench.NULL_TESTS, key=encoding.unit_count)
    readings[("null", code)]["v_a"] *= 1.02
    figures = model_bench.fit(readings)[1]
    paired = counts("model")[0]
    disturbed = encoding.unit_count(code)
    assert figures[f"null_misfit_k{disturbed}_pct"] > 0.1
    assert all(figures[f"null_misfit_k{k}_pct"] == pytest.approx(0.0, abs=1e-6)
               for k in paired if k != disturbed)


def test_fit_refuses_units_off_the_table():
    readings = synthetic_readings(known_model("model"), "model")
    readings[("fit", encoding.FULL_SCALE)]["units"] = 15
    with pytest.raises(MeasureError, match="15 units on"):
        model_bench.fit(readings)


@pytest.mark.parametrize("kind", ["fit", "null"])
def test_fit_without_a_drive_segment_fails(kind):
    # the plan refuses these before the transient, so fit() meets them only
    # from a caller of its own; a lone null gives a KeyError there
    readings = synthetic_readings(known_model("model"), "model")
    code = min((code for label_kind, code in readings if label_kind == kind), key=encoding.unit_count)
    del readings[(kind, code)]
    with pytest.raises((MeasureError, outphasing.ModelError, KeyError)):
        model_bench.fit(readings)


def test_fitted_model_gives_back_every_drive_segment():
    readings = synthetic_readings(known_model("agreement"), "agreement")
    model = model_bench.fit(readings)[0]
    for label, measured in readings.items():
        if label[0] not in ("probe", "antiphase"):
            drains, _, out = model_bench.model_drains(model, label)
            assert drains == pytest.approx(model_bench.vectors(measured)[0], rel=1e-9), label
            assert out == pytest.approx(measured["out"], rel=1e-9), label


def test_agreement_of_the_fitted_model_and_a_planted_error():
    readings = synthetic_readings(known_model("agreement"), "agreement")
    model = model_bench.fit(readings)[0]
    figures = model_bench.agreement_figures(model, readings)
    assert figures["max_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["max_phase_error_deg"] == pytest.approx(0.0, abs=1e-7)
    for code in model_bench.SWEEP_CODES:
        assert figures[f"units_{code}"] == encoding.unit_count(code)
        assert figures[f"model_drain_efficiency_{code}_pct"] == pytest.approx(
            figures[f"drain_efficiency_{code}_pct"], rel=1e-9)

    sweep = model_bench.SWEEP_CODES
    planted, other = sweep[len(sweep) // 2], sweep[0]
    readings[("sweep", planted)]["out"] *= 10 ** (0.5 / 20)
    figures = model_bench.agreement_figures(model, readings)
    assert figures[f"error_{planted}_db"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["max_error_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures[f"error_{other}_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures[f"pout_{planted}_dbm"] - figures[f"model_pout_{planted}_dbm"] \
        == pytest.approx(0.5, abs=1e-9)


def test_agreement_reports_the_units_that_were_measured():
    readings = synthetic_readings(known_model("agreement"), "agreement")
    model = model_bench.fit(readings)[0]
    code = model_bench.SWEEP_CODES[-1]
    readings[("sweep", code)]["units"] = encoding.unit_count(code) + 3
    figures = model_bench.agreement_figures(model, readings)
    assert figures[f"units_{code}"] == encoding.unit_count(code) + 3


def test_ring_and_source_figures_of_the_fitted_model():
    known = known_model("model")
    readings = synthetic_readings(known, "model")
    model = model_bench.fit(readings)[0]
    figures = model_bench.ring_figures(model, readings)
    assert figures["measured_evm_pct"] == pytest.approx(figures["evm_pct"], rel=1e-6)
    assert figures["evm_pct"] == pytest.approx(100 * known.evm(), rel=1e-6)
    assert figures["average_efficiency_pct"] == pytest.approx(100 * known.average_efficiency(),
                                                              rel=1e-9)
    assert figures["ring_190_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ring_190_units"] == encoding.unit_count(190)
    assert figures["am_pm_85_deg"] == pytest.approx(figures["measured_am_pm_85_deg"], abs=1e-7)

    figures = model_bench.source_figures(model, readings)
    source = known.a.sources[16]
    offset, slope = known.supply[16]
    assert figures["network_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupling_ms"] == pytest.approx(1e3 * abs(COUPLING), rel=1e-9)
    assert figures["source_resistance_a_k16_ohm"] == pytest.approx((1 / source.admittance).real,
                                                                   rel=1e-9)
    assert figures["source_capacitance_b_k16_ff"] == pytest.approx(
        1e15 * source.admittance.imag / OMEGA, rel=1e-9)
    assert figures["supply_slope_k16"] == pytest.approx(slope, rel=1e-9)
    assert figures["supply_offset_k16_mw"] == pytest.approx(1e3 * offset, rel=1e-9)
    assert figures["gain_error_k16_pct"] == pytest.approx(
        100 * (1 / abs(known.b.sources[16].norton / source.norton) - 1), rel=1e-9)
    assert figures["bank_b_bit4_ff"] == pytest.approx(1.03 * 16 * 21.7, rel=1e-9)
    assert figures["bank_a_bit2_us"] == pytest.approx(8.0, rel=1e-9)
    assert "bank_a_bit4_ff" not in figures

# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

class FixedModel:
    """A model whose output at each code is set by hand."""

    def __init__(self, outputs):
        self.outputs = outputs

    def point(self, code):
        return {"output": self.outputs[code], "efficiency": 0.3, "units": encoding.unit_count(code)}


def agreement_case(errors_db, turns_deg):
    codes = [255, *model_bench.SWEEP_CODES]
    readings = {("fit", 255): reading(0, 0, 0, 0, out=1.0)}
    readings |= {("sweep", code): reading(0, 0, 0, 0, out=code / 255) for code in codes[1:]}
    outputs = {code: code / 255 * 10 ** (errors_db.get(code, 0.0) / 20)
               * cmath.exp(1j * math.radians(turns_deg.get(code, 0.0))) for code in codes}
    return model_bench.agreement_figures(FixedModel(outputs), readings)


HIGH, LOW = model_bench.SWEEP_CODES[0], model_bench.SWEEP_CODES[-1]


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_error_of_either_sign(order):
    figures = agreement_case({HIGH: 0.3 * order, LOW: -0.5 * order}, {})
    assert figures["max_error_db"] == pytest.approx(0.5, rel=1e-9)
    assert figures[f"error_{LOW}_db"] == pytest.approx(-0.5 * order, rel=1e-9)
    assert figures[f"error_{HIGH}_db"] == pytest.approx(0.3 * order, rel=1e-9)

    figures = agreement_case({HIGH: -0.5 * order, LOW: 0.3 * order}, {})
    assert figures["max_error_db"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_phase_error_of_either_sign(order):
    figures = agreement_case({}, {HIGH: 2.0 * order, LOW: -3.0 * order})
    assert figures["max_phase_error_deg"] == pytest.approx(3.0, rel=1e-9)
    assert figures[f"phase_error_{LOW}_deg"] == pytest.approx(-3.0 * order, rel=1e-9)

    figures = agreement_case({}, {HIGH: -3.0 * order, LOW: 2.0 * order})
    assert figures["max_phase_error_deg"] == pytest.approx(3.0, rel=1e-9)


def test_agreement_needs_nine_codes():
    readings = {("fit", 255): reading(0, 0, 0, 0), ("sweep", 224): reading(0, 0, 0, 0)}
    with pytest.raises(MeasureError):
        model_bench.agreement_figures(FixedModel({255: 1.0, 224: 0.9}), readings)


@pytest.mark.parametrize("errors", [(0.01, 0.03), (0.03, 0.01)])
def test_network_error_is_the_worst_pin_of_the_driven_segments(errors):
    # A current of N v / (1 - e) misses N v by e of itself. The probes and
    # the antiphase segment are left out, since no drive feeds the network.
    model = known_model("model")
    admittance, _ = model.network.matrices()
    voltage = np.array([1.1 + 0.2j, 0.9 - 0.4j])
    current = admittance @ voltage
    readings = {("fit", 255):  reading(*voltage, current[0] / (1 - errors[0]), current[1], out=1.0),
                ("null", 255): reading(*voltage, current[0], current[1] / (1 - errors[1]), out=0.01),
                ("probe", 0):  reading(*voltage, *(0.5 * current)),
                ("antiphase", 110): reading(*voltage, *(0.5 * current))}
    figures = model_bench.source_figures(model, readings)
    assert figures["network_error_pct"] == pytest.approx(3.0, rel=1e-9)
    assert "null_residual_dbc" not in figures
