# ------------------------------------------------------------------------------
# test_fingers.py  parallel-finger merge of extracted netlists
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

HEAD = ".subckt ota A B G VSS\n"
TAIL = "Cw0 A B 1.5e-15\n.ends ota\n"


def device(name, drain, gate, source, w="2u", l="0.5u", ad="1p", as_="2p", pd="3u", ps="4u"):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0\n"


def parsed(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in fingers.MOS:
            rows[words[0]] = (words[1:5], dict(word.split("=", 1) for word in words[6:]))
    return rows


def test_same_orientation_fingers_become_copies():
    text, counts = fingers.merge(HEAD + device("X0", "A", "G", "B") + device("X1", "A", "G", "B", ad="3p", as_="4p") + TAIL)
    rows = parsed(text)
    assert counts == (2, 1)
    nets, params = rows["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    assert params["m"] == "2"
    assert float(params["w"]) == pytest.approx(2e-6)
    assert float(params["ad"]) == pytest.approx(2e-12)
    assert float(params["as"]) == pytest.approx(3e-12)


def test_reversed_finger_swaps_its_junctions():
    text, _ = fingers.merge(HEAD + device("X0", "A", "G", "B", ad="1p", as_="2p", pd="1u", ps="7u")
                            + device("X1", "B", "G", "A", ad="3p", as_="5p", pd="2u", ps="9u") + TAIL)
    params = parsed(text)["X0"][1]
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(2.5e-12)
    assert float(params["pd"]) == pytest.approx(5e-6)
    assert float(params["ps"]) == pytest.approx(4.5e-6)


@pytest.mark.parametrize("other", [
    device("X1", "A", "B", "B"),
    device("X1", "A", "G", "B", w="4u"),
    device("X1", "A", "G", "B", l="1u"),
    device("X1", "A", "G", "G"),
])
def test_devices_that_differ_stay_apart(other):
    text, counts = fingers.merge(HEAD + device("X0", "A", "G", "B") + other + TAIL)
    assert counts == (2, 2)
    assert all(params["m"] == "1" for _, params in parsed(text).values())


def test_other_lines_pass_in_order():
    text, _ = fingers.merge(HEAD + "X9 A B cap_cmim l=8u w=8u\n" + device("X0", "A", "G", "B") + TAIL)
    lines = text.splitlines()
    assert lines[0] == HEAD.strip()
    assert lines[1] == "X9 A B cap_cmim l=8u w=8u"
    assert lines[3:] == TAIL.strip().splitlines()


@pytest.mark.parametrize("bad", [
    HEAD + "X0 A G B VSS sg13_lv_nmos w=2u l=0.5u pre_layout=0\n" + TAIL,
    HEAD + device("X0", "A", "G", "B", w="2x") + TAIL,
    HEAD + "X0 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=2u l=0.5u m=2\n" + TAIL,
    HEAD + "X0 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=2u l=0.5u junk\n" + TAIL,
    device("X0", "A", "G", "B"),
    HEAD + TAIL,
    "",
])
def test_garbled_or_empty_netlists_fail(bad):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(bad)
