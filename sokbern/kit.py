import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sokbern.limits.toml"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return root


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: sokbern supports {KIT} only")
    return pdk_root()


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"limits file {path} is missing")
    data = tomllib.loads(path.read_text())
    check_kit(data.get("kit", ""))
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("res", "typ"), entry.get("cap", "typ")) for entry in data.get("corner", [])]
    if not found:
        raise KitError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise KitError(f"no corner named {name!r} in {path}")


def model_lines(corner, mismatch=False):
    """The .lib lines that load the kit's models at one corner, as signoff's benches get them."""
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{end}",
            f".lib {folder}/cornerRES.lib res_{corner.res}{end}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}{end}"]


def prepare_run(folder):
    """Write the kit's .spiceinit beside the deck, where ngspice looks for it, set to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # ngspice runs two OpenMP threads unless num_threads says otherwise; OMP_NUM_THREADS does not change that.
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\nset num_threads=1\n")
    return folder


def failed(line):
    """An ngspice complaint; a printed figure whose name starts with 'error' is none."""
    if re.match(r"^\s*\w+\s*=\s*\S+", line):
        return False
    return (line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
            or "Timestep too small" in line or "Unable to open" in line
            or "is not available or has zero length" in line)


def environment():
    """The environment of an ngspice run, with the kit that its .spiceinit names."""
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT)


def ngspice(deck, folder, max_steps=None):
    """Run one ngspice job on one thread in its own folder; returns its standard output."""
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = prepare_run(folder)
    done = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, env=environment(),
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines() if failed(line)]
    if done.returncode != 0 or bad:
        raise KitError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text
