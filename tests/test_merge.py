"""Finger merging of extracted leaves."""

import pathlib
import re

import pytest

from layout import merge

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *rest = line.split()
            found[name] = (rest[:5], dict(re.findall(r"(\w+)=(\S+)", line)))
    return found


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge.merge((CASES / "merge_fingers.spice").read_text())
    merged = devices(text)
    assert (fingers, count) == (7, 4)
    nets, values = merged["X0"]
    assert nets == ["d", "g", "s", "gnd", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == pytest.approx(2.0)
    assert (values["m"], values["mult"], values["nf"]) == ("4", "4", "1")
    # the drain side sums 0.29 + 0.29 + 0.29 + 0.29, the source side 0.5 + 0.5, shared by four
    assert float(values["ad"]) == pytest.approx(0.29)
    assert float(values["as"]) == pytest.approx(0.25)
    assert float(values["ps"]) == pytest.approx(1.5)


def test_unlike_fingers_stay_apart():
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    merged = devices(text)
    assert merged["X4"][1]["l"] == "0.3"
    assert merged["X5"][0][:3] == ["d", "s", "s"]
    assert float(merged["X6"][1]["w"]) == pytest.approx(1.0)
    assert "X7" in merged and "C0 d gnd 1.5e-15" in text


def test_garbled_device_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge((CASES / "merge_garbled.spice").read_text())


def test_a_multiplied_finger_fails():
    text = (CASES / "merge_fingers.spice").read_text().replace("w=2 l=0.3", "w=2 l=0.3 m=2")
    with pytest.raises(merge.NetlistError):
        merge.merge(text)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge("X0 d g s gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
