"""The kit's corner headers for the tuning runs, read from the project's locked limits (its [[corner]] tables).

A tuning run is a plain ngspice deck started here, outside signoff: header() writes the same model selection
that signoff writes for a corner (MOS, resistor, capacitor, HBT and diode libraries, temperature, supplies), and
spiceinit() the kit's OSDI lines. One thread a run.
"""

import os
import shutil
import subprocess
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


@lru_cache(maxsize=None)
def corners():
    """name -> corner table, from signoff/ridgeband_lna.limits.toml."""
    data = tomllib.loads((ROOT / "signoff/ridgeband_lna.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def header(corner):
    c = corners()[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    m = f"{pdk}/{MODELS}"
    proc = c["process"]
    lines = [f"* tuning run at {corner}",
             f".lib {m}/cornerMOSlv.lib mos_{proc}", f".lib {m}/cornerMOShv.lib mos_{proc}",
             f".lib {m}/cornerRES.lib res_{c.get('res', 'typ')}", f".lib {m}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
             f".lib {m}/cornerHBT.lib hbt_{c.get('hbt', 'typ')}", f".lib {m}/cornerDIO.lib dio_{proc}",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {pdk}/{OSDI}/{n}\n" for n in names)


def errors(log_text):
    """The lines of an ngspice log that void its run."""
    return [l for l in log_text.splitlines() if l.strip().lower().startswith(("error", "fatal"))]


def run(deck_text, folder, name):
    """Write deck_text as folder/name.sp (with a .spiceinit beside it), run ngspice -b on it, return stdout.

    Raises RuntimeError when ngspice is missing, exits non-zero or prints an error line.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != spiceinit():
        # written whole under another name, then renamed: runs started together in one folder never read half
        tmp = folder / f".spiceinit.{os.getpid()}.{name}"
        tmp.write_text(spiceinit())
        os.replace(tmp, init)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    proc = subprocess.run([exe, "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(out)
    bad = errors(out)
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path} (rc {proc.returncode}): {bad[:3]}")
    return out
