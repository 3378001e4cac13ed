"""The logic bench: felhr_ctrl's testbench on its RTL and its routed netlist, and the model's, in Icarus.

python3 -m felhr.logic routes felhr_ctrl with the stock flow and runs the testbenches in
$SIGNOFF_DIR (build/logic without it), printing 'name = number' lines for signoff, failures
being the sum of the testbenches' own and of any difference in cycles from en to ready.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from felhr import flow

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TIMEOUT_S = 600

# Icarus reads the cells' timing blocks in part, and says so for every cell with an ifnone path
_CELL_NOTE = re.compile(r"^(?P<file>\S+):\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
_FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>-?\d+(\.\d+)?)$")
_COUNT = re.compile(r"\b(BIAS|PATH|LO)_CYCLES\s*=\s*(\d+)")
RTL = ROOT / "rtl" / "felhr_ctrl.sv"
# The testbench forces the routed netlist's step flops by name, bit 3 on ready_q, which Yosys
# merges with it.
STEP_FLOPS = {"step[0]", "step[1]", "step[2]", "ready_q"}
_FLOP = re.compile(r"^\s*sg13g2_df\w*\s+\\?(\S+?)\$_DFF_\w*\s*\(", re.M)
TESTBENCH = ROOT / "rtl" / "felhr_ctrl_tb.sv"
CLOCKS = ("40mhz", "16mhz")

BENCHES = {
    "ctrl": ["rtl/felhr_ctrl.sv", "rtl/felhr_ctrl_tb.sv"],
    "model": ["rtl/felhr_ctrl.sv", "model/felhr_rx.sv", "model/felhr_rx_ready_tb.sv"],
}

# The model's parameters for this bench are made up, with the poles far above the band, because
# only the baseband's zero before ready and its presence after it are judged.
MODEL_PARAMETERS = """\
// written by felhr.logic: made-up figures, not fitted at any corner
localparam real STEP_PS = 10.0;
localparam real FRONTEND_GAIN = 10.0;
localparam real FRONTEND_F0_HZ = 1e14;
localparam real FRONTEND_Q = 0.7071;
localparam real SOURCE_OHM = 0.0;
localparam real SOURCE_POLE_HZ = 1e14;
localparam real FRONTEND_CUBIC = 0.0;
localparam real TIA_GAIN_I = 1000.0;
localparam real TIA_GAIN_Q = 1000.0;
localparam real TIA_POLE_I_HZ = 1e15;
localparam real TIA_POLE_Q_HZ = 1e15;
localparam real TIA_CUBIC_I = 0.0;
localparam real TIA_CUBIC_Q = 0.0;
real WEIGHT_I [0:7] = '{1.4142e-3, 1e-3, 0.0, -1e-3, -1.4142e-3, -1e-3, 0.0, 1e-3};
real WEIGHT_Q [0:7] = '{0.0, 1e-3, 1.4142e-3, 1e-3, 0.0, -1e-3, -1.4142e-3, -1e-3};
real DELAY_I_PS [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
real DELAY_Q_PS [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
real GATE_RISE_PS [0:7] = '{100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0};
real GATE_FALL_PS [0:7] = '{100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0};
"""


class BenchError(RuntimeError):
    """A testbench that did not compile, run or report."""


def cell_files():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / name for name in CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    if not os.environ.get("PDK_ROOT") or missing:
        raise BenchError(f"the kit's standard-cell models are missing ({missing or 'PDK_ROOT unset'})")
    return files


def check_compiler_output(text, cells):
    """Every line that iverilog prints must be its note on the cells' timing blocks."""
    allowed = {str(path) for path in cells}
    for line in text.splitlines():
        match = _CELL_NOTE.match(line.strip())
        if line.strip() and not (match and match.group("file") in allowed):
            raise BenchError(f"iverilog: {line.strip()[:300]}")


def compile_bench(folder, name, sources, cells, options=()):
    target = folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(target), *options]
    command += [str(ROOT / source) for source in sources]
    for path in cells:
        command += ["-l", str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    check_compiler_output(result.stdout + result.stderr, cells)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog {name}: exit {result.returncode}")
    return target


def parse_log(text, name):
    """Figures, failure lines and listed misses of one testbench's log; exactly one 'failures' line closes it."""
    figures, failures, lines, misses = [], None, [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL "):
            lines.append(line)
            continue
        if line.startswith("MISS "):
            misses.append(line)
            continue
        if " = " not in line:
            continue
        match = _FIGURE.match(line)
        if not match:
            raise BenchError(f"{name}: unreadable figure line '{line[:200]}'")
        if match.group("name") == "failures":
            if failures is not None:
                raise BenchError(f"{name}: more than one failures line")
            failures = int(match.group("value"))
        else:
            figures.append((match.group("name"), float(match.group("value"))))
    if failures is None:
        raise BenchError(f"{name}: no failures line, so the testbench did not finish")
    if failures < len(lines):
        raise BenchError(f"{name}: {len(lines)} FAIL lines but failures = {failures}")
    counted = dict(figures).get("misses", 0)
    if counted != len(misses):
        raise BenchError(f"{name}: {len(misses)} MISS lines but misses = {counted:g}")
    return failures, figures, lines, misses


def run_bench(folder, name, program):
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp {name}: stopped after {TIMEOUT_S} s; see {log}")
    if result.returncode != 0:
        raise BenchError(f"vvp {name}: exit {result.returncode}; see {log}")
    return parse_log(log.read_text(errors="replace"), name)


def rtl_counts(text):
    """BIAS_CYCLES, PATH_CYCLES and LO_CYCLES as the RTL declares them."""
    counts = {}
    for step, value in _COUNT.findall(text):
        if step in counts:
            raise BenchError(f"{RTL.name} declares {step}_CYCLES twice")
        counts[step] = int(value)
    if set(counts) != {"BIAS", "PATH", "LO"}:
        raise BenchError(f"{RTL.name} lacks a count: found {sorted(counts)}")
    return counts


def routed_netlist(folder):
    """felhr_ctrl through the stock flow, as the flow bench runs it, in a folder of this bench's own."""
    work = folder / "flow"
    try:
        flow.run_flow(work, RTL, cores=1)
    except flow.ReportError as error:
        raise BenchError(f"flow: {error}") from None
    netlist = flow.folders(work)["results"] / "6_final.v"
    if not netlist.is_file():
        raise BenchError(f"the flow left no routed netlist {netlist}")
    return netlist


def step_flops_differ(text):
    """Why the routed netlist can't take the testbench's forced step codes, or None.

    A netlist whose step is held in other flops is a failure of the design, which the
    bench counts, since the forced cases would test the wrong flops.
    """
    names = set(_FLOP.findall(text))
    found = {name for name in names if name.startswith("step")} | (names & {"ready_q"})
    if found == STEP_FLOPS:
        return None
    return (f"the routed netlist holds step in the flops {sorted(found)}, "
            f"not in {sorted(STEP_FLOPS)}, which the testbench forces")


def compare_cycles(rtl, routed):
    """FAIL lines for each clock at which the routed netlist and the RTL differ from en to ready."""
    lines = []
    for clock in CLOCKS:
        name = f"ready_cycles_{clock}"
        # a testbench whose sequence never reached ready prints no count, and has failed already
        if name not in rtl or name not in routed:
            lines.append(f"FAIL en to ready at {clock[:2]} MHz: no count from the RTL or the routed netlist to compare")
        elif rtl[name] != routed[name]:
            lines.append(f"FAIL en to ready at {clock[:2]} MHz: {routed[name]:g} rising clk edges in the routed "
                         f"netlist, {rtl[name]:g} in the RTL")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    total, figures, lines, misses, own = 0, [], [], [], {}
    try:
        cells = cell_files()
        counts = rtl_counts(RTL.read_text())
        (folder / "felhr_rx_params.svh").write_text(MODEL_PARAMETERS)
        programs = {name: compile_bench(folder, name, sources, cells) for name, sources in BENCHES.items()}
        netlist = routed_netlist(folder)
        differ = step_flops_differ(netlist.read_text())
        if differ is None:
            options = ["-DROUTED"] + [f"-Pfelhr_ctrl_tb.{step}_CYCLES={value}" for step, value in counts.items()]
            programs["routed"] = compile_bench(folder, "routed", [netlist, TESTBENCH], cells, options)
        for name, program in programs.items():
            failures, found, failed, missed = run_bench(folder, name, program)
            own[name] = dict(found)
            total += failures
            prefix = "routed_" if name == "routed" else ""
            figures += [(prefix + figure, value) for figure, value in found]
            lines += [f"{name}: {line}" for line in failed]
            misses += [f"{name}: {line}" for line in missed]
        if differ is None:
            differences = compare_cycles(own["ctrl"], own["routed"])
        else:
            differences = [f"FAIL {differ}, so its testbench was not run"]
    except (BenchError, OSError) as error:
        print(f"Error: felhr.logic: {error}")
        return 1

    total += len(differences)
    lines = differences + lines
    for line in lines[:50]:
        print(line)
    if len(lines) > 50:
        print(f"... {len(lines) - 50} more FAIL lines in the logs")
    if not differences:
        edges = [own["ctrl"][f"ready_cycles_{clock}"] for clock in CLOCKS]
        summary = (f"en to ready: {edges[0]:g} and {edges[1]:g} rising clk edges at 40 and 16 MHz, "
                   "the RTL and the routed netlist alike")
        if edges == [3 + sum(counts.values())] * 2:
            summary += f", two of the synchroniser, one to leave OFF and {sum(counts.values())} of the counts"
        print(summary)
    for line in misses:
        print(f"{line} (listed, not counted as a failure)")
    print(f"failures = {total}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
