"""The stimulus that felhr.post assumes is the stimulus each deck applies.

Reads the .param and alterparam lines of benches/conv.sp, hr3.sp, nf.sp and bw_tran.sp and
compares them with the constants of felhr/post.py.
"""

import re
from pathlib import Path

import pytest

from felhr import post

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_params(name):
    """The parameters in force at each tran of a deck, one dict per run."""
    params, runs = {}, []
    for line in (BENCHES / name).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            params.update(re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line))
        elif words[0] == "alterparam":
            params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        elif words[0] == "tran":
            runs.append(dict(params))
    return runs or [params]


def test_conv_deck_matches_post():
    low, high = deck_params("conv.sp")
    assert number(low["f_if"]) == post.CONV["f_if"]
    assert number(low["t_settle"]) == pytest.approx(post.CONV["settle"])
    assert number(low["a_rf"]) == pytest.approx(post.CONV["emf"])
    assert (number(low["f_rf"]), number(low["f_lo"])) == post.CONV["runs"]["low"]
    assert (number(high["f_rf"]), number(high["f_lo"])) == post.CONV["runs"]["high"]


def test_hr3_deck_matches_post():
    runs = dict(zip(post.HR["runs"], deck_params("hr3.sp")))
    assert len(runs) == 2
    for name, tones in post.HR["runs"].items():
        run = runs[name]
        assert number(run["f_lo"]) == post.HR["f_lo"]
        assert number(run["t_settle"]) == pytest.approx(post.HR["settle"])
        assert number(run["t_window"]) == pytest.approx(post.HR["window"])
        assert number(run["a_rf"]) == pytest.approx(post.HR["emf"])
        for harmonic, (f_rf, f_if) in tones.items():
            assert number(run[f"f_rf{harmonic}"]) == f_rf
            assert number(run[f"f_if{harmonic}"]) == f_if
            # the IF that the post-processing reads is the one this tone makes
            assert abs(f_rf - round(f_rf / post.HR["f_lo"]) * post.HR["f_lo"]) == f_if
    text = (BENCHES / "hr3.sp").read_text()
    stops = [number(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    assert len(stops) == 2 and min(stops) >= post.HR["settle"] + post.HR["window"]
    assert "vrf3 src3 0 dc 0 sin(0 {a_rf} {f_rf3})" in text
    assert "vrf5 src src3 dc 0 sin(0 {a_rf} {f_rf5})" in text


def test_nf_deck_matches_post():
    run = deck_params("nf.sp")[0]
    assert number(run["f_rf"]) == post.NF["f_rf"]
    assert "noise v(bi_p, bi_n) vdrvp lin 1 3e6 3e6 1" in (BENCHES / "nf.sp").read_text()
    assert post.NF["f_if"] == 3e6


def test_bw_tran_deck_matches_post():
    run = deck_params("bw_tran.sp")[0]
    assert number(run["f_lo"]) == post.BW_TRAN["f_lo"]
    assert (number(run["f_one"]), number(run["f_two"])) == post.BW_TRAN["tones"]
    assert number(run["t_settle"]) == pytest.approx(post.BW_TRAN["settle"])
    assert "tran 5p 393.4n 0 20p" in (BENCHES / "bw_tran.sp").read_text()
    assert post.BW_TRAN["settle"] + post.BW_TRAN["window"] <= 393.4e-9


def test_number_reads_spice_suffixes():
    assert number("6.325m") == pytest.approx(6.325e-3)
    assert number("60n") == pytest.approx(60e-9)
    assert number("1.7e9") == 1.7e9
    with pytest.raises(ValueError):
        number("abc")


def rtl_counts():
    rtl = (BENCHES.parent / "rtl" / "felhr_ctrl.sv").read_text()
    counts = {step: int(value) for step, value in re.findall(r"(BIAS|PATH|LO)_CYCLES\s*=\s*(\d+)", rtl)}
    assert set(counts) == {"BIAS", "PATH", "LO"}
    return counts


def test_wakeup_deck_follows_the_sequencer():
    """wakeup raises the enables on felhr_ctrl's own counts and stops 2 us after the last."""
    counts = rtl_counts()
    params = deck_params("wakeup.sp")[0]
    for step in ("bias", "path", "lo"):
        assert int(params[f"{step}_cycles"]) == counts[step.upper()]
    text = (BENCHES / "wakeup.sp").read_text()
    loop = re.search(r"^foreach clock ([\d ]+)$", text, re.M)
    assert loop, "wakeup.sp has no foreach over its clocks"
    assert sorted(float(word) * 1e6 for word in loop.group(1).split()) == sorted(post.WAKEUP["clocks"])
    # the stop time is written out in the control block, so its cycles are held to the counts here
    stop = re.search(r"^\s*let stop = (\S+) \+ (\d+) / \{\$clock\}e6 \+ 2e-6$", text, re.M)
    assert stop, "wakeup.sp has no stop time of t_en, the sequence and 2 us"
    assert number(stop.group(1)) == pytest.approx(number(params["t_en"]))
    assert int(stop.group(2)) == int(params["sync_cycles"]) + sum(counts.values())


def test_wakeup_top_follows_the_sequencer():
    """wakeup_top runs clk past felhr_ctrl's whole count and stops 2 us after it, at wakeup's two clocks."""
    counts = rtl_counts()
    params = deck_params("wakeup_top.sp")[0]
    for step in ("bias", "path", "lo"):
        assert int(params[f"{step}_cycles"]) == counts[step.upper()]
    # three synchroniser cycles at most, then the three counts
    assert int(params["sync_cycles"]) == 3
    text = (BENCHES / "wakeup_top.sp").read_text()
    assert ".param ready_cycles={sync_cycles + bias_cycles + path_cycles + lo_cycles}" in text
    assert ".param run_cycles={ready_cycles + 5}" in text
    assert ".csparam t_stop={t_en + ready_cycles / f_clk + 2u}" in text
    assert re.search(r"^\s*tran \S+ \$&t_stop ", text, re.M)
    assert not re.search(rf"\b{3 + sum(counts.values())}\b", text), "a sequence length written out"
    loop = re.search(r"^foreach clock ([\d ]+)$", text, re.M)
    assert loop, "wakeup_top.sp has no foreach over its clocks"
    assert sorted(float(word) * 1e6 for word in loop.group(1).split()) == sorted(post.WAKEUP["clocks"])


def ceilings(text):
    """(f_lo, step ceiling) of each tran of a deck's text."""
    found, f_lo = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] in ([".param"], ["alterparam"]):
            f_lo = dict(re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line)).get("f_lo", f_lo)
        elif words[:1] == ["tran"]:
            found.append((number(f_lo), number(words[4])))
    return found


@pytest.mark.parametrize("name, runs", [("hr3.sp", 2), ("conv.sp", 2), ("model/chain.sp", 1)])
def test_step_ceiling_divides_the_phase_spacing(name, runs):
    found = ceilings((BENCHES / name).read_text())
    assert len(found) == runs
    for f_lo, ceiling in found:
        count = 1 / (8 * f_lo) / ceiling
        assert count == pytest.approx(round(count), abs=2e-4), (name, f_lo, ceiling)


def test_a_ceiling_off_the_phase_spacing_is_caught():
    deck = (BENCHES / "hr3.sp").read_text().replace("3.47222p", "3.5p")
    f_lo, ceiling = ceilings(deck)[1]
    count = 1 / (8 * f_lo) / ceiling
    assert count != pytest.approx(round(count), abs=2e-4)
