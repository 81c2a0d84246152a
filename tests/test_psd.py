import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from sokbern import cli, psd
from sokbern.noise_map import Map, MapError, Tap, orbit

ROOT = Path(__file__).resolve().parents[1]
SEED = 0
TAP = ["--tap-next", "0.205558", "--tap-decision-now-ua", "-0.888843", "--tap-decision-before-ua", "0.129534"]
WEIGHTS = (0.205558, -0.888843, 0.129534)


def white():
    return np.random.default_rng(SEED).uniform(-1, 1, 2 ** 14)


def closed_form_span():
    bins = 2 * np.pi * np.arange(1, 10) / psd.SEGMENT
    density = 1 / (5 / 4 - np.cos(bins))
    return 10 * math.log10(density.max() / density.min())


# ESTIMATOR
def test_white_uniform_sequence_spans_at_most_0_7_db():
    assert psd.span_db(white()) <= 0.7


def test_first_order_sequence_matches_its_closed_form():
    noise = np.random.default_rng(SEED).uniform(-1, 1, 2 ** 14 + 64)
    sequence = lfilter([1.0], [1.0, -0.5], noise)[64:]
    assert abs(psd.span_db(sequence) - closed_form_span()) <= 0.3


def test_closed_form_span_by_hand():
    # (5/4 - cos(2 pi 9/32)) / (5/4 - cos(2 pi/32)) = (1.25 + 0.19509) / (1.25 - 0.98079) = 5.368, 7.298 dB
    assert closed_form_span() == pytest.approx(7.298, abs=1e-3)


def test_mean_is_removed_once():
    assert psd.span_db(white() + 5.0) == pytest.approx(psd.span_db(white()), abs=1e-9)


def test_per_segment_detrending_patch_fails_the_white_test(tmp_path):
    shutil.copytree(ROOT / "sokbern", tmp_path / "sokbern")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/cases/psd_detrend.patch")],
                   check=True)
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    where = subprocess.run([sys.executable, "-c", "import sokbern.psd; print(sokbern.psd.__file__)"],
                           env=environment, capture_output=True, text=True, check=True, cwd=tmp_path)
    assert where.stdout.strip().startswith(str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", str(tmp_path),
                             f"{ROOT}/tests/test_psd.py::test_white_uniform_sequence_spans_at_most_0_7_db"],
                            env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 failed" in result.stdout


@pytest.mark.parametrize("samples", [np.ones(2 ** 14), np.full(2 ** 14, np.nan), np.zeros(64), np.zeros((2, 4096))])
def test_degenerate_records_fail(samples):
    with pytest.raises(MapError):
        psd.span_db(samples)


# FIGURE
def run(arguments, capsys):
    code = cli.main(["psd", *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_figure_prints_both_lines(capsys):
    code, out, _ = run(["--b", "1.93", "--a-pos-ua", "20", "--a-neg-ua", "20", "--map-offset-na", "0", *TAP], capsys)
    lines = out.splitlines()
    assert code == 0 and [line.split(" = ")[0] for line in lines] == ["psd_flatness_db", "psd_raw_flatness_db"]
    tapped, raw = (float(line.split(" = ")[1]) for line in lines)
    assert tapped < 1.5 < 3.5 < raw


def test_worst_of_the_eight_starts(monkeypatch):
    spans = iter([0.5, 3.0, 1.2, 4.0] + [0.1, 0.2] * 6)
    monkeypatch.setattr(psd, "span_db", lambda samples: next(spans))
    assert psd.flatness(Map(1.93, 20, 20), Tap(*WEIGHTS)) == (1.2, 4.0)
    spans = iter([1.2, 4.0, 0.5, 3.0] + [0.1, 0.2] * 6)
    monkeypatch.setattr(psd, "span_db", lambda samples: next(spans))
    assert psd.flatness(Map(1.93, 20, 20), Tap(*WEIGHTS)) == (1.2, 4.0)


def test_figure_with_the_new_tap_is_that_of_the_old_form():
    # The old form read x[n] and x[n-1] from stage 2: o[n] = x[n+1] - g1 x[n] - g2 x[n-1] on the same iterates.
    chaotic = Map(1.93, 20, 20)
    old = max(psd.span_db(x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2])
              for x in (orbit(chaotic, share * 20, psd.ITERATES) for share in psd.STARTS))
    new, _ = psd.flatness(chaotic, Tap.from_gains(0.369, -0.050, 1.93, 20))
    assert 1.0 < old < 1.1
    assert abs(new - old) <= 1e-9


@pytest.mark.parametrize("a_pos, a_neg", [(20.3, 19.7), (19.7, 20.3)])
def test_unequal_branches_move_the_tap_by_a_constant_that_the_mean_removes(a_pos, a_neg):
    chaotic = Map(1.93, a_pos, a_neg)
    old = max(psd.span_db(x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2])
              for x in (orbit(chaotic, share * chaotic.a, psd.ITERATES) for share in psd.STARTS))
    assert abs(psd.flatness(chaotic, Tap.from_gains(0.369, -0.050, 1.93, chaotic.a))[0] - old) <= 1e-9


def test_figure_from_the_hand_weights_is_that_of_the_gains(capsys):
    code, out, _ = run(["--b", "1.93", "--a-pos-ua", "20", "--a-neg-ua", "20", "--map-offset-na", "0", *TAP], capsys)
    figure = float(out.splitlines()[0].split(" = ")[1])
    exact, _ = psd.flatness(Map(1.93, 20, 20), Tap.from_gains(0.369, -0.050, 1.93, 20))
    assert code == 0 and figure == pytest.approx(exact, abs=1e-3)


def test_tap_with_swapped_decision_signs_does_not_whiten():
    tap = Tap(WEIGHTS[0], -WEIGHTS[1], -WEIGHTS[2])
    assert psd.flatness(Map(1.93, 20, 20), tap)[0] > 1.5


def test_escaping_orbit_fails(capsys):
    code, out, err = run(["--b", "1.98", "--a-pos-ua", "20", "--a-neg-ua", "20", "--map-offset-na", "500", *TAP], capsys)
    assert code == 1 and out == "" and "left the box" in err


def test_escaping_orbit_at_half_a_microampere_at_the_discriminator_fails():
    with pytest.raises(MapError, match="left the box"):
        psd.flatness(Map(1.98, 20, 20, 0.5), Tap(*WEIGHTS))


def test_missing_option_fails(capsys):
    code, _, err = run(["--b", "1.93", "--a-pos-ua", "20", "--a-neg-ua", "20", *TAP], capsys)
    assert code == 1 and "--map-offset-na" in err


@pytest.mark.parametrize("flag", ["--tap-next", "--tap-decision-now-ua", "--tap-decision-before-ua"])
def test_missing_tap_weight_fails(capsys, flag):
    given = TAP[:TAP.index(flag)] + TAP[TAP.index(flag) + 2:]
    code, _, err = run(["--b", "1.93", "--a-pos-ua", "20", "--a-neg-ua", "20", "--map-offset-na", "0", *given], capsys)
    assert code == 1 and f"missing {flag}" in err


def test_old_tap_option_is_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        run(["--b", "1.93", "--a-pos-ua", "20", "--a-neg-ua", "20", "--map-offset-na", "0", *TAP,
             "--tap-now", "-0.0858"], capsys)
    assert stopped.value.code == 2


def test_nothing_given_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, err = run([], capsys)
    assert code == 1 and "no map given" in err


FIGURES = """Circuit: transfer
b = 1.93
a_pos_ua = 20.0
a_neg_ua = 20.0
map_offset_na = 0
tap_next = 0.205558
tap_decision_now_ua = -0.888843
tap_decision_before_ua = 0.129534
"""


def test_post_script_reads_the_run_log(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(FIGURES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, _ = run([], capsys)
    assert code == 0 and out.startswith("psd_flatness_db = ")


@pytest.mark.parametrize("text, words", [
    (FIGURES.replace("b = 1.93", "b = 1.9x3"), "does not give b"),
    (FIGURES.replace("a_neg_ua = 20.0", "a_neg_ua = nan"), "does not give a_neg_ua"),
    (FIGURES.replace("tap_decision_now_ua = -0.888843", "tap_decision_now_ua = -0.888843 uA"),
     "does not give tap_decision_now_ua"),
    (FIGURES.replace("tap_next = 0.205558\n", ""), "lacks tap_next"),
    (FIGURES.replace("tap_decision_before_ua = 0.129534\n", ""), "lacks tap_decision_before_ua"),
    (FIGURES.replace("tap_decision_now_ua", "tap_now"), "lacks tap_decision_now_ua"),
    (FIGURES.replace("tap_next = 0.205558", "tap_next = 0"), "x\\[n\\+1\\] weight is zero"),
    (FIGURES + "b = 1.95\n", "given twice"),
    (FIGURES.replace("b = 1.93", "b = 0.98"), "not chaotic"),
    (FIGURES.replace("a_pos_ua = 20.0", "a_pos_ua = -20"), "must be positive"),
    ("", "lacks b"),
])
def test_garbled_figures_fail(tmp_path, text, words):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MapError, match=words):
        psd.from_figures(psd.read_figures(path))


def test_missing_figures_file_fails(tmp_path, capsys):
    code, _, err = run(["--figures", str(tmp_path / "absent.log")], capsys)
    assert code == 1 and "no file" in err


def test_file_and_options_together_fail(tmp_path, capsys):
    (tmp_path / "run.log").write_text(FIGURES)
    code, _, err = run(["--figures", str(tmp_path / "run.log"), "--b", "1.93"], capsys)
    assert code == 1 and "not both" in err
