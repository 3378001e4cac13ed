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


def test_clean_log():
    failures, figures, lines = logic.parse_log(CLEAN, "ctrl")
    assert failures == 0 and lines == []
    assert figures == [("cases", 61.0), ("wake_us_40mhz", 3.6595)]


def test_failures_are_counted_with_their_lines():
    text = "FAIL at 4100.010 ns, en low in step 0: outputs not off at once\n" + CLEAN.replace("failures = 0", "failures = 3")
    failures, _, lines = logic.parse_log(text, "ctrl")
    assert failures == 3 and len(lines) == 1


@pytest.mark.parametrize("text", [
    "",                                                    # vvp wrote nothing
    CLEAN.replace("failures = 0\n", ""),                   # stopped before its report
    CLEAN.replace("failures = 0", "failures = none"),      # garbled figure
    CLEAN.replace("cases = 61", "cases = 6l"),
    CLEAN + "failures = 0\n",                              # two reports
    "FAIL at 1 ns, reset: unknown output\n" + CLEAN,       # a FAIL line that the count leaves out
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
