"""SKY130 model cards and corner settings for design sweeps run outside signoff."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 25, "rc": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rc": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rc": "low"},
}

# Every deck whose delays are compared with another deck's runs with these options and ceiling.
# abstol is raised from 1 pA because the ff deck at -40 C spent 35 Newton iterations a point on a
# current that never settled to it. trtol is the 1 that ngspice takes by itself once an XSPICE
# device is in the deck, so decks with and without the logic truncate alike.
DECK_OPTIONS = ".options method=trap rshunt=1e12 klu abstol=1e-10 trtol=1"
STEP_CEILING = 20e-12

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset numdgt=10\n"


def pdk_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"no sky130 model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"no section {name} in {path}")
    for line in body[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False):
    """Model and corner lines for one corner name of CORNERS."""
    try:
        spec = CORNERS[corner]
    except KeyError:
        raise SystemExit(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}") from None
    text = "\n".join(_section(pdk_lib(), spec["process"] + ("_mm" if mismatch else "")))
    if spec["rc"] != "nom":
        # the kit pairs its passive corners with typical devices only, so they are swapped in here
        rc = spec["rc"]
        text = text.replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
        text = text.replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}")
    return text + f"\n.temp {spec['temp']}\n.param vdd={spec['vdd']}\n"


def run(deck, folder=None):
    """Run a deck in batch mode and return its log; a non-zero exit or an error line raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="kawa-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")
    return log
