"""Start-up state of kawa_top's divider and detector latch for a transient deck's operating point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import edges  # noqa: E402

# levels as fractions of the supply, with the reference low
# div4 on both toggles low, so clk_core is high and rises next at the fourth reference fall, as the
# loop model's divider does from reset
DIV4 = {
    "h1": 0, "s1n1": 0, "s1n2": 1,
    "h2": 0, "s2n1": 1, "s2n2": 1,
}
# detector nand latch on q low, the reset state of the model's decision latch
DETECTOR = {"q": 0, "qb": 1}


def levels(top="xcore", q="q"):
    """Start-up level of each node as a fraction of the supply, by its name in the deck."""
    if not top or not q or any(c.isspace() or c in "().=" for c in top + q):
        raise ValueError(f"bad instance or net name: {top!r}, {q!r}")
    names = {f"{top}.xdiv4.{node}": level for node, level in DIV4.items()}
    names[q] = DETECTOR["q"]
    names[f"{top}.qb"] = DETECTOR["qb"]
    return names


def startup_ic(vdd, top="xcore", q="q"):
    """.ic lines for the kawa_top instance `top`, whose q port is the deck's net `q`.

    While the reference is low, s1n1, s1n2 and h2 have no DC path and the detector's latch holds
    either state, so the operating point leaves them where leakage and rshunt put them, which
    differs between corners (doc/notes/startup.md)."""
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} is not a positive voltage")
    return ["* divider and detector latch start in one state (startup note)",
            ".ic " + " ".join(f"v({name})={vdd * level:g}" for name, level in levels(top, q).items())]


def first_core_rise(t, ref, clk_core, vdd):
    """Time from the first reference rise to the first clk_core rise after it, at half supply."""
    half = float(vdd) / 2
    if not (np.isfinite(half) and half > 0):
        raise ValueError(f"supply {vdd} is not a positive voltage")
    ref_rise = edges.crossings(t, ref, half, "rise")
    if ref_rise.size == 0:
        raise ValueError("the reference never rises")
    core_rise = edges.crossings(t, clk_core, half, "rise")
    core_rise = core_rise[core_rise > ref_rise[0]]
    if core_rise.size == 0:
        raise ValueError("clk_core never rises after the first reference edge")
    return float(core_rise[0] - ref_rise[0])
