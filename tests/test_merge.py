import pytest

from layout.merge_fingers import merge


def test_fingers_on_the_same_nets_become_one_device():
    lines = [
        "X1 a g out vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=3u l=0.13u pre_layout=0",
        "X2 out g a vss sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=3u l=0.13u pre_layout=0",
        "X3 a g2 out vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=3u l=0.13u pre_layout=0",
        "C1 a out 1e-16",
    ]
    merged = merge(lines)
    assert merged[-1] == "C1 a out 1e-16"
    first = merged[0].split()
    params = dict(field.split("=") for field in first[6:])
    assert first[1:6] == ["a", "g", "out", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(6e-6)
    assert params["ng"] == "2"
    # the mirrored finger's drain area stays on net a
    assert float(params["ad"]) == pytest.approx(1.0e-12)
    assert float(params["as"]) == pytest.approx(0.8e-12)
    assert params["pre_layout"] == "0"
    assert len(merged) == 3


def test_multi_finger_devices_pass_through():
    line = "xmn1 vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=4"
    assert merge([line]) == [line]


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        merge(["X1 a g b vss sg13_lv_nmos w=3q l=0.13u"])


def test_resistor_shorted_on_one_net_is_dropped():
    lines = [
        "X17 vss vss vss rsil l=7.3u w=1u",
        "X6 n5 n5 vss rsil l=7.3u w=1u",
        "X0 n4 n5 vss rsil l=7.3u w=1u",
    ]
    # the centre string's dummies hang on a string node and stay
    assert merge(lines) == lines[1:]
