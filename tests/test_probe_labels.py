import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "check"))

import probe_labels  # noqa: E402


def test_labelled_nets_pass_whatever_their_case():
    nets = probe_labels.deck_nets([CASES / "labels_deck.spice"])
    assert sorted(nets) == ["pgate", "ptat1"]
    assert probe_labels.missing(nets, probe_labels.top_labels(CASES / "labels_top.mag")) == []


def test_a_net_without_a_label_is_reported():
    nets = probe_labels.deck_nets([CASES / "labels_deck.spice", CASES / "labels_deck_more.spice"])
    assert probe_labels.missing(nets, probe_labels.top_labels(CASES / "labels_top.mag")) == ["kick"]
    assert nets["kick"] == {"labels_deck_more.spice"}


def test_main_fails_on_a_missing_label(capsys):
    assert probe_labels.main([str(CASES / "labels_top.mag"), str(CASES / "labels_deck.spice"),
                              str(CASES / "labels_deck_more.spice")]) == 1
    assert "kick is named in labels_deck_more.spice and has no label" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", (
    ["labels_top.mag", "no_such_deck.spice"],
    ["no_such_layout.mag", "labels_deck.spice"],
    ["labels_garbled.mag", "labels_deck.spice"],
    ["labels_top.mag", "lengths_clean.spice"],
))
def test_missing_garbled_or_empty_inputs_fail(arguments):
    assert probe_labels.main([str(CASES / name) for name in arguments]) == 1


def test_the_built_front_end_labels_every_net_its_decks_name():
    decks = sorted((ROOT / "build" / "bench").glob("tsense_*.spice"))
    assert len(decks) >= 7, "the front end's decks are not built; run make"
    nets = probe_labels.deck_nets(decks)
    assert len(nets) >= 19
    assert probe_labels.missing(nets, probe_labels.top_labels(ROOT / "build" / "mag" / "tsense.mag")) == []
