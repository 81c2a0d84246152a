import pytest

from sokbern import clocking

SPLIT = """* CLOCK SPLIT
.param period=100n
.param edge=0.2n
.param gap=2n
.param early=1n
.param release=0.5n
.param phase1=23n
.param phase2a=22n
.param phase2b={period - phase1 - phase2a - 3*gap}
.csparam clock_period={period}
"""


def test_the_committed_split_fills_both_halves_of_the_period():
    widths = clocking.split()
    assert widths["period"] == pytest.approx(100e-9)
    assert widths["phase1"] == pytest.approx(25e-9) and widths["phase2a"] == pytest.approx(20e-9)
    assert widths["phase2b"] == pytest.approx(49e-9)
    high = widths["early"] + 2 * widths["gap"] + widths["phase1"] + widths["phase2a"]
    assert high == pytest.approx(widths["period"] / 2)


def test_a_value_in_braces_uses_the_widths_above_it():
    assert clocking.parse(SPLIT)["phase2b"] == pytest.approx(49e-9)
    assert clocking.evaluate("2*gap + 1n", {"gap": 2e-9}) == pytest.approx(5e-9)


@pytest.mark.parametrize("text, value", [("23n", 23e-9), ("0.5n", 0.5e-9), ("1e-9", 1e-9), ("2.5U", 2.5e-6)])
def test_numbers_take_their_suffix(text, value):
    assert clocking.number(text) == pytest.approx(value)


@pytest.mark.parametrize("bad", [
    SPLIT.replace(".param phase1=23n", ".param phase1=23x"),
    SPLIT.replace(".param phase1=23n", "phase1 = 23n"),
    SPLIT.replace(".param phase1=23n", ".param phase1={phase2a + 1n}"),
    SPLIT.replace(".param phase1=23n", ".param phase1={__import__('os')}"),
    SPLIT.replace(".param phase1=23n\n", ""),
    SPLIT + ".param gap=3n\n",
])
def test_a_garbled_missing_or_repeated_line_fails(bad):
    with pytest.raises(clocking.ClockError):
        clocking.parse(bad)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(clocking.ClockError, match="no clock file"):
        clocking.split(tmp_path / "clock.inc")


def test_phases_just_past_half_the_period_fail():
    widths = clocking.parse(SPLIT)
    assert clocking.checked(dict(widths))
    longer = dict(widths, phase1=widths["phase1"] + 0.01e-9, phase2b=widths["phase2b"] - 0.01e-9)
    with pytest.raises(clocking.ClockError, match="half of the"):
        clocking.checked(longer)
    with pytest.raises(clocking.ClockError, match="not the period"):
        clocking.checked(dict(widths, phase2b=widths["phase2b"] + 0.01e-9))
    with pytest.raises(clocking.ClockError, match="early edge"):
        clocking.checked(dict(widths, early=widths["gap"]))


def test_every_edge_hangs_on_one_clock_edge_with_at_most_one_delay():
    widths = clocking.split()
    found = clocking.edges(widths)
    assert {clock for _, clock, _ in found} == {"CLK rise", "CLK fall"}
    delays = {name: delay for name, _, delay in found}
    assert delays["phase 2a starts, stage 2's switch and the copy switch close"] - \
        delays["phase 1 ends, DOUT latched"] == pytest.approx(widths["gap"])
    assert delays["phase 1 ends, DOUT latched"] - delays["stage 1's switch opens (early edge of phase 1), HOLDB rises "
                                                         "and J2 turns on"] == pytest.approx(widths["early"])
    # Phase 2a from its start after CLK rise to CLK fall is its width.
    start = delays["phase 2a starts, stage 2's switch and the copy switch close"]
    assert widths["period"] / 2 - start == pytest.approx(widths["phase2a"])
    assert "| CLK fall | 2 |" in clocking.table(widths)


def test_the_command_prints_the_widths_and_refuses_a_bad_file(tmp_path, capsys):
    assert clocking.main([]) == 0
    assert "phase2b = 49 ns" in capsys.readouterr().out
    bad = tmp_path / "clock.inc"
    bad.write_text(SPLIT.replace(".param gap=2n", ".param gap=two"))
    assert clocking.main([str(bad)]) == 1
