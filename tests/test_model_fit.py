"""The model bench's fits of harmonic rejection terms, on made-up block data."""

import math

import numpy as np
import pytest

from felhr import model
from felhr.dft import DataError

from test_model import SQRT2, UNIT, coefficient, ideal_weights, response, write_parameters

FREQUENCIES = np.concatenate([np.linspace(0.8e9, 1.7e9, 10), np.linspace(0.8e9, 4.0e9, 5)])


def test_rolloff_returns_gain_f0_and_q():
    for q in (0.35, 0.52, 0.9):
        response_ = [14.0 * model.lowpass(f, 3.2e9, q) for f in FREQUENCIES]
        gain, f0, fitted_q = model.rolloff(FREQUENCIES, response_)
        assert gain == pytest.approx(14.0, rel=1e-6)
        assert f0 == pytest.approx(3.2e9, rel=1e-6)
        assert fitted_q == pytest.approx(q, rel=1e-6)


def test_rolloff_refuses_a_rising_response():
    with pytest.raises(DataError):
        model.rolloff(FREQUENCIES, FREQUENCIES / 1e9)


def test_switch_threshold_of_a_linear_conduction_curve():
    # conduction rising linearly from 0.5 V to vddlo leaves the mean of the two
    gate = np.arange(0.0, 1.4001, 0.005)
    current = np.clip((gate - 0.5) / 0.7, 0.0, None) * 1e-6
    assert model.switch_threshold(gate, current, 1.2) == pytest.approx(0.85, abs=1e-4)
    assert model.switch_threshold(gate, current, 1.08) == pytest.approx(0.5 + 0.58 / 2, abs=1e-4)


def test_switch_threshold_refuses_garbled_sweeps():
    gate = np.arange(0.0, 1.4001, 0.005)
    with pytest.raises(DataError):
        model.switch_threshold(gate, 1e-6 * (1.4 - gate), 1.2)
    with pytest.raises(DataError):
        model.switch_threshold(gate[gate < 0.9], 1e-6 * gate[gate < 0.9], 1.2)


def admittances(lead, side_ratio=1 / SQRT2):
    omega = 2 * math.pi * np.array(model.HARMONICS)
    centre = 1e-3 * np.exp(-1j * omega * 3e-12)
    side = side_ratio * centre * np.exp(1j * omega * lead)
    table = {path: {} for path in model.PATHS}
    for path, (centre_gate, sides) in model.SECTIONS.items():
        table[path][centre_gate] = centre
        for gate in sides:
            table[path][gate] = side
    return table


def test_section_skew_gives_a_leading_side_a_negative_delay():
    ratio, delay = model.section_skew(admittances(0.5e-12, 1.0012 / SQRT2), model.HARMONICS)
    for path in model.PATHS:
        for value in delay[path].values():
            assert value == pytest.approx(-0.5e-12, rel=1e-6)
        for value in ratio[path].values():
            assert value == pytest.approx(1.0012 / SQRT2, rel=1e-9)


def test_section_skew_refuses_a_side_at_half():
    with pytest.raises(DataError):
        model.section_skew(admittances(0.5e-12, 0.5), model.HARMONICS)


def test_section_weights_take_the_core_ratio():
    i, q = ideal_weights(1.4136)
    corrected = model.section_weights({"i": i, "q": q}, {path: {gate: 0.7060 for gate in (1, 3, 7)} for path in model.PATHS})
    for path, (centre, sides) in model.SECTIONS.items():
        assert corrected[path][centre] == pytest.approx(1.4136 * UNIT)
        for side in sides:
            assert corrected[path][side] / corrected[path][centre] == pytest.approx(0.7060)
            assert corrected[path][(side + 4) % 8] == pytest.approx(-corrected[path][side])


def test_source_impedance_from_an_opened_section():
    # 200 ohm beside 1 pF, seen at 0.8 GHz
    impedance = 1 / (1 / 200.0 + 2j * math.pi * 0.8e9 * 1e-12)
    resistance, pole = model.source_impedance(1 - impedance * 1e-3, 1e-3, 0.8e9)
    assert resistance == pytest.approx(200.0)
    assert pole == pytest.approx(1 / (2 * math.pi * 200.0 * 1e-12))
    with pytest.raises(DataError):
        model.source_impedance(1.1, 1e-3, 0.8e9)
    with pytest.raises(DataError):
        model.source_impedance(1 - 1e-3 * (100 + 50j), 1e-3, 0.8e9)


def test_side_delay_sets_hr3(tmp_path):
    # both sides 1 ps early turn the third harmonic of the sides by 2 pi 2.404 GHz 1 ps
    lead = 1.0
    weights = ideal_weights()
    delays = tuple([0.0 if w == 0 or abs(abs(w) - SQRT2 * UNIT) < 1e-12 else -lead for w in path] for path in weights)
    write_parameters(tmp_path, weights, delays=delays)
    first = response(tmp_path, "hr1", 800e6, 804e6, 4e6)
    third = response(tmp_path, "hr3", 800e6, 2404e6, 4e6)
    for path, path_weights, path_delays in zip(("i", "q"), weights, delays):
        shifted = [w * np.exp(2j * math.pi * 2.404e9 * -d * 1e-12) for w, d in zip(path_weights, path_delays)]
        expected = 20 * math.log10(abs(coefficient(path_weights, 1)) / abs(coefficient(shifted, 3)))
        assert 20 * math.log10(first[path] / third[path]) == pytest.approx(expected, abs=0.5)


def test_gap_between_opposite_gates_sets_hr3_through_the_source(tmp_path):
    # a 20 ps gap at every edge takes (2 - sqrt2) U from the load at 4 f_lo, which moves
    # the balun output by m = 8 R (2 - sqrt2) U gap / T and puts m / 2 of the third
    # harmonic tone onto the fundamental
    source, gap, period = 200.0, 20.0, 1250.0
    write_parameters(tmp_path, ideal_weights(), source_ohm=source, edges=(100.0 + gap, 100.0))
    first = response(tmp_path, "hr1", 800e6, 804e6, 4e6)
    third = response(tmp_path, "hr3", 800e6, 2404e6, 4e6)
    depth = 8 * source * (2 - SQRT2) * UNIT * gap / period
    for path in ("i", "q"):
        assert 20 * math.log10(first[path] / third[path]) == pytest.approx(20 * math.log10(2 / depth), abs=1.5)


def test_weights_of_one_gate_each_pass():
    side, centre = 0.479e-3, 0.479e-3 * 17 / 12
    model.check_weights({"i": [centre, side, 0.0, -side, -centre, -side, 0.0, side],
                         "q": [0.0, side, centre, side, 0.0, -side, -centre, -side]})


def test_weights_of_several_gates_fail():
    # seven gates high at once, as a deck still written for inverting buffers holds them
    with pytest.raises(model.DataError):
        model.check_weights({"i": [0.4127e-3, 0.2697e-3, 0.0, -0.2697e-3, -0.4127e-3, -0.2697e-3, 0.0, 0.2697e-3],
                             "q": [0.0, 0.2697e-3, 0.4127e-3, 0.2697e-3, 0.0, -0.2697e-3, -0.4127e-3, -0.2697e-3]})
