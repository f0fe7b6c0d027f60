# ----------------------------------------------------------------------------
# test_deckrun.py: the retry of a deck that stops on a time step too small
# ----------------------------------------------------------------------------

import os
import stat

import pytest

from kabsar.deckrun import DeckError, retried, run, with_options

DECK = "title\nr1 a 0 1k\n.options chgtol=1e-16\n.control\ntran 1n 10n\n.endc\n.end\n"


def fake_ngspice(folder, outputs, codes):
    """An ngspice on PATH that answers each call with the next output and exit code."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    lines = ["#!/bin/sh", f'n=$(cat "{folder}/calls" 2>/dev/null || echo 0)', f'echo $((n + 1)) > "{folder}/calls"']
    for index, (text, code) in enumerate(zip(outputs, codes)):
        lines.append(f'if [ "$n" = {index} ]; then cp "$2" "{folder}/deck{index}.sp"; echo "{text}"; exit {code}; fi')
    lines.append("exit 3")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script.parent)


@pytest.fixture
def path(monkeypatch):
    def use(folder, outputs, codes):
        monkeypatch.setenv("PATH", fake_ngspice(folder, outputs, codes) + os.pathsep + os.environ["PATH"])
    return use


def test_options_go_before_the_control_section():
    text = with_options(DECK, ".options rshunt=1e14")
    lines = text.splitlines()
    assert lines[lines.index(".control") - 1] == ".options rshunt=1e14"
    assert lines.count(".options rshunt=1e14") == 1


def test_a_deck_without_one_control_section_is_refused():
    with pytest.raises(DeckError):
        with_options(DECK.replace(".control\n", ""), ".options rshunt=1e14")
    with pytest.raises(DeckError):
        with_options(DECK + ".control\n.endc\n", ".options rshunt=1e14")


def test_a_clean_run_is_not_retried(tmp_path, path):
    path(tmp_path, ["v = 1"], [0])
    assert run(tmp_path, "deck", DECK, ".options rshunt=1e14") == "v = 1\n"
    assert retried(tmp_path) == 0


def test_a_stop_is_run_again_with_the_fallback(tmp_path, path):
    path(tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 1e-9", "v = 2"], [1, 0])
    assert run(tmp_path, "deck", DECK, ".options rshunt=1e14") == "v = 2\n"
    assert retried(tmp_path) == 1
    assert ".options rshunt=1e14" not in (tmp_path / "deck0.sp").read_text()
    assert ".options rshunt=1e14" in (tmp_path / "deck1.sp").read_text()
    assert "Timestep too small" in (tmp_path / "deck.stopped.log").read_text()


def test_a_second_stop_fails(tmp_path, path):
    path(tmp_path, ["Timestep too small", "Timestep too small"], [1, 1])
    with pytest.raises(DeckError):
        run(tmp_path, "deck", DECK, ".options rshunt=1e14")


def test_another_failure_is_not_retried(tmp_path, path):
    path(tmp_path, ["Error: unknown subckt", "v = 2"], [1, 0])
    with pytest.raises(DeckError):
        run(tmp_path, "deck", DECK, ".options rshunt=1e14")
    assert retried(tmp_path) == 0
