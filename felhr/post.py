"""Figures of the felhr benches, read from the files each deck writes in its run folder.

python3 -m felhr.post BENCH [--dir FOLDER] prints 'name = number' lines for signoff.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import dft
from .dft import DataError, db, phase_deg, wrap_deg

BOLTZMANN = 1.380649e-23

# Stimulus of each bench, as set by the .param lines of its deck (tests/test_benches.py keeps the two equal).
CONV = {"f_if": 3e6, "settle": 40e-9, "emf": 6.325e-3, "runs": {"low": (1.0e9, 0.997e9), "high": (1.7e9, 1.697e9)}}
# hr3 runs two transients of two tones each; every tone is (RF, IF) and is named by the harmonic it rejects
HR = {"f_lo": 800e6, "settle": 60e-9, "window": 250e-9, "emf": 6.325e-3,
      "runs": {"fund": {3: (804e6, 4e6), 5: (792e6, 8e6)}, "harmonic": {3: (2404e6, 4e6), 5: (3992e6, 8e6)}}}
# a tone weaker than this share of the EMF at rf_in is taken as missing
RF_FLOOR = 0.01
S11_BAND = (0.8e9, 1.7e9)
BW_REFERENCE = 1e6
NF = {"f_rf": 1e9, "f_if": 3e6, "states": 8}
# design values at tt: bias reference and the whole vdd current (LNA, balun, two TIAs, bias)
STARTUP = {"band": 0.02, "floor": 0.5, "branch_share": 0.01, "design": {"iref": 50e-6, "ivdd": 14.6e-3}}
# wakeup: two clocks; a node is still moving if it drifts by more than a quarter of the band
# over the last 1.5 us
WAKEUP = {"clocks": (40e6, 16e6), "band": 0.02, "tail": 1.5e-6, "drift": 0.25,
          "marks": ("v(en)", "v(ready)", "v(bias_en)", "v(path_en)", "v(lo_en)")}
# make crossings only: vddlo with vdd and 2 us ahead of it
TOP_RAMP = {"leads": (0.0, 2e-6), "ramp": 1e-6, "clock": 40e6}
# make bwcheck only: two tones above a running LO, one 3 MHz cycle after the settling
BW_TRAN = {"f_lo": 0.997e9, "tones": (1.000e9, 1.009e9), "settle": 60e-9, "window": 1 / 3e6}
# make twotone only
TWOTONE = {"f_lo": 0.997e9, "tones": (1.0e9, 1.001e9), "settle": 60e-9, "window": 1e-6}
PATHS = ("i", "q")


# conv and hr3

def tone_gains(data, tones, f_lo, start, stop, emf):
    """Complex IF output over complex RF amplitude at rf_in, {path: [gain of each (RF, IF) tone]}.

    Every tone is fitted jointly with the LO's first five harmonics at rf_in, and every IF
    with the IFs' first three harmonics at the outputs.
    """
    time = data["time"]
    rf_frequencies = [f_rf for f_rf, _ in tones]
    rf = dft.tones(time, data["v(rf_in)"], rf_frequencies + [k * f_lo for k in range(1, 6)], start, stop)
    for f_rf, amplitude in zip(rf_frequencies, rf):
        if abs(amplitude) < RF_FLOOR * emf:
            raise DataError(f"no {f_rf / 1e6:g} MHz tone at rf_in ({abs(amplitude):.3g} V)")
    if_frequencies = sorted({k * f_if for _, f_if in tones for k in (1, 2, 3)})
    gains = {}
    for path in PATHS:
        output = data[f"v({path}_p)"] - data[f"v({path}_n)"]
        baseband = dict(zip(if_frequencies, dft.tones(time, output, if_frequencies, start, stop)))
        gains[path] = [baseband[f_if] / amplitude for (_, f_if), amplitude in zip(tones, rf)]
    return gains


def iq_figures(gains):
    """Q against I: phase (degrees, +90 for a tone above the LO) and gain difference (dB)."""
    return wrap_deg(phase_deg(gains["q"]) - phase_deg(gains["i"])), db(gains["q"]) - db(gains["i"])


def average_power(data, start):
    """Mean power drawn from both supplies after start, W: vdd plus vddlo, never their mean."""
    keep = data["time"] >= start
    time = data["time"][keep]
    total = 0.0
    for supply in ("sup", "suplo"):
        power = -data[f"v({supply})"][keep] * data[f"i(v{supply})"][keep]
        total += np.trapezoid(power, time) / (time[-1] - time[0])
    return total


def conv(folder):
    figures = []
    f_if = CONV["f_if"]
    for name, (f_rf, f_lo) in CONV["runs"].items():
        data = dft.read_wrdata(folder / f"conv_{name}.dat", ["time", "v(rf_in)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)",
                                                              "v(sup)", "i(vsup)", "v(suplo)", "i(vsuplo)"])
        start = CONV["settle"]
        found = tone_gains(data, [(f_rf, f_if)], f_lo, start, start + 1 / f_if, CONV["emf"])
        gains = {path: found[path][0] for path in PATHS}
        label = "gain_db" if name == "low" else "edge_gain_db"
        figures += [(label, db(gains[path])) for path in PATHS]
        phase, imbalance = iq_figures(gains)
        figures += [(f"{label[:-3]}_iq_phase_deg", phase), (f"{label[:-3]}_iq_imbalance_db", imbalance)]
        if name == "high":
            figures.append(("power_mw", average_power(data, start) * 1e3))
    return figures


def hr3(folder):
    gains = {}
    start = HR["settle"]
    for run, tones in HR["runs"].items():
        data = dft.read_wrdata(folder / f"hr3_{run}.dat", ["time", "v(rf_in)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
        found = tone_gains(data, list(tones.values()), HR["f_lo"], start, start + HR["window"], HR["emf"])
        for path in PATHS:
            for harmonic, gain in zip(tones, found[path]):
                gains[run, harmonic, path] = gain
    return hr_figures(gains)


def hr_figures(gains):
    """HR3 and HR5 of each path from its own gains, never a worst taken across paths."""
    figures = []
    for harmonic in (3, 5):
        figures += [(f"hr{harmonic}_db", db(gains["fund", harmonic, path] / gains["harmonic", harmonic, path]))
                    for path in PATHS]
    for harmonic in (3, 5):
        figures += [(f"hr{harmonic}_fund_gain_{path}_db", db(gains["fund", harmonic, path])) for path in PATHS]
    return figures


# twotone

def twotone(folder):
    """Each tone's available power, and per path the third-order products against the tones."""
    data = dft.read_wrdata(folder / "twotone.dat", ["time", "v(src)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
    low, high = TWOTONE["tones"]
    f_lo, start = TWOTONE["f_lo"], TWOTONE["settle"]
    stop = start + TWOTONE["window"]
    time = data["time"]
    emf = dft.tones(time, data["v(src)"], [low, high], start, stop)
    tone_dbm = 10 * math.log10(abs(emf[0]) ** 2 / (8 * 50) / 1e-3)
    figures = [("tone_dbm", tone_dbm)]
    products = {}
    for path in PATHS:
        output = data[f"v({path}_p)"] - data[f"v({path}_n)"]
        intermod_low, tone_low, tone_high, intermod_high = dft.tones(
            time, output, [2 * low - high - f_lo, low - f_lo, high - f_lo, 2 * high - low - f_lo], start, stop, step=1e-11)
        products[path] = (tone_low, tone_high, intermod_low, intermod_high)
    for path in PATHS:
        tone_low, tone_high, intermod_low, intermod_high = products[path]
        figures.append(("im3_dbc", db(max(abs(intermod_low / tone_low), abs(intermod_high / tone_high)))))
    for path in PATHS:
        tone_low, tone_high, intermod_low, intermod_high = products[path]
        figures.append(("tone_out_dbv", db(tone_low)))
        figures.append(("im3_out_dbv", db(max(abs(intermod_low), abs(intermod_high)))))
    for path in PATHS:
        tone_low, tone_high, intermod_low, intermod_high = products[path]
        figures.append(("iip3_dbm", tone_dbm + min(db(tone_low / intermod_low), db(tone_high / intermod_high)) / 2))
    return figures


# s11

def s11(folder):
    data = dft.read_wrdata(folder / "s11.dat", ["frequency", "v(rf_in)", "rf_p", "rf_n"])
    frequency = data["frequency"].real
    band = (frequency >= S11_BAND[0] * 0.999) & (frequency <= S11_BAND[1] * 1.001)
    if band.sum() < 2:
        raise DataError("s11.dat does not cover 0.8 to 1.7 GHz")
    # 1 V EMF behind 50 ohm: S11 = 2 v(rf_in) - 1
    reflection = 2 * data["v(rf_in)"][band] - 1
    figures = [("s11_db", max(20 * np.log10(np.abs(reflection))))]
    amplitude, phase = balance(data["rf_p"][band], data["rf_n"][band])
    figures += [("balun_amplitude_imbalance_db", amplitude), ("balun_phase_imbalance_deg", phase)]
    return figures


def balance(positive, negative):
    """Worst amplitude (dB) and phase (degrees from 180) imbalance of two outputs over a band."""
    amplitude = np.abs(20 * np.log10(np.abs(positive) / np.abs(negative)))
    phase = np.degrees(np.angle(positive / negative))
    error = np.abs(np.abs(phase) - 180)
    return float(amplitude.max()), float(error.max())


# bw

def corner_frequency(frequency, response, reference=BW_REFERENCE):
    """The -3 dB point against the response at the reference frequency, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(response))
    if not frequency[0] <= reference <= frequency[-1]:
        raise DataError("the sweep does not hold the reference frequency")
    target = np.interp(math.log10(reference), np.log10(frequency), level) - 3.0
    after = np.nonzero((frequency > reference) & (level < target))[0]
    if len(after) == 0:
        raise DataError("the response never falls 3 dB within the sweep")
    high = after[0]
    low = high - 1
    share = (level[low] - target) / (level[low] - level[high])
    return 10 ** (math.log10(frequency[low]) + share * (math.log10(frequency[high]) - math.log10(frequency[low])))


def bw(folder):
    data = dft.read_wrdata(folder / "bw.dat", ["frequency", "vi", "vq"])
    frequency = data["frequency"].real
    figures = [("bw_mhz", corner_frequency(frequency, data[f"v{path}"]) / 1e6) for path in PATHS]
    pole = dft.read_wrdata(folder / "rfcf.dat", ["rf", "cf"])
    figures.append(("rfcf_pole_mhz", 1 / (2 * math.pi * pole["rf"][-1].real * pole["cf"][-1].real) / 1e6))
    return figures


def bw_tran(folder):
    """Per path, the gain at each tone's IF and the fall from the lower IF to the higher."""
    data = dft.read_wrdata(folder / "bw_tran.dat", ["time", "v(rf_in)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
    low, high = BW_TRAN["tones"]
    f_lo, start = BW_TRAN["f_lo"], BW_TRAN["settle"]
    stop = start + BW_TRAN["window"]
    time = data["time"]
    rf = dft.tones(time, data["v(rf_in)"], [low, high, f_lo, 2 * f_lo, 3 * f_lo], start, stop)
    if min(abs(rf[0]), abs(rf[1])) == 0:
        raise DataError("no RF tone at rf_in")
    gains = {}
    for path in PATHS:
        output = data[f"v({path}_p)"] - data[f"v({path}_n)"]
        baseband = dft.tones(time, output, [low - f_lo, high - f_lo], start, stop)
        gains[path] = (baseband[0] / rf[0], baseband[1] / rf[1])
    figures = [("tran_gain_low_db", db(gains[path][0])) for path in PATHS]
    figures += [("tran_gain_high_db", db(gains[path][1])) for path in PATHS]
    figures += [("tran_fall_db", db(gains[path][0]) - db(gains[path][1])) for path in PATHS]
    return figures


# loops

def loop_gain(va1, vb1, iz1, va2, vb2, iz2):
    """Loop gain from a voltage (run 1) and a current (run 2) injection at one break.

    The probe is 'vz b a' with 'iz 0 b': a is the driving side, b the loaded side. Middlebrook's
    combination of the two is exact for a single loop.
    """
    voltage = -va1 / vb1
    current = iz2 / (1 - iz2)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity-gain crossing, degrees, with the crossing frequency.

    None where the loop gain never reaches one.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        return None
    worst = None
    for index in crossings:
        share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        at = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        if worst is None or margin < worst[0]:
            worst = (margin, at)
    return worst


# The TIA's differential loops run with the specified baseband load, with its 10 kohm alone
# and with the outputs open, the common-mode loops with the first two; each path prints its
# margin for every load, and the row judges the worst.
LOOPS = {"lna": ["lna"],
         "tia": ["tia_i_dm", "tia_q_dm", "tia_i_dm_noload", "tia_q_dm_noload", "tia_i_dm_open", "tia_q_dm_open"],
         "cmfb": ["tia_i_cm", "tia_q_cm", "tia_i_cm_noload", "tia_q_cm_noload"]}


def loops(folder):
    figures = []
    for figure, names in LOOPS.items():
        for name in names:
            voltage = dft.read_wrdata(folder / f"loop_{name}_v.dat", ["frequency", "va", "vb", "iz"])
            current = dft.read_wrdata(folder / f"loop_{name}_i.dat", ["frequency", "va", "vb", "iz"])
            if not np.allclose(voltage["frequency"], current["frequency"]):
                raise DataError(f"loop {name}: the two injections were swept over different frequencies")
            gain = loop_gain(voltage["va"], voltage["vb"], voltage["iz"], current["va"], current["vb"], current["iz"])
            found = phase_margin(voltage["frequency"].real, gain)
            if found is None:
                raise DataError(f"loop {name}: the loop gain never reaches one, so it has no phase margin to print")
            figures.append((f"{figure}_pm_deg", found[0]))
            if name != figure:
                figures.append((f"{name}_pm_deg", found[0]))
            figures.append((f"{name}_crossover_mhz", found[1] / 1e6))
            figures.append((f"{name}_dc_gain_db", db(gain[0])))
    return figures


# nf

def group_noise(raw, groups):
    """Output noise power density (V^2/Hz) of each group of devices, by instance path.

    groups maps a group name to the instance-name prefixes it takes, such as 'xdut.xcore.xlna.';
    a device falls in the first group that matches.
    """
    totals = dict.fromkeys(groups, 0.0)
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if " " not in name and any(other.startswith(name + "_") for other in names)]
    for name in devices:
        path = name[len("onoise_"):]
        path = path.split(".", 1)[1] if path[:2] in ("n.", "r.", "c.") else path
        for group, prefixes in groups.items():
            if any(path.lower().startswith(prefix) for prefix in prefixes):
                totals[group] += float(raw[name][0]) ** 2
                break
    totals["total"] = float(raw["onoise_spectrum"][0]) ** 2
    return totals


def fundamental(states):
    """Conversion factor of an eight-state staircase at the LO's fundamental."""
    count = len(states)
    weights = np.exp(-2j * np.pi * np.arange(count) / count)
    return abs(np.sum(np.asarray(states) * weights)) * math.sin(math.pi / count) / math.pi


RF_GROUPS = {"source": ["rsrc"], "lna": ["xdut.xcore.xlna."], "balun": ["xdut.xcore.xbal."], "bias": ["xdut.xcore.xbias."]}


def nf(folder):
    rf = group_noise(dft.read_raw_ascii(folder / "nf_rf.raw"), RF_GROUPS)
    if rf["source"] <= 0:
        raise DataError("nf_rf.raw has no noise from the source resistor rsrc")
    figures = []
    states = [dft.read_wrdata(folder / f"nf_state{state}.dat", ["frequency", "vi", "vq", "vd"]) for state in range(NF["states"])]
    divider = abs(states[0]["vd"][0])
    for path in PATHS:
        base = group_noise(dft.read_raw_ascii(folder / f"nf_bb_{path}.raw"),
                           {"mixer": ["xbb.xmix."], "tia": [f"xbb.xtia_{path}.", "xbias."]})
        conversion = fundamental([state[f"v{path}"][0] for state in states])
        # the source's noise EMF at the balun output, in both sidebands, through the conversion factor
        source_out = 2 * conversion ** 2 * rf["source"] / divider ** 2
        shares = {"lna": rf["lna"] / rf["source"], "balun": rf["balun"] / rf["source"], "bias": rf["bias"] / rf["source"],
                  "mixer": base["mixer"] / source_out, "tia": base["tia"] / source_out}
        factor = 1 + sum(shares.values())
        figures.append(("nf_db", 10 * math.log10(factor)))
        figures += [(f"nf_{path}_share_{name}", share / factor) for name, share in shares.items()]
    return figures


# startup

def settle_time(time, signal, final, band):
    """The last time the signal lies outside final +- band * |final|, s; zero if never."""
    outside = np.nonzero(np.abs(np.asarray(signal) - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return float(time[min(last + 1, len(time) - 1)])


def startup(folder):
    data = dft.read_wrdata(folder / "startup.dat", ["time"])
    live = dft.read_wrdata(folder / "startup_op.dat")
    design = STARTUP["design"]
    time = data["time"]
    figures, ready, ok = [], 0.0, True
    reference = abs(live["iref"][-1].real)
    branch = abs(data["istart"][-1])
    figures.append(("startup_branch_share_pct", 100 * branch / reference))
    if branch > STARTUP["branch_share"] * reference:
        ok = False
    for name in [key for key in data if key not in ("time", "istart")]:
        final = live[name][-1].real
        if name in design and abs(data[name][-1]) < STARTUP["floor"] * design[name]:
            figures.append((f"startup_low_{name}", data[name][-1]))
            ok = False
        ready = max(ready, settle_time(time, data[name], final, STARTUP["band"]))
    if ok:
        figures.append(("ready_us", ready * 1e6))
    return figures


# wakeup

def rising_edge(time, signal, level, after=0.0):
    """First time after 'after' that the signal rises through level, interpolated, s."""
    signal = np.asarray(signal)
    below = signal < level
    for index in np.nonzero(below[:-1] & ~below[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing > after:
            return float(crossing)
    return None


def running_mean(time, signal, window):
    """Mean of the signal over the window that ends at each sample (from the start while shorter)."""
    time, signal = np.asarray(time), np.asarray(signal)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    start = np.maximum(time - window, time[0])
    area_start = np.interp(start, time, area)
    span = time - start
    mean = np.array(signal, dtype=float)
    mean[span > 0] = (area - area_start)[span > 0] / span[span > 0]
    return mean


def last_settled(time, nodes, start, label):
    """Latest time at which a node enters its 2 % band about its final value, and that node.

    A node that still drifts by over a quarter of the band in the last 1.5 us has no final
    value yet, which is an error.
    """
    tail = time >= time[-1] - WAKEUP["tail"]
    settled, last = start, None
    for node, signal in nodes.items():
        final = signal[-1]
        drift = np.max(np.abs(signal[tail] - final))
        if drift > WAKEUP["drift"] * WAKEUP["band"] * abs(final):
            raise DataError(f"{label}: {node} still moves by {drift:.3g} at the end")
        node_settled = settle_time(time, signal, final, WAKEUP["band"])
        if node_settled > settled:
            settled, last = node_settled, node
    return settled, last


def wakeup(folder, top=False):
    """wakeup, and with top wakeup_top: the whole top, whose vdd current also feeds the
    sequencer's clock edges and is averaged over one clock cycle."""
    figures = []
    for clock in WAKEUP["clocks"]:
        name = f"{clock / 1e6:g}"
        label = f"wakeup at {name} MHz"
        data = dft.read_wrdata(folder / f"wakeup_{name}.dat", ["time", *WAKEUP["marks"], "ivdd"])
        time = data["time"]
        supply = data["v(en)"].max()
        en = rising_edge(time, data["v(en)"], supply / 2) if supply > 0 else None
        if en is None:
            raise DataError(f"{label}: en never rises")
        ready = rising_edge(time, data["v(ready)"], supply / 2, after=en)
        if ready is None:
            raise DataError(f"{label}: ready never rises")
        nodes = {key: value for key, value in data.items() if key not in ("time", *WAKEUP["marks"])}
        if top:
            nodes["ivdd"] = running_mean(time, nodes["ivdd"], 1 / clock)
        settled, last = last_settled(time, nodes, en, label)
        figures += [("wake_us", (ready - en) * 1e6), ("settle_us", (settled - en) * 1e6),
                    ("ready_margin_us", (ready - settled) * 1e6),
                    (f"wake_clk{name}_us", (ready - en) * 1e6), (f"ready_margin_clk{name}_us", (ready - settled) * 1e6)]
        if last:
            print(f"{label}: {last} settles last", file=sys.stderr)
    return figures


def wakeup_top(folder):
    return wakeup(folder, top=True)


def top_ramp(folder):
    """make crossings only: the whole top from a supply ramp, vddlo with vdd and 2 us ahead."""
    figures = []
    for lead in TOP_RAMP["leads"]:
        label = f"top_ramp with vddlo {lead * 1e6:g} us ahead"
        data = dft.read_wrdata(folder / f"top_ramp_{lead * 1e6:g}.dat", ["time", "v(rst_n)", "v(ready)", "v(vdd)", "ivdd", "ivddlo"])
        time = data["time"]
        supply = data["v(vdd)"][-1]
        release = rising_edge(time, data["v(rst_n)"], supply / 2)
        if release is None:
            raise DataError(f"{label}: rst_n never rises")
        early = time < release
        if np.any(data["v(ready)"][early] > supply / 2):
            figures.append((f"ramp_lead{lead * 1e6:g}_ready_before_reset", 1))
        ready = rising_edge(time, data["v(ready)"], supply / 2, after=release)
        if ready is None:
            raise DataError(f"{label}: ready never rises")
        nodes = {key: value for key, value in data.items() if key not in ("time", "v(rst_n)", "v(ready)", "v(vdd)", "ivddlo")}
        nodes["ivdd"] = running_mean(time, nodes["ivdd"], 1 / TOP_RAMP["clock"])
        settled, last = last_settled(time, nodes, release, label)
        tag = f"ramp_lead{lead * 1e6:g}"
        figures += [(f"{tag}_wake_us", (ready - release) * 1e6), (f"{tag}_ready_margin_us", (ready - settled) * 1e6)]
        if lead > 0:
            window = (time >= TOP_RAMP["ramp"]) & (time <= lead)
            if np.count_nonzero(window) < 2:
                raise DataError(f"{label}: no samples while only vddlo is up")
            span, samples = time[window], data["ivddlo"][window]
            current = np.sum(np.diff(span) * (samples[1:] + samples[:-1]) / 2) / (span[-1] - span[0])
            figures.append((f"{tag}_ivddlo_alone_ua", current * 1e6))
        if last:
            print(f"{label}: {last} settles last", file=sys.stderr)
    return figures


BENCHES = {"conv": conv, "hr3": hr3, "s11": s11, "bw": bw, "loops": loops, "nf": nf, "startup": startup, "wakeup": wakeup, "wakeup_top": wakeup_top, "top_ramp": top_ramp,
           "bw_tran": bw_tran, "twotone": twotone}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one felhr bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except (DataError, KeyError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        print(f"Error: felhr.post {args.bench}: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
