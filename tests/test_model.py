"""The real-number model against closed forms, on made-up parameters with the poles far above the band."""

import cmath
import math

import pytest

from felhr import model

SQRT2 = math.sqrt(2.0)
FRONTEND_GAIN, TIA_GAIN = 10.0, 1000.0
UNIT = 1e-3


def ideal_weights(centre=SQRT2):
    """I on gates 0 (centre), 1 and 7 (sides), the opposite gates with the other sign; Q turned by two gates."""
    i = [centre, 1.0, 0.0, -1.0, -centre, -1.0, 0.0, 1.0]
    q = i[-2:] + i[:-2]
    return [UNIT * w for w in i], [UNIT * w for w in q]


def write_parameters(folder, weights, cubic=0.0, delays=([0.0] * 8, [0.0] * 8), source_ohm=0.0, edges=(100.0, 100.0)):
    array = lambda values: "'{" + ", ".join(f"{v:.12g}" for v in values) + "}"
    lines = [
        "localparam real STEP_PS = 2.0;",
        f"localparam real FRONTEND_GAIN = {FRONTEND_GAIN};",
        "localparam real FRONTEND_F0_HZ = 1e14;",
        "localparam real FRONTEND_Q = 0.7071;",
        f"localparam real SOURCE_OHM = {source_ohm};",
        "localparam real SOURCE_POLE_HZ = 1e14;",
        f"localparam real FRONTEND_CUBIC = {cubic};",
        f"localparam real TIA_GAIN_I = {TIA_GAIN};",
        f"localparam real TIA_GAIN_Q = {TIA_GAIN};",
        "localparam real TIA_POLE_I_HZ = 1e15;",
        "localparam real TIA_POLE_Q_HZ = 1e15;",
        "localparam real TIA_CUBIC_I = 0.0;",
        "localparam real TIA_CUBIC_Q = 0.0;",
        f"real WEIGHT_I [0:7] = {array(weights[0])};",
        f"real WEIGHT_Q [0:7] = {array(weights[1])};",
        f"real DELAY_I_PS [0:7] = {array(delays[0])};",
        f"real DELAY_Q_PS [0:7] = {array(delays[1])};",
        f"real GATE_RISE_PS [0:7] = {array([edges[0]] * 8)};",
        f"real GATE_FALL_PS [0:7] = {array([edges[1]] * 8)};",
    ]
    (folder / "felhr_rx_params.svh").write_text("\n".join(lines) + "\n")
    model.compile_model(folder)


def coefficient(weights, order):
    """Fourier coefficient of the mixer drive: gate p is high from p T/8 for half a period."""
    return sum(w * cmath.exp(-1j * math.pi * order * p / 4) for p, w in enumerate(weights)) / (1j * math.pi * order)


def response(folder, name, f_lo, f_rf, f_if):
    run = model.run_model(folder, name, f_lo, [(f_rf, 1e-3)], [f_if], 1e9 / f_if)
    return {path: abs(run[path, 0]) / 1e-3 for path in ("i", "q")}


def test_gain_and_hr3_follow_the_weights(tmp_path):
    for centre in (SQRT2, 1.01 * SQRT2):
        folder = tmp_path / f"centre_{centre:.4f}"
        folder.mkdir()
        weights = ideal_weights(centre)
        write_parameters(folder, weights)
        first = response(folder, "hr1", 800e6, 804e6, 4e6)
        third = response(folder, "hr3", 800e6, 2404e6, 4e6)
        for path, path_weights in zip(("i", "q"), weights):
            gain = FRONTEND_GAIN * TIA_GAIN * abs(coefficient(path_weights, 1))
            assert 20 * math.log10(first[path] / gain) == pytest.approx(0.0, abs=0.05)
            hr3 = 20 * math.log10(first[path] / third[path])
            if centre == SQRT2:
                assert hr3 > 60.0
            else:
                expected = 20 * math.log10(abs(coefficient(path_weights, 1) / coefficient(path_weights, 3)))
                assert hr3 == pytest.approx(expected, abs=0.3)


def test_front_end_cubic_sets_the_third_order_products(tmp_path):
    # u = x + c x^3 puts (3/4) c a^3 beside two tones of amplitude a
    cubic, amplitude = -100.0, 3e-3
    write_parameters(tmp_path, ideal_weights(), cubic=cubic)
    tones = (1.0e9, 1.001e9)
    f_lo = 0.997e9
    bins = [2 * tones[0] - tones[1] - f_lo, tones[0] - f_lo, tones[1] - f_lo, 2 * tones[1] - tones[0] - f_lo]
    run = model.run_model(tmp_path, "two_tone", f_lo, [(tones[0], amplitude), (tones[1], amplitude)], bins, 1000.0)
    expected = 0.75 * abs(cubic) * amplitude ** 2
    for path in ("i", "q"):
        assert abs(run[path, 0] / run[path, 1]) == pytest.approx(expected, rel=0.02)
        assert abs(run[path, 3] / run[path, 2]) == pytest.approx(expected, rel=0.02)
