import math
import os
import re
import subprocess
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from felhr import post
from felhr.dft import DataError
from test_dft import write_wrdata

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def figures(pairs):
    found = {}
    for name, value in pairs:
        found.setdefault(name, []).append(value)
    return found


# conv and hr3

def chain_run(path, f_rf, f_lo, f_if, gain_i, gain_q, q_sign=1, stop=400e-9, rf_amplitude=3e-3):
    """A transient as the conv and hr3 decks write it, from a made-up receiver."""
    time = np.arange(0, stop, 2e-12)
    rf = rf_amplitude * np.cos(2 * math.pi * f_rf * time) + 2e-4 * np.cos(2 * math.pi * f_lo * time)
    common = 0.6
    out_i = rf_amplitude * gain_i * np.cos(2 * math.pi * f_if * time)
    out_q = q_sign * rf_amplitude * gain_q * np.cos(2 * math.pi * f_if * time + math.pi / 2)
    columns = {"time": time, "v(rf_in)": rf, "v(i_p)": common + out_i / 2, "v(i_n)": common - out_i / 2,
               "v(q_p)": common + out_q / 2, "v(q_n)": common - out_q / 2,
               "v(sup)": np.full_like(time, 1.2), "i(vsup)": np.full_like(time, -20e-3),
               "v(suplo)": np.full_like(time, 1.2), "i(vsuplo)": np.full_like(time, -5e-3)}
    return write_wrdata(path, columns)


def test_conv_gain_power_and_quadrature(tmp_path):
    chain_run(tmp_path / "conv_low.dat", 1e9, 0.997e9, 3e6, 20.0, 10.0)
    chain_run(tmp_path / "conv_high.dat", 1.7e9, 1.697e9, 3e6, 10.0, 20.0)
    found = figures(post.conv(tmp_path))
    # printed once for I, then once for Q
    assert found["gain_db"] == pytest.approx([20 * math.log10(20), 20 * math.log10(10)], abs=0.01)
    assert found["edge_gain_db"] == pytest.approx([20.0, 20 * math.log10(20)], abs=0.01)
    # the sum of vdd and vddlo power, not their mean
    assert found["power_mw"] == pytest.approx([1.2 * 25.0], rel=1e-3)
    assert found["gain_iq_phase_deg"] == pytest.approx([90.0], abs=0.1)


def test_swapped_q_sign_shows_in_the_quadrature_phase(tmp_path):
    chain_run(tmp_path / "conv_low.dat", 1e9, 0.997e9, 3e6, 10.0, 10.0, q_sign=-1)
    chain_run(tmp_path / "conv_high.dat", 1.7e9, 1.697e9, 3e6, 10.0, 10.0, q_sign=-1)
    found = figures(post.conv(tmp_path))
    assert found["gain_iq_phase_deg"] == pytest.approx([-90.0], abs=0.1)


def test_tone_gains_of_a_known_mixer(tmp_path):
    # two tones beside the LO and its first five harmonics at rf_in, and at the outputs each
    # IF with its third harmonic and 8 MHz with its second (4 MHz's second is the 8 MHz bin)
    time = np.arange(0, 320e-9, 2.5e-12)
    tones = [(804e6, 4e6, 0.002, 0.4), (792e6, 8e6, 0.001, -1.1)]
    gains = {"i": [15 * np.exp(0.7j), 6 * np.exp(-0.2j)], "q": [12 * np.exp(2.3j), 7 * np.exp(1.4j)]}
    rf = sum(1e-3 / k * np.cos(2 * math.pi * k * 800e6 * time + k) for k in range(1, 6))
    outputs = {"i": np.zeros_like(time), "q": np.zeros_like(time)}
    for index, (f_rf, f_if, amplitude, phase) in enumerate(tones):
        rf += amplitude * np.cos(2 * math.pi * f_rf * time + phase)
        for path in outputs:
            gain = gains[path][index]
            outputs[path] += amplitude * abs(gain) * np.cos(2 * math.pi * f_if * time + phase + np.angle(gain))
            outputs[path] += 0.05 * amplitude * np.cos(2 * math.pi * 3 * f_if * time)
    for path in outputs:
        outputs[path] += 2e-4 * np.cos(2 * math.pi * 16e6 * time)
    columns = {"time": time, "v(rf_in)": rf}
    for path in outputs:
        columns[f"v({path}_p)"] = 0.6 + outputs[path] / 2
        columns[f"v({path}_n)"] = 0.6 - outputs[path] / 2
    data = post.dft.read_wrdata(write_wrdata(tmp_path / "run.dat", columns))
    found = post.tone_gains(data, [(f_rf, f_if) for f_rf, f_if, _, _ in tones], 800e6, 60e-9, 310e-9, 6.325e-3)
    for path in post.PATHS:
        for measured, expected in zip(found[path], gains[path]):
            assert abs(measured / expected - 1) < 1e-3


def test_conv_and_hr3_share_one_fit(tmp_path, monkeypatch):
    chain_run(tmp_path / "conv_low.dat", 1e9, 0.997e9, 3e6, 20.0, 10.0)
    chain_run(tmp_path / "conv_high.dat", 1.7e9, 1.697e9, 3e6, 10.0, 20.0)
    hr_runs(tmp_path, 50.0, 50.0, 40.0, 40.0)
    calls = []
    fit = post.tone_gains
    monkeypatch.setattr(post, "tone_gains", lambda *args: calls.append(args[1]) or fit(*args))
    post.conv(tmp_path)
    post.hr3(tmp_path)
    assert calls == [[(1e9, 3e6)], [(1.7e9, 3e6)], [(804e6, 4e6), (792e6, 8e6)], [(2404e6, 4e6), (3992e6, 8e6)]]


def test_conv_fails_without_its_rf_tone(tmp_path):
    chain_run(tmp_path / "conv_low.dat", 1e9, 0.997e9, 3e6, 20.0, 10.0, rf_amplitude=1e-6)
    chain_run(tmp_path / "conv_high.dat", 1.7e9, 1.697e9, 3e6, 10.0, 20.0)
    with pytest.raises(DataError, match="no 1000 MHz tone"):
        post.conv(tmp_path)


def test_conv_fails_on_a_garbled_record(tmp_path):
    chain_run(tmp_path / "conv_low.dat", 1e9, 0.997e9, 3e6, 20.0, 10.0)
    path = chain_run(tmp_path / "conv_high.dat", 1.7e9, 1.697e9, 3e6, 10.0, 20.0)
    lines = path.read_text().splitlines()
    lines[7000] = lines[7000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="line 7001 holds something that is not a number"):
        post.conv(tmp_path)


def test_conv_fails_without_an_output_column(tmp_path):
    chain_run(tmp_path / "conv_low.dat", 1e9, 0.997e9, 3e6, 20.0, 10.0)
    path = chain_run(tmp_path / "conv_high.dat", 1.7e9, 1.697e9, 3e6, 10.0, 20.0)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(q_n)")
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop)
                               for line in lines) + "\n")
    with pytest.raises(DataError, match="no column v\\(q_n\\)"):
        post.conv(tmp_path)


def harmonic_run(path, tones, stop=320e-9, rf_amplitude=3e-3, garble=None):
    """A two-tone hr3 transient from a made-up receiver.

    tones maps each RF frequency to (IF, gain of I, gain of Q); Q lags I by 90 degrees.
    """
    time = np.arange(0, stop, 2.5e-12)
    rf = 2e-4 * np.cos(2 * math.pi * 800e6 * time) + 1e-4 * np.cos(2 * math.pi * 2400e6 * time)
    out_i = np.zeros_like(time)
    out_q = np.zeros_like(time)
    for f_rf, (f_if, gain_i, gain_q) in tones.items():
        rf += rf_amplitude * np.cos(2 * math.pi * f_rf * time + 0.3)
        out_i += rf_amplitude * gain_i * np.cos(2 * math.pi * f_if * time + 0.3)
        out_q += rf_amplitude * gain_q * np.sin(2 * math.pi * f_if * time + 0.3)
    columns = {"time": time, "v(rf_in)": rf, "v(i_p)": 0.6 + out_i / 2, "v(i_n)": 0.6 - out_i / 2,
               "v(q_p)": 0.6 + out_q / 2, "v(q_n)": 0.6 - out_q / 2}
    write_wrdata(path, columns)
    if garble:
        lines = path.read_text().splitlines()
        lines[garble] = lines[garble].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return path


def hr_runs(folder, hr3_i, hr3_q, hr5_i, hr5_q, fund=(10.0, 12.0, 8.0, 9.0), **options):
    """Both hr3 records for the given rejections (dB) and fundamental gains (I and Q at 4 and 8 MHz)."""
    gain3_i, gain3_q, gain5_i, gain5_q = fund
    harmonic_run(folder / "hr3_fund.dat", {804e6: (4e6, gain3_i, gain3_q), 792e6: (8e6, gain5_i, gain5_q)}, **options)
    harmonic_run(folder / "hr3_harmonic.dat",
                 {2404e6: (4e6, gain3_i * 10 ** (-hr3_i / 20), gain3_q * 10 ** (-hr3_q / 20)),
                  3992e6: (8e6, gain5_i * 10 ** (-hr5_i / 20), gain5_q * 10 ** (-hr5_q / 20))}, **options)


@pytest.mark.parametrize("leak_i, leak_q", [(-10, -20), (-20, -10)])
def test_hr3_is_taken_within_each_path(tmp_path, leak_i, leak_q):
    # both paths 24 dB, third-harmonic leakage unequal: min/min across paths would print 44 dB
    gain = 10 ** (24 / 20)
    harmonic_run(tmp_path / "hr3_fund.dat", {804e6: (4e6, gain, gain), 792e6: (8e6, gain, gain)})
    harmonic_run(tmp_path / "hr3_harmonic.dat", {2404e6: (4e6, 10 ** (leak_i / 20), 10 ** (leak_q / 20)),
                                                  3992e6: (8e6, 0.01, 0.01)})
    found = figures(post.hr3(tmp_path))
    assert found["hr3_db"] == pytest.approx([24 - leak_i, 24 - leak_q], abs=0.02)


@pytest.mark.parametrize("first, second", [(38.0, 47.0), (47.0, 38.0)])
def test_hr5_of_each_path_in_either_order(tmp_path, first, second):
    # HR3 and HR5 unequal within each path and across paths, so a swapped bin, a swapped
    # path or a factor of 2 (6 dB) in either gain shows
    hr_runs(tmp_path, hr3_i=52.0, hr3_q=44.0, hr5_i=first, hr5_q=second)
    found = figures(post.hr3(tmp_path))
    assert found["hr5_db"] == pytest.approx([first, second], abs=0.02)
    assert found["hr3_db"] == pytest.approx([52.0, 44.0], abs=0.02)
    assert found["hr5_fund_gain_i_db"] == pytest.approx([20 * math.log10(8.0)], abs=0.01)
    assert found["hr5_fund_gain_q_db"] == pytest.approx([20 * math.log10(9.0)], abs=0.01)
    assert found["hr3_fund_gain_i_db"] == pytest.approx([20.0], abs=0.01)


def test_hr5_reference_gain_is_the_8_mhz_bin(tmp_path):
    # a fundamental of 8 MHz that is half as large halves HR5 in linear terms and leaves HR3
    hr_runs(tmp_path, 50.0, 50.0, 40.0, 40.0, fund=(10.0, 10.0, 5.0, 5.0))
    halved = figures(post.hr3(tmp_path))
    assert halved["hr5_db"] == pytest.approx([40.0, 40.0], abs=0.02)
    assert halved["hr5_fund_gain_i_db"] == pytest.approx([20 * math.log10(5.0)], abs=0.01)
    assert halved["hr3_db"] == pytest.approx([50.0, 50.0], abs=0.02)


def test_hr3_rejects_a_run_that_stops_early(tmp_path):
    hr_runs(tmp_path, 40.0, 40.0, 40.0, 40.0, stop=200e-9)
    with pytest.raises(DataError, match="outside the run"):
        post.hr3(tmp_path)


@pytest.mark.parametrize("run, frequency", [("hr3_fund.dat", 792e6), ("hr3_harmonic.dat", 3992e6)])
def test_hr5_fails_without_its_tone(tmp_path, run, frequency):
    hr_runs(tmp_path, 40.0, 40.0, 40.0, 40.0)
    tones = ({804e6: (4e6, 10.0, 10.0)} if run == "hr3_fund.dat" else {2404e6: (4e6, 0.1, 0.1)})
    harmonic_run(tmp_path / run, tones)
    with pytest.raises(DataError, match=f"no {frequency / 1e6:g} MHz tone"):
        post.hr3(tmp_path)


def test_hr5_fails_on_a_reference_at_another_frequency(tmp_path):
    # 796 MHz in place of 792 MHz: no tone where the reference should be
    hr_runs(tmp_path, 40.0, 40.0, 40.0, 40.0)
    harmonic_run(tmp_path / "hr3_fund.dat", {804e6: (4e6, 10.0, 10.0), 796e6: (4e6, 8.0, 8.0)})
    with pytest.raises(DataError, match="no 792 MHz tone"):
        post.hr3(tmp_path)


def test_hr5_fails_on_a_garbled_record(tmp_path):
    hr_runs(tmp_path, 40.0, 40.0, 40.0, 40.0)
    harmonic_run(tmp_path / "hr3_fund.dat", {804e6: (4e6, 10.0, 10.0), 792e6: (8e6, 8.0, 8.0)}, garble=5000)
    with pytest.raises(DataError, match="not a number"):
        post.hr3(tmp_path)


def test_hr3_main_prints_both_rows_for_each_path(tmp_path, capsys):
    hr_runs(tmp_path, 51.0, 49.0, 43.0, 41.0)
    assert post.main(["hr3", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = [float(line.split("=")[1]) for line in lines if line.startswith(("hr3_db", "hr5_db"))]
    assert values == pytest.approx([51.0, 49.0, 43.0, 41.0], abs=0.02)


# s11 and balance

def test_s11_worst_point_and_balance(tmp_path):
    frequency = np.linspace(0.8e9, 1.7e9, 10)
    reflection = np.linspace(0.1, 0.4, 10)  # worst -7.96 dB at 1.7 GHz
    rf_in = (1 + reflection) / 2
    positive = np.full(10, 1.0 + 0j)
    negative = -np.full(10, 10 ** (-0.3 / 20)) * np.exp(1j * math.radians(4))
    write_wrdata(tmp_path / "s11.dat", {"frequency": frequency, "v(rf_in)": rf_in + 0j, "rf_p": positive, "rf_n": negative})
    found = figures(post.s11(tmp_path))
    assert found["s11_db"] == pytest.approx([20 * math.log10(0.4)], abs=1e-6)
    assert found["balun_amplitude_imbalance_db"] == pytest.approx([0.3], abs=1e-6)
    assert found["balun_phase_imbalance_deg"] == pytest.approx([4.0], abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_balance_takes_the_worst_in_either_order(first, second):
    positive = np.array([1.0, 1.0]) + 0j
    negative = -np.array([10 ** (-first / 20), 10 ** (-second / 20)]) + 0j
    assert post.balance(positive, negative)[0] == pytest.approx(0.6)


# bandwidth

def test_bandwidth_of_a_known_rf_cf_network():
    # Rf 880 ohm, Cf 6.96 pF: 26.0 MHz
    frequency = np.logspace(5, 9, 401)
    pole = 1 / (2 * math.pi * 880 * 6.96e-12)
    response = 880 / (1 + 1j * frequency / pole)
    assert post.corner_frequency(frequency, response) == pytest.approx(pole, rel=2e-3)


def test_bandwidth_of_two_poles_is_below_either():
    frequency = np.logspace(5, 9, 801)
    response = 1 / ((1 + 1j * frequency / 20e6) * (1 + 1j * frequency / 20e6))
    # -3 dB against the level at 1 MHz, not at DC
    level = lambda f: 2 * 10 * math.log10(1 + (f / 20e6) ** 2)
    low, high = 1e6, 20e6
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) - level(1e6) < 3 else (low, middle)
    expected = low
    assert post.corner_frequency(frequency, response) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_needs_the_reference_in_the_sweep():
    frequency = np.logspace(7, 9, 11)
    with pytest.raises(DataError):
        post.corner_frequency(frequency, np.ones(11))


# loop gain

@pytest.fixture(scope="module")
def known_loop(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASES / "known_loop.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "loop.dat"


def test_loop_gain_matches_the_known_loop(known_loop):
    from felhr.dft import read_wrdata

    data = read_wrdata(known_loop)
    frequency = data["frequency"].real
    gain = post.loop_gain(*(data[name] for name in ("ac1.va1", "ac1.vb1", "ac1.iz1", "va2", "vb2", "iz2")))
    s = 2j * math.pi * frequency
    expected = 100 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s * 17.6839e-9))
    assert np.max(np.abs(gain / expected - 1)) < 1e-4


def test_phase_margin_of_the_known_loop(known_loop):
    from felhr.dft import read_wrdata

    data = read_wrdata(known_loop)
    gain = post.loop_gain(*(data[name] for name in ("ac1.va1", "ac1.vb1", "ac1.iz1", "va2", "vb2", "iz2")))
    margin, crossing = post.phase_margin(data["frequency"].real, gain)
    # analytic crossing of 100 / ((1 + j f/1 MHz)(1 + j f/9 MHz))
    pole2 = 1 / (2 * math.pi * 17.6839e-9)
    f = 1e6
    for _ in range(100):
        f = 100 / math.sqrt((1 + (f / 1e6) ** 2) * (1 + (f / pole2) ** 2)) * f
    expected = 180 - math.degrees(math.atan(f / 1e6) + math.atan(f / pole2))
    assert crossing == pytest.approx(f, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_takes_the_worst_crossing():
    frequency = np.logspace(3, 9, 601)
    # crosses one near 1 MHz with about 80 degrees, rises back above one, and crosses again with 30
    gain = np.where(frequency < 3e6, 1.0 / (frequency / 1e6) * np.exp(-1j * math.radians(100)),
                    np.where(frequency < 3e7, 2.0 * np.exp(-1j * math.radians(120)), 60e6 / frequency * np.exp(-1j * math.radians(150))))
    margin, _ = post.phase_margin(frequency, gain)
    assert margin == pytest.approx(30, abs=1)


def test_phase_margin_is_none_without_a_crossing():
    frequency = np.logspace(3, 9, 61)
    assert post.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6)) is None


# noise

def test_fundamental_of_an_ideal_harmonic_reject_staircase():
    # sections at -45, 0, 45 degrees with weights 1, sqrt2, 1, each a 50 % square wave of +-1
    angles = (np.arange(8) + 0.5) * 45
    states = []
    for angle in angles:
        level = 0
        for offset, weight in ((-45, 1), (0, math.sqrt(2)), (45, 1)):
            level += weight * (1 if math.cos(math.radians(angle - offset)) > 0 else -1)
        states.append(level)
    # each section's fundamental is 4/pi, and they add as 1 + sqrt2 cos45 ... = 2 sqrt2
    assert post.fundamental(states) == pytest.approx(4 / math.pi * 2 * math.sqrt(2) / 2, rel=0.06)


# startup

def test_settle_time_on_rising_and_falling_edges():
    time = np.linspace(0, 10e-6, 10001)
    rising = 1 - np.exp(-time / 1e-6)
    falling = 1 + np.exp(-time / 1e-6)
    expected = -1e-6 * math.log(0.02)
    assert post.settle_time(time, rising, 1.0, 0.02) == pytest.approx(expected, rel=0.01)
    assert post.settle_time(time, falling, 1.0, 0.02) == pytest.approx(expected, rel=0.01)


def startup_files(folder, reference, branch, late=2e-6):
    time = np.linspace(0, 10e-6, 2001)
    ramp = np.clip((time - late) / 1e-6, 0, 1)
    columns = {"time": time, "istart": branch * ramp + (1 - ramp) * 20e-6}
    live = {}
    for name, design in (("iref", 50e-6), ("ivdd", 14.6e-3)):
        columns[name] = reference / 50e-6 * design * ramp
        live[name] = np.array([reference / 50e-6 * design])
    columns["cm_i"] = 0.6 * ramp
    live["cm_i"] = np.array([0.6])
    write_wrdata(folder / "startup.dat", columns)
    write_wrdata(folder / "startup_op.dat", live)


def test_startup_ready_time(tmp_path):
    startup_files(tmp_path, 50e-6, 1e-9)
    found = figures(post.startup(tmp_path))
    assert found["ready_us"][0] == pytest.approx(2.0 + 0.98, abs=0.02)


def test_startup_with_a_dead_reference_prints_no_time(tmp_path):
    startup_files(tmp_path, 10e-6, 1e-9)
    assert "ready_us" not in figures(post.startup(tmp_path))


def test_startup_branch_left_on_prints_no_time(tmp_path):
    startup_files(tmp_path, 50e-6, 5e-6)
    found = figures(post.startup(tmp_path))
    assert "ready_us" not in found
    assert found["startup_branch_share_pct"] == pytest.approx([10.0], rel=1e-3)


# command line

def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "felhr.post", "conv", "--dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_command_prints_name_equals_number(tmp_path):
    startup_files(tmp_path, 50e-6, 1e-9)
    done = subprocess.run([sys.executable, "-m", "felhr.post", "startup", "--dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0
    assert re.search(r"(?m)^ready_us = [0-9.]+$", done.stdout)


# bw_tran (make bwcheck)

def test_bw_tran_reads_the_fall_of_a_made_up_chain(tmp_path):
    time = np.arange(0, 394e-9, 2e-12)
    amplitude = 3e-3
    rf = amplitude * (np.cos(2 * math.pi * 1.000e9 * time) + np.cos(2 * math.pi * 1.009e9 * time))
    rf += 2e-4 * np.cos(2 * math.pi * 0.997e9 * time)
    # 20 at 3 MHz and 16 at 12 MHz on I, half of each on Q
    out = amplitude * (20 * np.cos(2 * math.pi * 3e6 * time) + 16 * np.cos(2 * math.pi * 12e6 * time + 0.7))
    columns = {"time": time, "v(rf_in)": rf, "v(i_p)": 0.6 + out / 2, "v(i_n)": 0.6 - out / 2,
               "v(q_p)": 0.6 + out / 4, "v(q_n)": 0.6 - out / 4}
    write_wrdata(tmp_path / "bw_tran.dat", columns)
    found = figures(post.bw_tran(tmp_path))
    assert found["tran_gain_low_db"] == pytest.approx([20 * math.log10(20), 20 * math.log10(10)], abs=0.01)
    assert found["tran_gain_high_db"] == pytest.approx([20 * math.log10(16), 20 * math.log10(8)], abs=0.01)
    assert found["tran_fall_db"] == pytest.approx([20 * math.log10(20 / 16)] * 2, abs=0.01)


# twotone

def test_twotone_reads_the_intercept_of_a_made_up_chain(tmp_path):
    time = np.arange(0, 1.06e-6, 1e-11)
    emf = 0.02
    tone, product = 0.3, 0.003
    source = emf * (np.sin(2 * math.pi * 1.0e9 * time) + np.sin(2 * math.pi * 1.001e9 * time))
    output = (tone * np.cos(2 * math.pi * 3e6 * time) + tone * np.cos(2 * math.pi * 4e6 * time)
              + product * np.cos(2 * math.pi * 2e6 * time) + 0.5 * product * np.cos(2 * math.pi * 5e6 * time))
    columns = {"time": time, "v(src)": source, "v(rf_in)": source / 2, "v(i_p)": 0.6 + output / 2, "v(i_n)": 0.6 - output / 2,
               "v(q_p)": 0.6 + output / 4, "v(q_n)": 0.6 - output / 4}
    write_wrdata(tmp_path / "twotone.dat", columns)
    found = figures(post.twotone(tmp_path))
    tone_dbm = 10 * math.log10(emf ** 2 / 400 / 1e-3)
    # linear interpolation of the 10 ps samples costs the 1 GHz tones about 0.003 dB
    assert found["tone_dbm"][0] == pytest.approx(tone_dbm, abs=0.01)
    assert found["im3_dbc"] == pytest.approx([-40.0, -40.0], abs=1e-3)
    assert found["iip3_dbm"] == pytest.approx([tone_dbm + 20.0, tone_dbm + 20.0], abs=0.01)
