import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def core():
    with open(os.path.join(CASES, "split_core.spice")) as handle:
        return handle.read()


def device(text, name, subckt="ota_core"):
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1] == subckt
        elif inside and words and words[0] == name:
            return words


def test_only_the_cascode_fingers_move_to_the_cut():
    split = stability.split_gates(core())
    for name, gate in (("X1", "xota_pgaten"), ("X2", "xota_pgaten"), ("X6", "xota_pgatep"), ("X8", "xota_ngaten"),
                       ("X9", "xota_ngatep")):
        assert device(split, name)[2] == f"{gate}_cut"
    # booster drains, the compensation cap, the wiring and another cell keep the booster output
    assert device(split, "X3")[3] == "xota_pgaten"
    assert device(split, "X4")[3] == "xota_pgaten"
    assert device(split, "X5")[1] == "xota_pgaten"
    assert device(split, "X10")[3] == "xota_ngatep"
    assert device(split, "Cw1")[2] == "xota_pgaten"
    assert device(split, "X1", "other")[2] == "xota_pgaten"
    assert split.count("_cut") == 5


def test_a_missing_gate_net_or_finger_fails():
    with pytest.raises(stability.BenchError, match="no net xota_ngatep"):
        stability.split_gates(core().replace("xota_ngatep", "xota_ngate_p"))
    with pytest.raises(stability.BenchError, match="xota_ngaten"):
        stability.split_gates(core().replace("X8 xota_sinkn xota_ngaten OUTN", "X8 xota_sinkn xota_ngaten xota_sinkn"))
    with pytest.raises(stability.BenchError):
        stability.split_gates(core().replace(".subckt ota_core", ".subckt ota_top"))


def test_deck_takes_the_signoff_netlist_in_place_of_the_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.62\n")
    bench = "title line\n.include ../netlist/ota_core.spice\n.param vdd=1.8\nxa vdd 0 ota_core\n.end\n"
    deck = stability.deck(bench, str(header), "cells_split.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["title line", f".include {header}", ".include cells_split.spice"]
    assert "ota_core.spice" not in deck
    assert lines[3:] == ["xa vdd 0 ota_core", ".end"]


def test_deck_refuses_a_header_without_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n")
    with pytest.raises(stability.BenchError):
        stability.deck("title line\n.param vdd=1.8\n.end\n", str(header), "cells_split.spice")
