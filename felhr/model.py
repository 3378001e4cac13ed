"""The model bench: block simulations at one corner, the model's parameters, and its figures.

python3 -m felhr.model runs in the project's root with the SIGNOFF_* variables of a command
bench set, and prints 'name = number' lines for signoff.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import dft
from .dft import DataError, db
from .post import PATHS, tone_gains

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("frontend", "baseband", "mixer", "edges", "chain")

# block stimuli, as the decks in benches/model use them
FRONTEND_TONES = (1.0e9, 1.05e9)
FRONTEND_SETTLE = 20e-9
FRONTEND_WINDOW = 20e-9
TWO_TONE_DBM = -30.0          # each tone, available from 50 ohm, for the LNA and balun fit
BASEBAND_DRIVE = 0.6          # V peak at the drive, 0.3 V (I) and 0.7 V (Q) at the TIA outputs at tt
BASEBAND_TONE = 1e6
BASEBAND_SETTLE = 100e-9
EDGE_LO = 0.997e9
CHAIN = {"f_rf": 1.0e9, "f_lo": 0.99e9, "f_if": 10e6, "settle": 60e-9, "emf": 6.325e-3}
LO_EDGE = 30e-12              # the bench LO's edges, so its 50 % points lie 15 ps late
HARMONICS = (2.404e9, 3.992e9)   # the mixer deck's .ac points, third and fifth of an 800 MHz LO

# I and Q sections by the gate that turns on their positive side: centre, then the two sides
SECTIONS = {"i": (0, (7, 1)), "q": (2, (1, 3))}

# model runs
STEP_PS = 2.0
MODEL_DBM = -40.0             # each tone of the IIP3 run
LO_MAIN = 0.997e9
TONES = (1.0e9, 1.001e9)
HR_LO = 800e6
HR_IF = 4e6

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|Unable to open input file|^Undefined parameter", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or wrote nothing usable."""


def dbm_to_emf(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def emf_to_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


# run folder

def probed_baseband(top):
    """A copy of felhr_baseband with a zero-volt source in each TIA input, named felhr_baseband_probed."""
    match = re.search(r"(?ms)^\.subckt felhr_baseband\b.*?^\.ends felhr_baseband\b", top)
    if not match:
        raise BenchError("design/felhr.spice has no felhr_baseband subcircuit")
    text = match.group(0).replace("felhr_baseband", "felhr_baseband_probed")
    for path, tia in (("i", "xtia_i"), ("q", "xtia_q")):
        pattern = rf"(?m)^{tia} i{path}_p i{path}_n "
        if not re.search(pattern, text):
            raise BenchError(f"felhr_baseband: {tia} does not take i{path}_p and i{path}_n first")
        text = re.sub(pattern, f"{tia} t{path}_p t{path}_n ", text)
        probes = f"vp{path}_p i{path}_p t{path}_p 0\nvp{path}_n i{path}_n t{path}_n 0\n"
        text = text.replace(".ends felhr_baseband_probed", probes + ".ends felhr_baseband_probed")
    return text


def prepare(folder):
    top = (ROOT / "design/felhr.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    (folder / "felhr_top.spice").write_text(top + "\n\n" + probed_baseband(top) + "\n")
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = Path(os.environ[variable])
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    shutil.copytree(ROOT / "benches/include", folder / "include", dirs_exist_ok=True)
    for deck in DECKS:
        shutil.copyfile(ROOT / f"benches/model/{deck}.sp", folder / f"{deck}.sp")
    (folder / "stimulus.spice").write_text(
        f"* written by felhr.model\n.param a_two={dbm_to_emf(TWO_TONE_DBM):.6g} a_bb={BASEBAND_DRIVE:.6g}\n")


def simulate(folder, deck):
    log = folder / f"{deck}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in _ERROR.findall(text)]
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice {deck}.sp: exit {result.returncode}, {problems[:3]}; see {log}")


# LNA and balun

def rolloff(frequency, response):
    """Gain, f0 and Q of a second-order low-pass through |response|.

    1/|H|^2 of g / (1 + j f/(Q f0) - (f/f0)^2) is a quadratic in f^2, fitted by least squares.
    """
    u = (np.asarray(frequency, dtype=float) / 1e9) ** 2
    c2, c1, c0 = np.polyfit(u, 1 / abs(np.asarray(response)) ** 2, 2)
    if c0 <= 0 or c2 <= 0:
        raise DataError(f"front-end response does not fall like a second-order low-pass (fit {c0:.3g}, {c1:.3g}, {c2:.3g})")
    f0 = (c0 / c2) ** 0.25
    inverse_q2 = f0 ** 2 * c1 / c0 + 2
    if inverse_q2 <= 0:
        raise DataError(f"front-end fit has no real Q (1/Q^2 = {inverse_q2:.3g})")
    return 1 / math.sqrt(c0), f0 * 1e9, 1 / math.sqrt(inverse_q2)


def lowpass(frequency, f0, q):
    x = frequency / f0
    return 1 / complex(1 - x * x, x / q)


def frontend(folder):
    ac = dft.read_wrdata(folder / "frontend_ac.dat", ["frequency", "emf", "pad", "balun"])
    harmonics = dft.read_wrdata(folder / "frontend_harmonics.dat", ["frequency", "pad", "balun"])
    frequency = np.concatenate([ac["frequency"].real, harmonics["frequency"].real])
    response = np.concatenate([ac["balun"] / ac["pad"], harmonics["balun"] / harmonics["pad"]])
    at_1g = int(np.argmin(abs(frequency - 1e9)))
    if abs(frequency[at_1g] - 1e9) > 1e6:
        raise DataError("frontend_ac.dat has no point at 1 GHz")

    # second-order rolloff over the band and up to 4 GHz, exact at 1 GHz
    _, f0, q = rolloff(frequency, response)
    gain = abs(response[at_1g] / lowpass(1e9, f0, q))
    pad_share = abs(ac["pad"][at_1g] / ac["emf"][at_1g])
    at_lo = int(np.argmin(abs(harmonics["frequency"].real - 0.8e9)))
    rolloff_db = {order: db(response[len(ac["frequency"]) + at_lo] / response[len(ac["frequency"]) + index])
                  for order, index in ((3, at_lo + 2), (5, at_lo + 4))}

    open_centre = dft.read_wrdata(folder / "frontend_open.dat", ["frequency", "pad", "balun"])
    if abs(open_centre["frequency"][0].real - harmonics["frequency"][at_lo].real) > 1e6:
        raise DataError("frontend_open.dat is not at the frequency of the loaded run")
    loaded_over_open = harmonics["balun"][at_lo] / open_centre["balun"][0]

    tran = dft.read_wrdata(folder / "frontend_tran.dat", ["time", "v(rf_in)", "balun"])
    start, stop = FRONTEND_SETTLE, FRONTEND_SETTLE + FRONTEND_WINDOW
    low, high = FRONTEND_TONES
    x1, x2 = dft.tones(tran["time"], tran["v(rf_in)"], [low, high], start, stop)
    im_low, y1, y2, im_high = dft.tones(tran["time"], tran["balun"], [2 * low - high, low, high, 2 * high - low], start, stop)

    # u = x + c x^3 puts (3/4) c X1 X2 beside each tone, on either side
    ratio = (abs(im_low / y1) + abs(im_high / y2)) / 2
    sign = 1.0 if (im_low * np.conj(y1) ** 2 * y2).real >= 0 else -1.0
    cubic = sign * 4 / 3 * ratio / (abs(x1) * abs(x2))
    return {"gain": gain, "f0": f0, "q": q, "cubic": cubic, "pad_share": pad_share, "two_tone_im3_dbc": db(ratio),
            "rolloff_db": rolloff_db, "loaded_over_open": loaded_over_open,
            "open_frequency": float(open_centre["frequency"][0].real)}


def source_impedance(loaded_over_open, conductance, frequency):
    """Resistance and parallel pole that the mixer's load sees at the balun, from one section opened.

    v_loaded / v_open = 1 - Z G for a section of conductance G taken off an impedance Z,
    and 1/Z = (1 + j f/f_pole) / R.
    """
    if conductance <= 0:
        raise DataError("the opened section has no conductance")
    admittance = conductance / (1 - loaded_over_open)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise DataError(f"the balun output is no resistance with a parallel capacitance (Z = {1 / admittance:.4g} ohm)")
    return 1 / admittance.real, frequency * admittance.real / admittance.imag


# mixer and TIA

def check_weights(weights):
    """Each path's two centre gates against its four side gates, which must stand near sqrt 2.

    A deck that holds more than one gate high reads ratios far from it (1.53 with seven gates
    high), so the weights would be sums of sections rather than one each.
    """
    for path, values in weights.items():
        size = sorted((abs(value) for value in values), reverse=True)
        ratio = (size[0] + size[1]) / 2 / (sum(size[2:6]) / 4)
        if abs(ratio / math.sqrt(2) - 1) > 0.02 or size[6] > 0.1 * size[5]:
            raise DataError(f"weight_*.dat: {path} centre over side is {ratio:.4f}, not one gate at a time")


def baseband(folder, vddlo):
    weights = {"i": [], "q": []}
    for gate in range(8):
        data = dft.read_wrdata(folder / f"weight_{gate}.dat", ["frequency", "vd", "id", "qd"])
        weights["i"].append((data["id"][0] / data["vd"][0]).real)
        weights["q"].append((data["qd"][0] / data["vd"][0]).real)
    check_weights(weights)

    ac = dft.read_wrdata(folder / "tia_ac.dat", ["frequency", "vd", "id", "qd", "vi", "vq"])
    frequency = ac["frequency"].real
    gain, pole = {}, {}
    for path, current, output in (("i", "id", "vi"), ("q", "qd", "vq")):
        transimpedance = ac[output] / ac[current]
        gain[path] = transimpedance[0].real
        level = abs(transimpedance) / abs(transimpedance[0])
        below = np.nonzero(level < 1 / math.sqrt(2))[0]
        if len(below) == 0 or below[0] == 0:
            raise DataError("tia_ac.dat: the transimpedance never falls 3 dB inside the sweep")
        k = below[0]
        pole[path] = math.exp(np.interp(-3.0103, [20 * math.log10(level[k]), 20 * math.log10(level[k - 1])],
                                        [math.log(frequency[k]), math.log(frequency[k - 1])]))

    # Each path's own cubic: the third harmonic that its input current already carries
    # (the mixer's input is distorted at the slow corner) passes through Z(3f) and is
    # taken off first. In state 0 the Q path runs at about 2.4 times the I path's swing.
    tran = dft.read_wrdata(folder / "tia_tran.dat", ["time", "vd", "id", "qd", "vi", "vq"])
    start, stop = BASEBAND_SETTLE, BASEBAND_SETTLE + 1 / BASEBAND_TONE
    cubic, swing = {}, {}
    for path, current, output in (("i", "id", "vi"), ("q", "qd", "vq")):
        transimpedance = ac[output] / ac[current]
        at_third = np.interp(math.log(3 * BASEBAND_TONE), np.log(frequency), transimpedance.real) + 1j * np.interp(
            math.log(3 * BASEBAND_TONE), np.log(frequency), transimpedance.imag)
        fundamental, third = dft.tones(tran["time"], tran[output], [BASEBAND_TONE, 3 * BASEBAND_TONE], start, stop, step=1e-10)
        third_in = dft.tones(tran["time"], tran[current], [BASEBAND_TONE, 3 * BASEBAND_TONE], start, stop, step=1e-10)[1]
        # v = y + k y^3 puts k Y^3 / 4 at the third harmonic
        cubic[path] = (4 * (third - at_third * third_in) / fundamental ** 3).real
        swing[path] = abs(fundamental)
    return {"weights": weights, "gain": gain, "pole": pole, "cubic": cubic, "swing": swing}


def switch_threshold(gate_voltage, current, vddlo):
    """Gate level at which a switch counts as on: the area above its conduction curve up to vddlo.

    A binary switch that turns on there leaves the same gap in the conduction over a linear
    gate edge as the real curve does.
    """
    gate_voltage, current = np.asarray(gate_voltage, dtype=float), np.asarray(current, dtype=float)
    inside = gate_voltage <= vddlo + 1e-9
    if inside.sum() < 10 or gate_voltage[inside][-1] < 0.95 * vddlo:
        raise DataError("conduction.dat does not sweep the gate up to vddlo")
    share = current[inside] / current[inside][-1]
    if current[inside][-1] <= 0 or share[0] > 0.01 or np.any(np.diff(share) < -1e-3):
        raise DataError("conduction.dat: the switch current does not rise from zero with its gate")
    return float(np.trapezoid(1 - share, gate_voltage[inside]))


def section_skew(admittance, frequency):
    """Weight and delay of each side section against its path's centre, per gate.

    admittance[path][gate] holds the section current over the string drive at each frequency.
    The delay is fitted to the phase at every frequency by least squares; a side that
    leads its centre gets a negative delay.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    ratio, delay = {}, {}
    for path, (centre, sides) in SECTIONS.items():
        ratio[path], delay[path] = {}, {}
        reference = np.asarray(admittance[path][centre])
        for side in sides:
            relative = np.asarray(admittance[path][side]) / reference
            if np.any(abs(abs(relative) * math.sqrt(2) - 1) > 0.05):
                raise DataError(f"section of gate {side} on {path} is not near 1/sqrt(2) of its centre: {abs(relative)}")
            ratio[path][side] = float(abs(relative[0]))
            delay[path][side] = float(-np.sum(omega * np.angle(relative)) / np.sum(omega ** 2))
    return ratio, delay


def mixer(folder, vddlo):
    admittance = {path: {} for path in PATHS}
    frequency = None
    for gate in (0, 1, 2, 3, 7):
        name = f"section_{45 * gate:03d}.dat"
        data = dft.read_wrdata(folder / name, ["frequency", "vd", "id", "qd"])
        frequency = data["frequency"].real
        if len(frequency) < 2 or abs(frequency[0] - HARMONICS[0]) > 1e6 or abs(frequency[-1] - HARMONICS[1]) > 1e6:
            raise DataError(f"{name} is not at {HARMONICS[0]:.4g} to {HARMONICS[1]:.4g} Hz")
        ends = [0, -1]
        admittance["i"][gate] = (data["id"] / data["vd"])[ends]
        admittance["q"][gate] = (data["qd"] / data["vd"])[ends]
    ratio, delay = section_skew(admittance, [frequency[0], frequency[-1]])
    conduction = dft.read_wrdata(folder / "conduction.dat", ["v-sweep", "id"])
    threshold = switch_threshold(conduction["v-sweep"].real, conduction["id"].real, vddlo)
    return {"ratio": ratio, "delay": delay, "threshold": threshold}


def section_weights(weights, ratio):
    """Gate weights with each side set to its ratio to the centre from the mixer deck.

    The baseband deck measures one section at a time, in series with the TIA's input, which
    pulls the side and centre about 0.2 % apart. In the chain all sections share that
    impedance, so only the core's own ratio sets the harmonic rejection.
    """
    corrected = {path: list(values) for path, values in weights.items()}
    for path, (centre, sides) in SECTIONS.items():
        for side in sides:
            scale = ratio[path][side] * abs(weights[path][centre]) / abs(weights[path][side])
            for gate in (side, (side + 4) % 8):
                corrected[path][gate] = weights[path][gate] * scale
    return corrected


def section_delays(delay):
    """Delay of each gate's section in seconds, per path; centres and unused gates at zero."""
    delays = {path: [0.0] * 8 for path in PATHS}
    for path, (_, sides) in SECTIONS.items():
        for side in sides:
            for gate in (side, (side + 4) % 8):
                delays[path][gate] = delay[path][side]
    return delays


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [k for k in index if above[k + 1] == rising]
    return np.array([time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]) for k in index])


def edges(folder, level):
    """Delay of each gate's rise and fall through level behind the 50 % points of the LO phase that drives it."""
    names = ["000", "045", "090", "135", "180", "225", "270", "315"]
    data = dft.read_wrdata(folder / "edges.dat", ["time"] + [f"v(xbb.g{name})" for name in names])
    period = 1 / EDGE_LO
    time = data["time"]
    rise, fall = [], []
    for gate, name in enumerate(names):
        signal = data[f"v(xbb.g{name})"]
        for rising, delays in ((True, rise), (False, fall)):
            # each gate follows its own phase, which falls half a period after it rises
            edge = gate * period / 8 + LO_EDGE / 2 + (0.0 if rising else period / 2)
            times = crossings(time, signal, level, rising)
            times = times[times > 2 * period]
            if len(times) < 2:
                raise DataError(f"edges.dat: gate {name} has fewer than two settled {'rising' if rising else 'falling'} edges")
            delays.append(float(np.mean((times - edge) % period)))
    return {"rise": rise, "fall": fall}


# transistors

def chain(folder):
    data = dft.read_wrdata(folder / "chain.dat", ["time", "v(rf_in)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
    start, f_if = CHAIN["settle"], CHAIN["f_if"]
    found = tone_gains(data, [(CHAIN["f_rf"], f_if)], CHAIN["f_lo"], start, start + 1 / f_if, CHAIN["emf"])
    return {path: db(found[path][0]) for path in PATHS}


# the model

def write_parameters(folder, front, base, gates, sections):
    def array(values):
        return "'{" + ", ".join(f"{value:.9g}" for value in values) + "}"

    lines = [
        f"// written by felhr.model at corner {os.environ.get('SIGNOFF_CORNER', '?')}",
        f"localparam real STEP_PS = {STEP_PS};",
        f"localparam real FRONTEND_GAIN = {front['gain']:.9g};",
        f"localparam real FRONTEND_F0_HZ = {front['f0']:.9g};",
        f"localparam real FRONTEND_Q = {front['q']:.9g};",
        f"localparam real SOURCE_OHM = {front['source_ohm']:.9g};",
        f"localparam real SOURCE_POLE_HZ = {front['source_pole']:.9g};",
        f"localparam real FRONTEND_CUBIC = {front['cubic']:.9g};",
        f"localparam real TIA_GAIN_I = {base['gain']['i']:.9g};",
        f"localparam real TIA_GAIN_Q = {base['gain']['q']:.9g};",
        f"localparam real TIA_POLE_I_HZ = {base['pole']['i']:.9g};",
        f"localparam real TIA_POLE_Q_HZ = {base['pole']['q']:.9g};",
        f"localparam real TIA_CUBIC_I = {base['cubic']['i']:.9g};",
        f"localparam real TIA_CUBIC_Q = {base['cubic']['q']:.9g};",
        f"real WEIGHT_I [0:7] = {array(sections['weights']['i'])};",
        f"real WEIGHT_Q [0:7] = {array(sections['weights']['q'])};",
        f"real DELAY_I_PS [0:7] = {array(value * 1e12 for value in sections['delays']['i'])};",
        f"real DELAY_Q_PS [0:7] = {array(value * 1e12 for value in sections['delays']['q'])};",
        f"real GATE_RISE_PS [0:7] = {array(value * 1e12 for value in gates['rise'])};",
        f"real GATE_FALL_PS [0:7] = {array(value * 1e12 for value in gates['fall'])};",
    ]
    (folder / "felhr_rx_params.svh").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "felhr_rx.vvp"),
               str(ROOT / "model/felhr_rx.sv"), str(ROOT / "model/felhr_rx_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog: {result.stderr.strip()[:400]}")


def run_model(folder, name, f_lo, tones, bins, window_ns, settle_ns=60.0):
    arguments = [f"+flo={f_lo:.9g}", f"+settle={settle_ns}", f"+window={window_ns:.9g}"]
    for index, (frequency, amplitude) in enumerate(tones, start=1):
        arguments += [f"+f{index}={frequency:.9g}", f"+a{index}={amplitude:.9g}"]
    arguments += [f"+bin{index}={frequency:.9g}" for index, frequency in enumerate(bins)]
    log = folder / f"model_{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["vvp", "-n", str(folder / "felhr_rx.vvp"), *arguments], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    values = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if words[:1] == ["bin"] and len(words) == 9:
            index = int(words[1])
            values["i", index] = complex(float(words[4]), float(words[5]))
            values["q", index] = complex(float(words[7]), float(words[8]))
    if result.returncode != 0 or len(values) != 2 * len(bins):
        raise BenchError(f"model run {name}: exit {result.returncode}, {len(values)} of {2 * len(bins)} values; see {log}")
    return values


def model_figures(folder, chain_gain, pad_share):
    figures = []
    amplitude = 1e-3
    f_if = CHAIN["f_rf"] - CHAIN["f_lo"]
    gain = run_model(folder, "gain", CHAIN["f_lo"], [(CHAIN["f_rf"], amplitude)], [f_if], 1e9 / f_if)
    model_gain = {path: db(gain[path, 0] / amplitude) for path in PATHS}

    # tones at rf_in for MODEL_DBM available each; IM3 at 2 and 5 MHz, tones at 3 and 4 MHz
    tone = dbm_to_emf(MODEL_DBM) * pad_share
    bins = [2 * TONES[0] - TONES[1] - LO_MAIN, TONES[0] - LO_MAIN, TONES[1] - LO_MAIN, 2 * TONES[1] - TONES[0] - LO_MAIN]
    two = run_model(folder, "two_tone", LO_MAIN, [(TONES[0], tone), (TONES[1], tone)], bins, 1000.0)
    iip3 = {}
    for path in PATHS:
        low = MODEL_DBM + db(two[path, 1] / two[path, 0]) / 2
        high = MODEL_DBM + db(two[path, 2] / two[path, 3]) / 2
        iip3[path] = min(low, high)

    harmonic = {}
    for order in (1, 3, 5):
        run = run_model(folder, f"hr{order}", HR_LO, [(order * HR_LO + HR_IF, amplitude)], [HR_IF], 1e9 / HR_IF)
        for path in PATHS:
            harmonic[order, path] = run[path, 0]

    figures += [("iip3_dbm", iip3[path]) for path in PATHS]
    figures += [("gain_error_db", abs(model_gain[path] - chain_gain[path])) for path in PATHS]
    figures += [("model_gain_db", model_gain[path]) for path in PATHS]
    figures += [("transistor_gain_db", chain_gain[path]) for path in PATHS]
    figures += [("model_hr3_db", db(harmonic[1, path] / harmonic[3, path])) for path in PATHS]
    figures += [("model_hr5_db", db(harmonic[1, path] / harmonic[5, path])) for path in PATHS]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddlo = float(os.environ.get("SIGNOFF_VDDLO") or os.environ["SIGNOFF_VDD"])
    try:
        prepare(folder)
        for deck in DECKS:
            simulate(folder, deck)
        front = frontend(folder)
        base = baseband(folder, vddlo)
        core = mixer(folder, vddlo)
        front["source_ohm"], front["source_pole"] = source_impedance(
            front["loaded_over_open"], abs(base["weights"]["i"][SECTIONS["i"][0]]), front["open_frequency"])
        sections = {"weights": section_weights(base["weights"], core["ratio"]), "delays": section_delays(core["delay"])}
        gates = edges(folder, core["threshold"])
        chain_gain = chain(folder)
        write_parameters(folder, front, base, gates, sections)
        compile_model(folder)
        figures = model_figures(folder, chain_gain, front["pad_share"])
    except (BenchError, DataError, KeyError, OSError) as error:
        print(f"Error: felhr.model: {error}")
        return 1

    figures += [
        ("frontend_gain_db", db(front["gain"])), ("frontend_f0_ghz", front["f0"] / 1e9), ("frontend_q", front["q"]),
        ("frontend_rolloff_3_db", front["rolloff_db"][3]), ("frontend_rolloff_5_db", front["rolloff_db"][5]),
        ("source_ohm", front["source_ohm"]), ("source_pole_ghz", front["source_pole"] / 1e9),
        ("switch_threshold_v", core["threshold"]),
        ("frontend_cubic_per_v2", front["cubic"]), ("frontend_two_tone_im3_dbc", front["two_tone_im3_dbc"]),
        ("tia_gain_kohm", base["gain"]["i"] / 1e3), ("tia_gain_kohm", base["gain"]["q"] / 1e3),
        ("tia_pole_mhz", base["pole"]["i"] / 1e6), ("tia_pole_mhz", base["pole"]["q"] / 1e6),
        ("tia_cubic_per_v2", base["cubic"]["i"]), ("tia_cubic_per_v2", base["cubic"]["q"]),
        ("tia_fit_swing_v", base["swing"]["i"]), ("tia_fit_swing_v", base["swing"]["q"]),
        ("gate_rise_ps_mean", 1e12 * sum(gates["rise"]) / 8), ("gate_fall_ps_mean", 1e12 * sum(gates["fall"]) / 8),
    ]
    figures += [("section_delay_ps", 1e12 * value) for path in PATHS for value in core["delay"][path].values()]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
