"""The logic bench's runner: what it takes from iverilog and from the testbenches' logs."""

import pytest

from felhr import logic

CELLS = ["/kit/verilog/sg13g2_stdcell.v", "/kit/verilog/sg13g2_udp.v"]
CLEAN = """power-up seed 1 at 40 MHz: synchroniser 00 step 1001 levels 1100 count 25, cleared by the synchroniser at once
cases = 61
wake_us_40mhz = 3.6595
failures = 0
rtl/felhr_ctrl_tb.sv:341: $finish called at 498506250 (1ps)
"""


MISS = "MISS forced READY with no count: ready 0.000 ns after the flops were forced\n"


def test_clean_log():
    failures, figures, lines, misses = logic.parse_log(CLEAN, "ctrl")
    assert failures == 0 and lines == [] and misses == []
    assert figures == [("cases", 61.0), ("wake_us_40mhz", 3.6595)]


def test_failures_are_counted_with_their_lines():
    text = "FAIL at 4100.010 ns, en low in step 0: outputs not off at once\n" + CLEAN.replace("failures = 0", "failures = 3")
    failures, _, lines, _ = logic.parse_log(text, "ctrl")
    assert failures == 3 and len(lines) == 1


def test_listed_miss_is_no_failure():
    text = MISS + CLEAN.replace("failures = 0", "misses = 1\nfailures = 0")
    failures, _, lines, misses = logic.parse_log(text, "ctrl")
    assert failures == 0 and lines == [] and misses == [MISS.strip()]


@pytest.mark.parametrize("text", [
    "",                                                    # vvp wrote nothing
    CLEAN.replace("failures = 0\n", ""),                   # stopped before its report
    CLEAN.replace("failures = 0", "failures = none"),      # garbled figure
    CLEAN.replace("cases = 61", "cases = 6l"),
    CLEAN + "failures = 0\n",                              # two reports
    "FAIL at 1 ns, reset: unknown output\n" + CLEAN,       # a FAIL line that the count leaves out
    MISS + CLEAN,                                          # a MISS line that the count leaves out
    CLEAN.replace("failures = 0", "misses = 1\nfailures = 0"),
])
def test_unusable_logs_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_log(text, "ctrl")


def test_compiler_notes_on_the_cells_alone_pass():
    notes = "\n".join(f"{CELLS[0]}:{line}: sorry: ifnone with an edge-sensitive path is not supported." for line in (42, 44))
    logic.check_compiler_output(notes + "\n", CELLS)


@pytest.mark.parametrize("text", [
    "rtl/felhr_ctrl.sv:12: error: Unknown module type: sg13g2_lgcp_1",
    "rtl/felhr_ctrl.sv:40: sorry: ifnone with an edge-sensitive path is not supported.",
    "rtl/felhr_ctrl_tb.sv:9: warning: implicit definition of wire 'x'.",
])
def test_other_compiler_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.check_compiler_output(text, CELLS)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.cell_files()


def test_counts_from_the_rtl():
    header = "module felhr_ctrl #(parameter int BIAS_CYCLES = 64, PATH_CYCLES = 32, LO_CYCLES = 8) (input logic clk);"
    assert logic.rtl_counts(header) == {"BIAS": 64, "PATH": 32, "LO": 8}
    assert set(logic.rtl_counts(logic.RTL.read_text())) == {"BIAS", "PATH", "LO"}
    with pytest.raises(logic.BenchError):
        logic.rtl_counts(header.replace(", LO_CYCLES = 8", ""))
    with pytest.raises(logic.BenchError):
        logic.rtl_counts(header + " localparam int BIAS_CYCLES = 4;")


def test_cycles_from_en_to_ready_compared():
    same = {"ready_cycles_40mhz": 107.0, "ready_cycles_16mhz": 107.0}
    assert logic.compare_cycles(same, dict(same)) == []
    apart = dict(same, ready_cycles_16mhz=106.0)
    failed = logic.compare_cycles(same, apart)
    assert len(failed) == 1 and failed[0].startswith("FAIL en to ready at 16 MHz")
    # a testbench that never reached ready has no count, which fails too
    assert len(logic.compare_cycles(same, {})) == 2


def test_flow_that_cannot_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(logic.BenchError):
        logic.routed_netlist(tmp_path)


def test_flow_without_a_routed_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.flow, "run_flow", lambda work, rtl, cores: (0.0, 0.0))
    with pytest.raises(logic.BenchError, match="no routed netlist"):
        logic.routed_netlist(tmp_path)


def flops(*names):
    return "".join(f" sg13g2_dfrbpq_1 \\{name}$_DFF_PN0_  (.RESET_B(net21),\n    .D(d),\n    .Q(q));\n" for name in names)


def test_step_flops_of_the_routed_netlist():
    assert logic.step_flops_differ(flops("step[0]", "step[1]", "step[2]", "ready_q", "count[0]", "bias_en")) is None
    # recoded one-hot by Yosys' FSM passes, or with step[3] of its own
    for text in (flops("step[0]", "step[1]", "step[2]", "step[3]", "step[4]", "ready_q"),
                 flops("step[0]", "step[1]", "step[2]", "step[3]", "ready_q"),
                 flops("step[0]", "step[1]", "step[2]")):
        assert "testbench forces" in logic.step_flops_differ(text)
