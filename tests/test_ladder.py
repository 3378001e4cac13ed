import os
import re
from pathlib import Path

import pytest

from layout import ladder
from layout import mixer_core as core

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / ladder.TECH


@pytest.fixture(scope="module")
def tech():
    if not TECH.exists():
        pytest.fail(f"no Magic extraction tech file at {TECH}")
    return ladder.read_tech(TECH)


def typical(network, tech):
    return [(network.find(a), network.find(b), sum(tech["typ"][key] * value for key, value in terms.items()))
            for a, b, terms in network.resistors]


def strip_with_taps(layer=core.METAL2, via_layer=core.VIA1):
    """A Metal2 strip 100 um long and 0.5 um wide, fed at its left end, with five Via1 taps 20 um apart."""
    wiring = core.Wiring()
    wiring.wires.append(core.Wire("g000", layer, (0.0, -0.25, 100.0, 0.25)))
    wiring.pins.append(core.Pin("g000", layer, 0.0, 0.0))
    for number in range(1, 6):
        wiring.wires.append(core.Wire("g000", core.METAL1, (20.0 * number - 0.2, -0.25, 20.0 * number + 0.2, 0.25)))
        wiring.vias.append(core.Via("g000", via_layer, 20.0 * number, 0.0, 2))
    return wiring


def test_tech_file_gives_the_kit_sheet_and_cut_resistance(tech):
    assert tech["typ"]["metal2"] == pytest.approx(0.088)
    assert tech["typ"]["metal6"] == pytest.approx(0.018)
    assert tech["typ"]["metal7"] == pytest.approx(0.011)
    assert tech["typ"]["via1"] == pytest.approx(9.0)
    assert tech["high"]["metal2"] == pytest.approx(0.103)
    assert tech["low"]["via5"] == pytest.approx(1.0)


def test_uniform_strip_gives_equal_segments(tech):
    network, _, _ = ladder.build_network(strip_with_taps())
    resistors = typical(network, tech)
    segments = sorted(r for _, _, r in resistors if r < 4.0)
    cuts = [r for _, _, r in resistors if r > 4.0]
    # 20 um of 0.5 um Metal2 at 88 mohm per square, five times, and two Via1 cuts in parallel at each tap
    assert segments == pytest.approx([3.52] * 5)
    assert cuts == pytest.approx([4.5] * 5)
    # the first segment starts at the pin
    assert any("g000" in (a, b) and r == pytest.approx(3.52) for a, b, r in resistors)


def test_unknown_layer_fails():
    wiring = strip_with_taps(layer=(99, 0))
    with pytest.raises(ValueError, match="no sheet resistance"):
        ladder.build_network(wiring)


def test_unknown_cut_fails():
    wiring = strip_with_taps(via_layer=(98, 0))
    with pytest.raises(ValueError, match="unknown cut"):
        ladder.build_network(wiring)


def test_tech_file_without_a_layer_fails(tmp_path, tech):
    text = TECH.read_text()
    broken = tmp_path / "broken.tech"
    broken.write_text(re.sub(r"resist \(allm6\)/metal6 .*", "", text))
    with pytest.raises(ValueError, match="metal6"):
        ladder.read_tech(broken)


def test_head_contact_shortens_a_link(tech):
    # two rsil heads 1.6 um apart on a 0.26 um Metal1 strip: a third of the 0.86 um contact comes off
    wiring = core.Wiring()
    wiring.wires.append(core.Wire("n1", core.METAL1, (-0.13, 0.0, 0.13, 2.6)))
    wiring.units.append(core.Unit("a", ("top", "n1"), ((-5.0, 2.1), (0.0, 2.1)), 0.86))
    wiring.units.append(core.Unit("b", ("n1", "end"), ((0.0, 0.5), (-5.0, 0.5)), 0.86))
    network, _, _ = ladder.build_network(wiring)
    (_, _, resistance), = typical(network, tech)
    assert resistance == pytest.approx(0.110 * (1.6 - 0.86 / 3) / 0.26)


def test_lumped_strap_fed_at_one_end():
    # equal currents along a strap with its way out at one end: a third of the strap
    positions = [0.01 * step for step in range(1, 1001)]
    terms = ladder.lumped(positions, 0.0, 1.0, "metal2")
    assert terms["metal2"] == pytest.approx(10.0 / 3, rel=1e-2)


def test_ladder_core_has_the_schematic_devices(tech):
    text = ladder.netlist(core.build().wiring, tech)
    schematic = Path("design/mixer_core.spice").read_text()
    switches = re.findall(r"^xm_\S+ .* sg13_lv_nmos w=(\S+) l=0.13u ng=(\d+)$", text, re.M)
    drawn = sorted(switches)
    expected = sorted([("36u", "12")] * 16 + [("51u", "17")] * 8 + [("21u", "7")] * 8)
    assert drawn == expected
    assert len(re.findall(r"sg13_lv_nmos", schematic)) == 4 + 4 + 8
    units = re.findall(r"^xr_\S+ \S+ \S+ vss rsil w=1u l=7.3u$", text, re.M)
    assert len(units) == 8 * 17 + 4 * (12 + 11)
    assert "wire" in text and "scale=1" in text.splitlines()[4]
