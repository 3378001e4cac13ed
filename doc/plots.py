"""The datasheet's plots and its table of rows, from one signoff run and from make mismatch.

python3 doc/plots.py --run build/signoff/felhr --core build/signoff/mixer_core --mismatch build/mismatch --label "CI run at 1234abc"
(or --mismatch-notes doc/notes.rst in place of --mismatch, when make mismatch's folder is gone: the seeds at
ss_cold, ss_hot and ff_cold are then read from the design notes' table Mismatch at three corners, worse of I and Q)
writes doc/gain_band.png, doc/s11.png, doc/hr3.png (HR3 and HR5), doc/baseband.png, and doc/datasheet_rows.rst,
doc/datasheet_model.rst and doc/datasheet_pending.rst, which the datasheet includes. The pending list is the
working tree's signoff/pending, or with --pending COMMIT the one committed there, and its header names which.
The gain curve comes from the model, with the parameters that the model bench wrote at each corner.
"""

import argparse
import math
import subprocess
import sys
import tempfile
import tomllib
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from felhr import dft, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND = np.linspace(0.8e9, 1.7e9, 10)
IF = 3e6


def figure(title, label):
    fig, axis = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig, axis


def save(fig, path, text):
    fig.tight_layout()
    fig.savefig(path, metadata={"Comment": text})
    plt.close(fig)


def model_gain(params, frequencies):
    """Conversion gain (dB, I then Q) of the model at each RF frequency, the LO 3 MHz below."""
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "felhr_rx_params.svh").write_text(params.read_text())
        binary = work / "felhr_rx.vvp"
        subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(binary),
                        str(ROOT / "model/felhr_rx.sv"), str(ROOT / "model/felhr_rx_tb.sv")], check=True)
        gains = []
        for frequency in frequencies:
            result = subprocess.run(["vvp", "-n", str(binary), f"+f1={frequency:.9g}", "+a1=1e-3",
                                     f"+flo={frequency - IF:.9g}", f"+window={1e9 / IF:.9g}", f"+bin0={IF:.9g}"],
                                    capture_output=True, text=True, check=True)
            words = next(line for line in result.stdout.splitlines() if line.startswith("bin 0")).split()
            gains.append((20 * math.log10(abs(complex(float(words[4]), float(words[5]))) / 1e-3),
                          20 * math.log10(abs(complex(float(words[7]), float(words[8]))) / 1e-3)))
    return np.array(gains)


def gain_band(run, label, out):
    fig, axis = figure("Conversion gain, model (lines) and transistors (points)", label)
    for corner, colour in (("tt", "C0"), ("ss_cold", "C3")):
        params = run / f"spec/model/{corner}/felhr_rx_params.svh"
        gains = model_gain(params, BAND)
        axis.plot(BAND / 1e9, gains[:, 0], colour, label=f"model {corner}, I")
        axis.plot(BAND / 1e9, gains[:, 1], colour, linestyle="--", label=f"model {corner}, Q")
        figures = dict()
        for name, value in post.conv(run / f"spec/conv/{corner}"):
            figures.setdefault(name, value)
        axis.plot([1.0, 1.7], [figures["gain_db"], figures["edge_gain_db"]], "o", color=colour,
                  label=f"transistors {corner}, I")
    axis.axhline(18, color="0.5", linewidth=0.8)
    axis.set_xlabel("RF frequency, GHz (LO 3 MHz below)")
    axis.set_ylabel("dB")
    axis.legend(fontsize=6)
    save(fig, out / "gain_band.png", f"felhr conversion gain, doc/plots.py, {label}")


def s11(run, label, out):
    fig, axis = figure("Input return loss", label)
    for corner in CORNERS:
        data = dft.read_wrdata(run / f"spec/s11/{corner}/s11.dat", ["frequency", "v(rf_in)"])
        frequency = data["frequency"].real
        axis.plot(frequency / 1e9, 20 * np.log10(np.abs(2 * data["v(rf_in)"] - 1)), label=corner)
    axis.axhline(-8, color="0.5", linewidth=0.8)
    axis.axvspan(0.8, 1.7, color="0.9")
    axis.set_xlabel("GHz")
    axis.set_ylabel("S11, dB")
    axis.legend(fontsize=7)
    save(fig, out / "s11.png", f"felhr S11, doc/plots.py, {label}")


def hr_values(folder):
    """{"hr3_db": [I, Q], "hr5_db": [I, Q]} of one hr3 run, empty where the run left no records."""
    if not (folder / "hr3_harmonic.dat").is_file():
        return {}
    values = {}
    for name, value in post.hr3(folder):
        values.setdefault(name, []).append(value)
    return values


def notes_mismatch(notes):
    """{"hr3_db": corner -> ten seeds, "hr5_db": ...} (worse of I and Q) from the first table under Mismatch at three corners."""
    lines = notes.read_text().splitlines()
    start = lines.index("Mismatch at three corners")
    seeds = {"hr3_db": {}, "hr5_db": {}}
    name = "hr3_db"
    rules = 0
    for line in lines[start + 1:]:
        if line and not line.startswith(" "):
            break
        words = line.split()
        if words and words[0].startswith("==="):
            rules += 1
            if rules == 3:
                break
            continue
        if words in (["HR3"], ["HR5"]):
            name = words[0].lower() + "_db"
        elif words and words[0] in CORNERS:
            numbers = [float(word) for word in words[1:]]
            if len(numbers) != 11:
                raise SystemExit(f"plots.py: cannot read the mismatch row {line!r} in {notes}")
            seeds[name][words[0]] = numbers[1:]
    if not seeds["hr3_db"]:
        raise SystemExit(f"plots.py: no mismatch rows under 'Mismatch at three corners' in {notes}")
    return seeds


def hr3(run, mismatch, label, out, notes=None):
    fig, axes = plt.subplots(1, 2, figsize=(7.4, 3.4), dpi=110, sharey=True)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    for axis, name, title in zip(axes, ("hr3_db", "hr5_db"), ("HR3", "HR5")):
        axis.set_title(f"{title} over corners and mismatch seeds (I and Q)", fontsize=9)
        axis.grid(True, alpha=0.3)
        for position, corner in enumerate(CORNERS):
            if notes is not None:
                for seed, value in enumerate(notes[name].get(corner, []), start=1):
                    axis.plot([position + 0.04 * (seed - 5)], [value], "x", color="C1", markersize=4)
            for source in (run, mismatch):
                if source is None:
                    continue
                folder = source / f"spec/hr3/{corner}"
                nominal = hr_values(folder).get(name, []) if folder.is_dir() else []
                axis.plot([position] * len(nominal), nominal, "s", color="k", markersize=4)
                for seed in range(1, 11):
                    folder = source / f"spec/hr3/{corner}_sample_{seed}"
                    if folder.is_dir():
                        values = hr_values(folder).get(name, [])
                        axis.plot([position + 0.04 * (seed - 5)] * len(values), values, ".", color="C0")
        axis.axhline(34, color="0.5", linewidth=0.8)
        axis.axhline(45, color="0.5", linewidth=0.8, linestyle=":")
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axes[0].set_ylabel("dB (squares nominal, dots seeds)" if notes is None else
                       "dB (squares nominal, dots seeds,\ncrosses seeds from the design notes)", fontsize=8)
    save(fig, out / "hr3.png", f"felhr HR3 and HR5, doc/plots.py, {label}")


def baseband(run, label, out):
    fig, axis = figure("Baseband response, mixer and TIA, switches in state 0", label)
    for corner in CORNERS:
        data = dft.read_wrdata(run / f"spec/bw/{corner}/bw.dat", ["frequency", "vi"])
        frequency = data["frequency"].real
        level = 20 * np.log10(np.abs(data["vi"]))
        axis.semilogx(frequency / 1e6, level - np.interp(1e6, frequency, level), label=corner)
    axis.axhline(-3, color="0.5", linewidth=0.8)
    axis.set_xlim(0.1, 1000)
    axis.set_ylim(-30, 5)
    axis.set_xlabel("MHz")
    axis.set_ylabel("dB against 1 MHz")
    axis.legend(fontsize=7)
    save(fig, out / "baseband.png", f"felhr baseband response, doc/plots.py, {label}")


def read_values(path):
    """values.csv of a signoff run: row -> column -> figures, seeds gathered under "tt seeds"."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split("_sample_")[0] + (" seeds" if "_sample_" in record["where"] else "")
            values.setdefault(record["row"], {}).setdefault(where, []).append(float(record["value"]))
    return values


def source_of(figure):
    if figure.startswith("model."):
        return "model, fitted at that corner on transistors with the extracted core"
    if figure.startswith("core."):
        return "extracted core alone"
    return "transistors with the extracted core"


def rows_table(run, core, label, out):
    """Worst figure of every row at each corner, as an RST table."""
    rows = [(row, read_values(run / "spec/values.csv")) for row in
            tomllib.loads((ROOT / "signoff/felhr.limits.toml").read_text())["spec"]]
    if core is not None:
        rows += [(row, read_values(core / "spec/values.csv")) for row in
                 tomllib.loads((ROOT / "signoff/mixer_core.toml").read_text())["spec"]]
    columns = list(CORNERS) + ["tt seeds"]
    lines = [f".. Generated by doc/plots.py from the {label}; do not edit.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {column}" for column in columns] + ["     - Source"]
    for row, values in rows:
        name = row["name"]
        bound = "at least" if "min" in row else "at most"
        limit = f"{bound} {row.get('min', row.get('max'))} {row.get('unit', '')}".strip()
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for column in columns:
            found = values.get(name, {}).get(column)
            cells.append(f"{(min(found) if 'min' in row else max(found)):.4g}" if found else "")
        source = source_of(row["figure"]) if values.get(name) else "not run"
        lines += [f"   * - {name}", f"     - {limit}"] + [f"     - {cell}" for cell in cells] + [f"     - {source}"]
    (out / "datasheet_rows.rst").write_text("\n".join(lines) + "\n")


MODEL_PARAMETERS = (
    ("FRONTEND_GAIN", "V/V", "LNA with balun, differential balun output over the rf_in pin, the rolloff fit's low-frequency gain"),
    ("FRONTEND_F0_HZ", "Hz", "the front end's second-order rolloff, fitted over 0.8 to 4 GHz"),
    ("FRONTEND_Q", "", "quality factor of that rolloff"),
    ("SOURCE_OHM", "ohm", "impedance at the balun output that the mixer load sees at 0.8 GHz, from one section opened"),
    ("FRONTEND_CUBIC", "1/V^2", "cubic term on the rf_in voltage, from two tones at 1.0 and 1.05 GHz"),
    ("TIA_GAIN_I", "ohm", "I TIA transimpedance, output over the mixer current, switches in state 0"),
    ("TIA_GAIN_Q", "ohm", "Q TIA, as TIA_GAIN_I"),
    ("TIA_POLE_I_HZ", "Hz", "I TIA pole, from the .ac with the switches in state 0"),
    ("TIA_POLE_Q_HZ", "Hz", "Q TIA pole"),
    ("TIA_CUBIC_I", "1/V^2", "I TIA cubic term on its output, from a 1 MHz transient"),
    ("TIA_CUBIC_Q", "1/V^2", "Q TIA cubic term on its output"),
    ("WEIGHT_I", "S", "I mixer current over the balun's differential drive with gate p alone on (.ac)"),
    ("WEIGHT_Q", "S", "Q mixer current with gate p alone on"),
    ("DELAY_I_PS", "ps", "delay of the I section on gate p behind its centre, from the core at 2.4 and 4 GHz"),
    ("DELAY_Q_PS", "ps", "delay of the Q section on gate p"),
    ("GATE_RISE_PS", "ps", "delay from an LO edge to gate p rising through the switch threshold"),
    ("GATE_FALL_PS", "ps", "delay from an LO edge to gate p falling through the switch threshold"),
)


def read_parameters(path):
    """The model's parameters from one felhr_rx_params.svh: scalars, and arrays as lists."""
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip().rstrip(";")
        if "=" not in line or line.startswith("//"):
            continue
        left, right = (part.strip() for part in line.split("=", 1))
        name = left.split()[-1] if "[" not in left else left.split()[-2]
        if right.startswith("'{"):
            found[name] = [float(word) for word in right[2:-1].split(",")]
        else:
            found[name] = float(right)
    return found


def model_table(run, label, out):
    """The model's parameters as the model bench fitted them at each corner."""
    parameters = {corner: read_parameters(run / f"spec/model/{corner}/felhr_rx_params.svh") for corner in CORNERS}
    lines = [f".. Generated by doc/plots.py from the {label}; do not edit.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Unit", "     - Meaning"] + [f"     - {corner}" for corner in CORNERS]
    for name, unit, meaning in MODEL_PARAMETERS:
        cells = []
        for corner in CORNERS:
            value = parameters[corner][name]
            if isinstance(value, list):
                if name.startswith("WEIGHT"):
                    side, centre = max(abs(v) for v in value[1::2]), max(abs(v) for v in value[0::2])
                    cells.append(f"centre {centre:.4g}, centre/side {centre / side:.5f}")
                else:
                    cells.append(f"{min(value):.1f} to {max(value):.1f}")
            else:
                cells.append(f"{value:.4g}")
        lines += [f"   * - {name}", f"     - {unit}", f"     - {meaning}"] + [f"     - {cell}" for cell in cells]
    (out / "datasheet_model.rst").write_text("\n".join(lines) + "\n")


def printed(path, names):
    """{name: [values in the order printed]} of the 'name = number' lines of a log."""
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names:
            found.setdefault(name.strip(), []).append(float(value))
    return found


def hr_model_table(run, label, out):
    """The model's HR3 and HR5 beside the transistors' at each corner, I and Q."""
    lines = [f".. Generated by doc/plots.py from the {label}; do not edit.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - HR3, transistors", "     - HR3, model", "     - HR5, transistors", "     - HR5, model"]
    for corner in CORNERS:
        transistors = hr_values(run / f"spec/hr3/{corner}")
        model = printed(run / f"spec/model/{corner}/command.log", ("model_hr3_db", "model_hr5_db"))
        cells = []
        for order in (3, 5):
            for values in (transistors.get(f"hr{order}_db"), model.get(f"model_hr{order}_db")):
                if not values or len(values) != 2:
                    raise SystemExit(f"{run}: no HR{order} of I and Q at {corner}")
                cells.append(f"{values[0]:.2f} / {values[1]:.2f}")
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    (out / "datasheet_hr_model.rst").write_text("\n".join(lines) + "\n")


def git(*args):
    done = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def read_pending(commit=None):
    """The text of signoff/pending and the name of where it was read.

    Without a commit the working tree's file is read. It is named by the commit that last
    changed it, or, when it differs from HEAD, by HEAD and the file's own blob hash.
    """
    if commit:
        revision = git("rev-parse", "--short", f"{commit}^{{commit}}").strip()
        last = git("log", "-1", "--format=%h", revision, "--", "signoff/pending").strip()
        return git("show", f"{revision}:signoff/pending"), f"signoff/pending at commit {revision} (last changed in {last})"
    text = (ROOT / "signoff/pending").read_text()
    head = git("rev-parse", "--short", "HEAD").strip()
    if git("status", "--porcelain", "--", "signoff/pending").strip():
        blob = git("hash-object", "signoff/pending").strip()[:10]
        return text, f"signoff/pending edited on commit {head} and not yet committed (blob {blob})"
    last = git("log", "-1", "--format=%h", "HEAD", "--", "signoff/pending").strip()
    return text, f"signoff/pending at commit {head} (last changed in {last})"


def pending_list(label, out, commit=None):
    """signoff/pending as a bullet list, so the datasheet states every open item."""
    text, source = read_pending(commit)
    lines = [f".. Generated by doc/plots.py from {source}, beside the {label}; do not edit.", ""]
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"- ``{key}``: {reason.strip()}")
    (out / "datasheet_pending.rst").write_text("\n".join(lines) + "\n")


def wakeup(run, label, out, corner="ss_cold"):
    """en, the enables and ready of one wakeup run at 40 MHz, with the nodes that settle last."""
    data = dft.read_wrdata(run / f"spec/wakeup/{corner}/wakeup_40.dat")
    time = data["time"] * 1e6
    fig, (logic, analog) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    fig.suptitle(f"Wake-up at {corner}, enables on the sequencer's counts at 40 MHz", fontsize=10)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    for offset, name in enumerate(("v(en)", "v(bias_en)", "v(path_en)", "v(lo_en)", "v(ready)")):
        level = data[name] / max(data[name].max(), 1e-9)
        logic.plot(time, 1.5 * (4 - offset) + level, linewidth=1)
        logic.text(time[-1], 1.5 * (4 - offset) + 0.3, name[2:-1], fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_ylabel("logic", fontsize=8)
    for name in ("ivdd", "lna_gate", "lna_od", "balun_drain_cs", "cm_i"):
        signal = data[name]
        analog.plot(time, signal / signal[-1], linewidth=1, label=name)
    analog.axhspan(0.98, 1.02, color="0.85")
    analog.set_ylim(0, 1.3)
    analog.set_xlabel("us")
    analog.set_ylabel("over its live value", fontsize=8)
    analog.legend(fontsize=6, ncol=3, loc="lower right")
    save(fig, out / "wakeup.png", f"felhr wake-up, doc/plots.py, {label}")


POWER_DOWN_ROWS = ("pd", "pd_lo", "pd_corners", "wakeup", "wakeup_order", "logic",
                   "ctrl_setup_slow", "ctrl_hold_slow", "ctrl_setup_fast", "ctrl_hold_fast", "ctrl_drc", "ctrl_unrouted")


def power_down_table(run, label, out):
    """The power-down mode's own rows at each corner: every value the run printed for them."""
    values = read_values(run / "spec/values.csv")
    rows = {row["name"]: row for config in ("signoff/felhr.limits.toml", "signoff/felhr.toml")
            for row in tomllib.loads((ROOT / config).read_text())["spec"]}
    records = []
    for name in POWER_DOWN_ROWS:
        row = rows[name]
        limit = (f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}") + f" {row.get('unit', '')}".rstrip()
        found = values.get(name, {})
        if not found:
            raise SystemExit(f"plots: {run} has no values of row {name}")
        for corner, numbers in found.items():
            records.append((name, limit, corner, ", ".join(f"{number:.4g}" for number in numbers)))
            name, limit = "", ""
    header = ("Row", "Limit", "Corner", "Values")
    widths = [max(len(record[column]) for record in records + [header]) for column in range(4)]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. Generated by doc/plots.py from {label}; do not edit.", "", rule,
             "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(record, widths)).rstrip() for record in records]
    lines.append(rule)
    (out / "datasheet_power_down.rst").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots.")
    parser.add_argument("--run", type=Path, required=True, help="out folder of a signoff run of signoff/felhr.toml")
    parser.add_argument("--core", type=Path, help="out folder of a signoff run of signoff/mixer_core.toml")
    parser.add_argument("--mismatch", type=Path, help="out folder of make mismatch")
    parser.add_argument("--mismatch-notes", type=Path,
                        help="design notes whose table Mismatch at three corners stands in for --mismatch")
    parser.add_argument("--label", required=True, help="the run named on each plot")
    parser.add_argument("--pending", metavar="COMMIT",
                        help="list signoff/pending as committed here, such as the run's own commit (default: the working tree's)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    rows_table(args.run, args.core, args.label, args.out)
    model_table(args.run, args.label, args.out)
    hr_model_table(args.run, args.label, args.out)
    pending_list(args.label, args.out, args.pending)
    gain_band(args.run, args.label, args.out)
    s11(args.run, args.label, args.out)
    notes = notes_mismatch(args.mismatch_notes) if args.mismatch_notes else None
    hr3(args.run, args.mismatch, args.label, args.out, notes)
    baseband(args.run, args.label, args.out)
    wakeup(args.run, args.label, args.out)
    power_down_table(args.run, args.label, args.out)


if __name__ == "__main__":
    main()
