import pytest

from sokbern import kit


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "error on line 12 or its substitute:",
    "Fatal error: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-21: trouble with node x",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
])
def test_ngspice_complaints_are_failures(line):
    assert kit.failed(line)


@pytest.mark.parametrize("line", [
    "error1_pct = 1.000000e-03",
    "error1_rise_pct            =  0.000000e+00",
    "held_rise_ua = -19.9",
])
def test_printed_figures_are_not_failures(line):
    assert not kit.failed(line)


def test_a_deck_that_fails_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(kit.KitError):
        kit.ngspice(deck, tmp_path / "run")
