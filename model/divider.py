"""div4's delays at one corner from a short transistor transient, for the model's divider."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import kit  # noqa: E402
import line  # noqa: E402

PERIOD = 4e-9
CYCLES = 10
# the first two divided cycles leave the operating point
SKIP = 2 * 4 * PERIOD + 1e-9
CEILING = 10e-12


def deck(header, netlist, vdd):
    return "\n".join([
        "* div4 on a refbuf edge with its loads in kawa_top",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap rshunt=1e12 klu",
        f"vsup vdd 0 {vdd:.6g}",
        f"vref src 0 pulse(0 {vdd:.6g} 1n {line.EDGE:g} {line.EDGE:g} {PERIOD / 2 - line.EDGE:g} {PERIOD:g})",
        "rsrc src ref 50",
        "xref ref launch vdd 0 refbuf",
        "xdiv launch clk_core clk_phase vdd 0 div4",
        "cw_core clk_core 0 5f",
        "cw_phase clk_phase 0 5f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {1e-9 + CYCLES * 4 * PERIOD:.6g} 0 {CEILING:g}",
        "wrdata waves.txt v(launch) v(xdiv.h1) v(xdiv.h2) v(clk_core) v(clk_phase)",
        ".endc",
        ".end",
        "",
    ])


def following(earlier, later):
    """Delay from each edge of earlier to the first edge of later after it."""
    delays = []
    for edge in earlier:
        after = later[later > edge]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise RuntimeError("no edge follows its cause")
    return float(np.mean(delays))


def delays(t, waves, vdd):
    """Toggle, nor and phase buffer delays from the waveforms of launch, h1, h2, clk_core and clk_phase.

    h1 toggles on the fall of launch and h2 on the rise of h1, clk_core is their nor, and clk_phase
    follows h2 through two inverters.
    """
    t = np.asarray(t, float)
    half = vdd / 2
    edges = {}
    for name, v in waves.items():
        v = np.asarray(v, float)
        edges[name] = (line.crossings(t, v, half, True), line.crossings(t, v, half, False))
        edges[name] = tuple(e[e >= SKIP] for e in edges[name])
    launch, h1, h2, core, phase = (edges[name] for name in ("launch", "h1", "h2", "clk_core", "clk_phase"))
    if any(min(len(rises), len(falls)) < 3 for rises, falls in (h1, h2, core, phase)):
        raise RuntimeError("div4 did not divide in the transient")
    first = following(launch[1], np.sort(np.concatenate(h1)))
    second = following(h1[0], np.sort(np.concatenate(h2)))
    # every clk_core edge follows the h1 or h2 edge just before it
    causes = np.sort(np.concatenate(h1 + h2))
    core_edges = np.sort(np.concatenate(core))
    nor = float(np.mean([edge - causes[causes < edge][-1] for edge in core_edges if np.any(causes < edge)]))
    buffer = following(np.sort(np.concatenate(h2)), np.sort(np.concatenate(phase)))
    return {"toggle1": first, "toggle2": second, "nor": nor, "phase": buffer}


def measure(header, netlist, folder):
    vdd = line.supply(header)
    folder = Path(folder)
    kit.run(deck(header, netlist, vdd), folder)
    path = folder / "waves.txt"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"unreadable div4 waveforms in {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 6 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"unreadable div4 waveforms in {path}")
    names = ("launch", "h1", "h2", "clk_core", "clk_phase")
    return delays(data[:, 0], dict(zip(names, data[:, 1:].T)), vdd)
