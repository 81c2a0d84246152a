import os
import re
import shutil
import subprocess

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


# ONE THREAD A RUN
def threads_deck(tmp_path):
    """An operating point of one PSP device, then the thread count of the ngspice process that ran it."""
    script = tmp_path / "threads.sh"
    # The shell may sit below a shell of ngspice's own, so the script climbs at most four parents to ngspice.
    script.write_text('process=$PPID\nfor step in 1 2 3 4; do\n'
                      '  [ "$(cat /proc/$process/comm)" = ngspice ] && break\n'
                      "  process=$(cut -d' ' -f4 /proc/$process/stat)\ndone\n"
                      '[ "$(cat /proc/$process/comm)" = ngspice ] && grep Threads /proc/$process/status\n')
    deck = tmp_path / "threads.sp"
    deck.write_text("\n".join(["* threads", *kit.model_lines(kit.corner("tt")), "vd d 0 1.2", "vg g 0 0.6",
                               "xn d g 0 0 sg13_lv_nmos w=1u l=0.13u", ".control", "op", f"shell sh {script}",
                               ".endc", ".end", ""]))
    return deck


def test_an_ngspice_run_has_one_thread(tmp_path):
    text = kit.ngspice(threads_deck(tmp_path), tmp_path / "run")
    assert re.search(r"^Threads:\s+1$", text, re.M), text[-500:]


def test_the_kit_spiceinit_alone_gives_two_threads(tmp_path):
    """The check above would see a second thread: the kit's own .spiceinit leaves ngspice at two."""
    folder = kit.prepare_run(tmp_path / "run")
    shutil.copy(kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = dict(kit.environment(), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(threads_deck(tmp_path))], cwd=folder, env=env, capture_output=True,
                          text=True)
    assert re.search(r"^Threads:\s+2$", done.stdout, re.M), done.stdout[-500:]
