import sys

import pytest

from sokbern import benchmark, kit

BUSY = "import time\nend = 0\nwhile time.process_time() < 1.0:\n    end += 1\nprint(time.process_time())\n"


def test_core_seconds_against_the_process_own_count(tmp_path):
    """A second measurement: the child's own CPU clock, which a count of user time alone or twice would miss."""
    seconds, text = benchmark.core_seconds([sys.executable, "-c", BUSY], tmp_path)
    own = float(text.split()[-1])
    assert own == pytest.approx(seconds, rel=0.2, abs=0.15)


def test_a_failing_command_fails(tmp_path):
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.core_seconds([sys.executable, "-c", "raise SystemExit(3)"], tmp_path)


def test_figure_is_read_once():
    assert benchmark.figure("x = 1\nerror1_pct = 1.5e-02\n") == pytest.approx(0.015)


@pytest.mark.parametrize("text", ["", "error1_pct = 0.1\nerror1_pct = 0.2\n", "error1_pct = fast\n", "error1_pct_x = 0.1\n"])
def test_missing_doubled_or_garbled_figure_fails(text):
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.figure(text)


def test_stage_figure_is_read_by_name():
    assert benchmark.figure("error1_pct = 1\ngain_drift_pct = 0.12\n", "gain_drift_pct") == pytest.approx(0.12)


def test_unknown_bench_fails():
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.deck_path("transfer")


def test_deck_needs_its_netlists(tmp_path):
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.deck_text(kit.corner("tt"), (tmp_path / "missing.spice", tmp_path / "missing.spice"))


def test_deck_sets_the_corner_supply_last(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt th_stage\n.ends\n")
    text = benchmark.deck_text(kit.corner("ss_cold"), (netlist, netlist))
    params = [line for line in text.splitlines() if line.startswith(".param vdd")]
    assert params[-1] == ".param vdd=1.08"
    assert ".temp -40" in text
    assert "$ROOT" not in text


def test_array_deck_takes_one_netlist_and_a_sample(tmp_path):
    netlist = tmp_path / "b_array_5.spice"
    netlist.write_text(".subckt b_array_5\n.ends\n")
    text = benchmark.deck_text(kit.corner("tt"), (netlist,), deck=benchmark.deck_path("array"), mismatch=True)
    assert text.count(".include ") == 1 and "mos_tt_mismatch" in text and ".option seed=1" in text
    assert "mos_tt_mismatch" not in benchmark.deck_text(kit.corner("tt"), (netlist,), deck=benchmark.deck_path("array"))


def test_stage2_deck_keeps_its_shared_include_and_drops_the_cells(tmp_path):
    netlist = tmp_path / "th_stage2.spice"
    netlist.write_text(".subckt th_stage2\n.ends\n")
    text = benchmark.deck_text(kit.corner("tt"), (netlist, netlist), deck=benchmark.deck_path("stage2"))
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert len(includes) == 4 and includes[-1].endswith("benches/stage2_cell.inc") and "$ROOT" not in text
    assert includes[-2].endswith("benches/clock.inc")


def test_every_bench_of_the_signoff_configuration_is_timed():
    import tomllib
    configuration = tomllib.loads((kit.ROOT / "signoff" / "sokbern.toml").read_text())
    names = {bench["name"] for bench in configuration["bench"]}
    assert names <= set(benchmark.BENCHES)
    for name in names:
        assert benchmark.deck_path(name).is_file()
        assert name in benchmark.CELLS
