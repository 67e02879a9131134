#!/usr/bin/env python3
"""Closed loop at one corner in the two-run form: the loop model settles from preset codes with a
phase error, and the transistor loop settles from the same presets and holds ten reference cycles.
The supply ripple runs in a second transistor deck started on the lock codes, beside the step deck."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the model package goes ahead of bench/model.py
for folder in (ROOT / "bench", ROOT / "tools", ROOT):
    sys.path.insert(0, str(folder))

import cosim_ports  # noqa: E402
import guard  # noqa: E402
import kit  # noqa: E402
import line  # noqa: E402
import pdrace  # noqa: E402
import startup  # noqa: E402
from measure import edges, waves  # noqa: E402
from model import blocks, fit  # noqa: E402
from model import run as model_run  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
CORE = 4 * PERIOD
SEGMENTS = 6
GUARD = guard.GUARD
FINE_MAX = 127
PHASE_ERROR_CODES = 6
# The line's filtered rail starts at the rail run's settled voltage, so reset is released one ns
# after the first reference edge, as in the model. The presets load on the first core clock after
# release. The rail rises by a few mV until then, because the line draws less current before the
# reference and on the reset codes, and it has settled back by the first decision.
RESET_RELEASE_NS = 2.0
# The reset codes sit in the guard, so q asks for a longer line until the presets have loaded
# and raced; the crossing detector is armed only after that.
ARM_NS = RESET_RELEASE_NS + 4 * CORE * 1e9
# Three core clocks of start-up and 24 decisions, over twice the 9 that the preset asks for,
# because the loop's line has started up to 47 ps away from the fitted line.
LATEST_SETTLE_NS = RESET_RELEASE_NS + (3 + 24) * CORE * 1e9
HELD_CYCLES = 10
RIPPLE_CYCLES = 2
RIPPLE_HZ = 25e6
RIPPLE_PP = 10e-3
# the ripple deck starts on the lock codes and settles for seven core clocks after release, enough
# for the few ps between the fitted lock code and the transistor line
RIPPLE_START_NS = RESET_RELEASE_NS + 7 * CORE * 1e9
RIPPLE_STOP_NS = RIPPLE_START_NS + RIPPLE_CYCLES / RIPPLE_HZ * 1e9
STATIC_LIMIT = 12e-12
MIN_SIGNED_DECISIONS = 3
CODE_DELAY = 300e-12
BLOCKS = ("refbuf", "line", "bbpd", "div4", "combiner", "outdrv")
PROBES = ("ref", "tap0", "tap6", "out", "lock", "vdd", "isup", "clk_core", "q", "fine_sum", "vline")
# the rail run: 3.2 RC of the filter at tt, three samples 3 periods apart for the extrapolation
RAIL_PERIODS = 10
RAIL_SPACING = 3
RAIL_RUNS = 2
RAIL_NODE = "xcore.xline.vline"
# rail in the initial error's cycle against its mean over the held cycles; 1 mV moves the line by
# about 4 ps
RAIL_START_LIMIT = 1e-3
# drop of the filtered rail at lock in the rail runs of loop run r11 (V, doc/notes/loop-corners.md);
# the first fit is made on it and kept when the rail run at its lock code lands within RAIL_KEEP
PRIOR_DROP = {"tt": 17.09e-3, "ss": 18.90e-3, "ff": 15.53e-3}
RAIL_KEEP = 0.25e-3
CONVERGENCE_FAILURE = "Too many iterations without convergence"


def schedule(halt_ns):
    """Held window and end of a step run halted at halt_ns, by the detector's first crossing or by the latest settle.

    The run goes on one period past the held cycles, so the last held error has arrived at tap6."""
    window = halt_ns + PERIOD * 1e9
    held_end = window + HELD_CYCLES * PERIOD * 1e9
    return {"halt": halt_ns, "window": window, "held_end": held_end, "stop": held_end + PERIOD * 1e9}


def limit_ns():
    """Longest step run the bench allows: the latest settle and the held cycles."""
    return schedule(LATEST_SETTLE_NS)["stop"] + 1.0


def supply_of(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise SystemExit(f"no '.param vdd=' in {header}")
    return float(found[1])


# presets

def preset_codes(coarse, fine, error_codes=PHASE_ERROR_CODES):
    """Every segment at the lock code plus error_codes, so the line starts 6 * error_codes LSB long."""
    fine_start = fine + error_codes
    if not GUARD <= fine_start <= FINE_MAX - GUARD:
        raise RuntimeError(f"preset fine code {fine_start} lies in the guard")
    return {"coarse": coarse, "fine": [fine_start] * SEGMENTS, "trim": [0] * SEGMENTS}


def write_preset(path, presets, pd_trim):
    """Preset words of the cosim wrapper; the last word starts the logic in TRACK from them."""
    words = [presets["coarse"], *presets["fine"], pd_trim, *[value & 0xFF for value in presets["trim"]], 1]
    path.write_text("".join(f"{word:02x}\n" for word in words))


# lock code

def lock_codes(line_fit, error_codes=PHASE_ERROR_CODES):
    """Lock code of the fitted line at T/6 and the line error of the preset, from the model's own fit.

    The fine weights are fitted at the coarse code where the logic's search ends, so the lock code
    is taken there and must lie in the guarded fine range.
    """
    target = PERIOD / SEGMENTS
    coarse = line_fit["fine_coarse"]
    delays = [fit.segment_delay(line_fit, coarse, fine) for fine in range(FINE_MAX + 1)]
    fine = min(range(GUARD, FINE_MAX - GUARD + 1), key=lambda code: abs(delays[code] - target))
    if not min(delays[GUARD], delays[FINE_MAX - GUARD]) <= target <= max(delays[GUARD], delays[FINE_MAX - GUARD]):
        raise RuntimeError(f"T/6 = {target * 1e12:.1f} ps lies outside the guarded fine range of coarse {coarse}")
    preset = fine + error_codes
    if preset > FINE_MAX - GUARD:
        raise RuntimeError(f"preset fine code {preset} lies in the guard")
    return {"coarse": coarse, "fine": fine, "lsb": (delays[FINE_MAX] - delays[0]) / FINE_MAX,
            "preset_error": SEGMENTS * delays[preset] - PERIOD}


# reset

def reset_source(net):
    """The logic's reset, active low, released at RESET_RELEASE_NS. While it is low every segment's
    strobe is held open, so the code latches take their bus from the operating point on whatever
    state they would power up in (doc/notes/latch-startup.md)."""
    release = RESET_RELEASE_NS
    return f"v{net} {net} 0 pwl(0 0 {release:g}n 0 {release + 0.1:g}n {{vdd}})"


# the line's filtered rail

def rail_deck(header, netlist, vdd, coarse, fine, pd_trim):
    """The core with every segment held on one code and no logic, for the line's filtered rail."""
    codes = []
    for k in range(1, SEGMENTS + 1):
        codes += [(f"c{k}_{i}", coarse >> i & 1) for i in range(4)]
        codes += [(f"f{k}_{i}", fine >> i & 1) for i in range(7)]
    selects = [("a0", 1), ("b6", 1)] + [(f"a{i}", 0) for i in range(1, 7)] + [(f"b{i}", 0) for i in range(6)]
    selects += [(f"k{i}", pd_trim >> i & 1) for i in range(5)]
    pd_ports = " ".join([f"a{i}" for i in range(7)] + [f"b{i}" for i in range(7)] + [f"k{i}" for i in range(5)])
    half = PERIOD / 2
    lines = [
        "* kawa-edge line rail at one code",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'spice' / 'line.spice'}",
        f".include {ROOT / 'spice' / 'kawa_top.spice'}",
        kit.DECK_OPTIONS,
        "vsup vdd 0 {vdd}",
        f"vref src 0 pulse(0 {{vdd}} 1n 100p 100p {half - 100e-12:g} {PERIOD:g})",
        "rsrc src ref 50",
        f"xcore ref out clk_core clk_phase q cal ld rstn {pd_ports}",
        "+ " + " ".join(name for name, _ in codes),
        "+ vdd 0 kawa_top",
        "cload out 0 200f",
        "vcal cal 0 0",
        "vld ld 0 {vdd}",
        reset_source("rstn"),
        *[f"v{name} {name} 0 {{vdd*{level}}}" for name, level in codes + selects],
        *startup.startup_ic(vdd),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {kit.STEP_CEILING:g} {1e-9 + RAIL_PERIODS * PERIOD:g} 0 {kit.STEP_CEILING:g}",
        "let vline = v(xcore.xline.vline)",
        "wrdata rail.txt vline",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def period_means(t, v, start, period, count):
    """Mean of v over each of count periods from start."""
    means = []
    for k in range(count):
        inside = (t >= start + k * period) & (t <= start + (k + 1) * period)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples in period {k}")
        means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.array(means)


def settled_value(means, spacing):
    """Final value of a first-order settling from three period means `spacing` apart (Aitken)."""
    if means.size < 2 * spacing + 1:
        raise ValueError(f"{means.size} period means for a spacing of {spacing}")
    first, middle, last = means[-1 - 2 * spacing], means[-1 - spacing], means[-1]
    ratio = (last - middle) / (middle - first) if middle != first else float("nan")
    if not 0 < ratio < 0.9:
        raise ValueError(f"the rail is not settling geometrically (ratio {ratio:.3g})")
    return float(last + (last - middle) * ratio / (1 - ratio))


def rail_voltage(header, netlist, folder, vdd, coarse, fine, pd_trim):
    """Settled voltage of the line's filtered rail at one code and the reference rate."""
    folder = Path(folder)
    usage = simulate(rail_deck(header, netlist, vdd, coarse, fine, pd_trim), folder, name="rail")
    data = waves.read_wrdata(folder / "rail.txt", names=("vline",))
    means = period_means(data["time"], data["vline"], 1e-9, PERIOD, RAIL_PERIODS)
    return settled_value(means, RAIL_SPACING), usage["cpu_s"]


def fit_on_rail(header, netlist, folder, vdd, race, supply):
    """Line fit and lock codes with the segments on the filtered rail, and that rail's settled voltage.

    The first fit is made on supply, the rail a prior expects at lock. The rail run then holds the
    segments on the fitted lock code; where it lands more than RAIL_KEEP from the rail of the fit,
    the line is refitted on the rail run's voltage, at most RAIL_RUNS rail runs in all.
    """
    parameters = blocks.measure(header, netlist, folder / "model0", PERIOD, race=race, segment_supply=supply)
    codes = lock_codes(parameters["line"])
    print(f"fit0_drop_mv = {(vdd - supply) * 1e3:.4g}")
    for attempt in range(RAIL_RUNS):
        rail, cpu = rail_voltage(header, netlist, folder / f"rail{attempt}", vdd, codes["coarse"], codes["fine"],
                                 race["pd_trim"])
        print(f"rail{attempt}_code = {codes['coarse']} {codes['fine']}")
        print(f"rail{attempt}_drop_mv = {(vdd - rail) * 1e3:.4g}")
        print(f"rail{attempt}_cpu_s = {cpu:.1f}")
        if abs(rail - supply) <= RAIL_KEEP:
            break
        if attempt == RAIL_RUNS - 1:
            raise RuntimeError(f"the rail at the lock code ({(vdd - rail) * 1e3:.4g} mV of drop) is still "
                               f"{abs(rail - supply) * 1e3:.3g} mV from the fit's after {RAIL_RUNS} rail runs")
        supply = rail
        parameters = blocks.measure(header, netlist, folder / f"model{attempt + 1}", PERIOD, race=race,
                                    segment_supply=supply)
        codes = lock_codes(parameters["line"])
        print(f"fit{attempt + 1}_drop_mv = {(vdd - supply) * 1e3:.4g}")
    print(f"rail_runs = {attempt + 1}")
    print(f"rail_drop_mv = {(vdd - rail) * 1e3:.4g}")
    print(f"lock_code_on_rail = {codes['coarse']} {codes['fine']}")
    return rail, parameters, codes


def first_supply(corner, vdd):
    """Rail of the first fit: the corner's prior drop at lock, or the main rail less the largest prior."""
    return vdd - PRIOR_DROP.get(corner, max(PRIOR_DROP.values()))


def model_error(settle_model, settle_transistor):
    """Settling-time disagreement of the model in percent of the transistor loop's."""
    if not (np.isfinite(settle_model) and np.isfinite(settle_transistor)) or settle_transistor <= 0:
        raise ValueError(f"settling times {settle_model!r} and {settle_transistor!r} can't be compared")
    return 100 * abs(settle_model - settle_transistor) / settle_transistor


# logic through d_cosim

def analog_net(signal):
    """Net of the core that a logic output drives."""
    found = re.fullmatch(r"(fine|coarse)(\d)\[(\d)\]", signal)
    if found:
        return f"{'f' if found[1] == 'fine' else 'c'}{found[2]}_{found[3]}"
    found = re.fullmatch(r"pd_sel_([ab])\[(\d)\]", signal)
    if found:
        return f"{found[1]}{found[2]}"
    found = re.fullmatch(r"pd_trim\[(\d)\]", signal)
    if found:
        return f"k{found[1]}"
    return signal


def logic_lines():
    names = cosim_ports.output_bit_names()
    digital = [cosim_ports.default_net(name) for name in names]
    analog = [analog_net(name) for name in names]
    lines = [
        "* logic, its clock and decision inputs and its outputs",
        cosim_ports.model_line(delay=100e-12),
        cosim_ports.adc_bridge_model(delay=20e-12),
        cosim_ports.dac_bridge_model(edge=100e-12),
        reset_source("rst"),
        *cosim_ports.adc_bridge_lines(["clk_core", "clk_phase", "q", "rst"],
                                      ["clk_core_d", "clk_phase_d", "q_d", "rst_d"]),
        cosim_ports.element_line("alogic", cosim_ports.inputs(clk="clk_core_d", q="q_d", rst="rst_d",
                                                              phase="clk_phase_d"),
                                 cosim_ports.outputs()),
        "",
        "* code flops' clock-to-output",
        f".model code_flop d_buffer(rise_delay={CODE_DELAY:g} fall_delay={CODE_DELAY:g} input_load=1e-15)",
    ]

    # logic outputs reach the core through a standard cell's output resistance
    for bit, name in enumerate(names):
        source = digital[bit]
        if re.fullmatch(r"(fine|coarse)\d\[\d\]", name):
            lines.append(f"acode_{bit} {source} {source}q code_flop")
            source += "q"
        lines.append(f"adac_{bit} [ {source} ] [ {analog[bit]}_drv ] kawa_dac")
        lines.append(f"rdrv_{bit} {analog[bit]}_drv {analog[bit]} 1k")
    return lines


# behavioural stand-ins, same names and ports as the transistor blocks

def behavioural_line(table, coarse_code):
    """Segment as a slewed ramp: the code sets the ramp current, so delay = C dV / I."""
    low, high = table[coarse_code, 0], table[coarse_code, FINE_MAX]
    step = (table[min(coarse_code + 1, 15), 0] - low) if coarse_code < 15 else (low - table[coarse_code - 1, 0])
    lsb = (high - low) / FINE_MAX
    coarse_weight = " + ".join(f"{1 << i}*(v(c{i})>v(vdd)/2 ? 1 : 0)" for i in range(4))
    fine_weight = " + ".join(f"{1 << i}*(v(f{i})>v(vdd)/2 ? 1 : 0)" for i in range(7))
    return [
        ".subckt segment in cal_in cal ld rstn c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 out vdd vss",
        # the output's own rc and threshold add about 10 ps, taken off the ramp
        f".param d0={low - coarse_code * step - 10e-12:.6g} dstep={step:.6g} dlsb={lsb:.6g} cr=100f",
        "bsel x vss v = v(cal) > v(vdd)/2 ? v(cal_in) : v(in)",
        f"bdelay dly vss v = d0 + dstep*({coarse_weight}) + dlsb*({fine_weight})",
        "bdir up vss v = 0.5*(1 + tanh((v(x) - v(vdd)/2)/0.05))",
        "bramp vss r i = cr*(v(vdd)/2 + 0.1)/v(dly) * (v(up)*tanh((v(vdd) + 0.1 - v(r))/0.05) "
        "- (1 - v(up))*tanh((v(r) + 0.1)/0.05))",
        "cr r vss {cr}",
        "rleak r vss 10meg",
        "bout sharp vss v = v(vdd)/2*(1 + tanh((v(r) - v(vdd)/2)/0.05))",
        "rout sharp out 100",
        "cout out vss 100f",
        ".ends",
    ]


BEHAVIOURAL = {
    "refbuf": [
        ".subckt refbuf in out vdd vss",
        "bcomp x vss v = v(vdd)/2*(1 + tanh((v(in) - v(vdd)/2)/0.05))",
        "rslew x out 100",
        "cslew out vss 100f",
        ".ends",
    ],
    "bbpd": [
        ".subckt bbpd t0 t1 t2 t3 t4 t5 t6 a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 k0 k1 k2 k3 k4 q qb vdd vss",
        "abbpd_in [ t0 t6 ] [ clk_d data_d ] bbpd_adc",
        "abbpd_ff data_d clk_d NULL NULL q_d qb_d bbpd_ff",
        "abbpd_out [ q_d qb_d ] [ q qb ] bbpd_dac",
        ".model bbpd_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)",
        ".model bbpd_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)",
        ".model bbpd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)",
        ".ends",
    ],
    "div4": [
        ".subckt div4 clk out phase vdd vss",
        "adiv_in [ clk ] [ clk_d ] div_adc",
        "adiv_inv clk_d clkb_d div_inv",
        "adiv_ff1 h1_d clkb_d NULL NULL h1b_d h1_d div_ff",
        "adiv_ff2 h2_d h1_d NULL NULL h2b_d h2_d div_ff",
        "adiv_nor [ h1_d h2_d ] core_d div_nor",
        "adiv_out [ core_d h2_d ] [ out phase ] div_dac",
        ".model div_nor d_nor(rise_delay=20p fall_delay=20p)",
        ".model div_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)",
        ".model div_inv d_inverter(rise_delay=20p fall_delay=20p)",
        ".model div_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)",
        ".model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)",
        ".ends",
    ],
    "combiner": [
        ".subckt combiner t0 t1 t2 t3 t4 t5 out outb vdd vss",
        "acomb_in [ t0 t1 t2 t3 t4 t5 ] [ d0 d1 d2 d3 d4 d5 ] comb_adc",
        *[f"acomb_late{k} d{k} l{k} comb_late" for k in range(6)],
        *[f"acomb_pulse{k} [ d{k} l{k} ] p{k} comb_and" for k in range(6)],
        "acomb_set [ p0 p2 p4 ] set comb_or",
        "acomb_reset [ p1 p3 p5 ] reset comb_or",
        "acomb_latch set reset one NULL NULL q qb comb_sr",
        "acomb_one one comb_one",
        "acomb_out [ q qb ] [ out outb ] comb_dac",
        ".model comb_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)",
        ".model comb_late d_inverter(rise_delay=100p fall_delay=100p)",
        ".model comb_and d_and(rise_delay=10p fall_delay=10p)",
        ".model comb_or d_or(rise_delay=10p fall_delay=10p)",
        ".model comb_sr d_srlatch(sr_delay=20p enable_delay=20p set_delay=20p reset_delay=20p ic=0 "
        "rise_delay=20p fall_delay=20p)",
        ".model comb_one d_pullup(load=0)",
        ".model comb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p)",
        ".ends",
    ],
    "outdrv": [
        ".subckt outdrv in inb out vdd vss",
        "bdrive x vss v = v(vdd)/2*(1 + tanh((v(in) - v(inb))/0.05))",
        "rdrive x out 150",
        ".ends",
    ],
}


def netlist_for(blocks_behavioural, netlist, table, coarse):
    """Own netlist: the transistor blocks from the given netlist, behavioural ones in their place."""
    text = []
    for block in blocks_behavioural:
        if block == "line":
            text += behavioural_line(table, coarse)
        else:
            text += BEHAVIOURAL[block]
    if blocks_behavioural:
        keep = {"refbuf", "segment", "bbpd", "div4", "combiner", "outdrv"} - {
            "segment" if block == "line" else block for block in blocks_behavioural}
        text.append(_subckts(Path(netlist).read_text(), keep))
    else:
        text.append(f".include {Path(netlist).resolve()}")
    return "\n".join(text) + "\n"


def _subckts(text, keep):
    """The given subcircuits of a netlist, with what they include."""
    out, inside = [], False
    for raw in text.splitlines():
        line_text = raw.strip().lower()
        if line_text.startswith(".include"):
            target = raw.split(None, 1)[1].strip().strip("\"'")
            out.append(_subckts(Path(target).read_text(), keep))
            continue
        if line_text.startswith(".subckt"):
            inside = line_text.split()[1] in keep
        if inside:
            out.append(raw)
        if line_text.startswith(".ends"):
            inside = False
    return "\n".join(out)


# deck

def fine_sum_line(half):
    """Sum of the fine codes at the core's pins, a probe of the decisions.

    Each bit goes through a tanh 20 mV wide, because a step function in a B source stops Newton
    from converging while a bit crosses mid-rail; at the rails each term is exact."""
    bits = " + ".join(f"{1 << i}*0.5*(1 + tanh((v(f{k}_{i}) - {half:g})/0.02))"
                       for k in range(1, SEGMENTS + 1) for i in range(7))
    return f"bfine_sum fine_sum 0 v = {bits}"


def crossing_lines(half):
    """High once the detector, armed after the presets have raced, first asks for a longer line.

    The arm ramps over 100 ps and q enters through a tanh, so the probe is continuous."""
    arm = ARM_NS * 1e-9
    return [f"varm arm 0 pwl(0 0 {arm:g} 0 {arm + 100e-12:g} 1)",
            f"bcrossed crossed 0 v = v(arm)*0.5*(1 + tanh((v(q) - {half:g})/0.02))"]


def save_lines():
    return [
        "let isup = -i(vsup)",
        "let tap0 = v(xcore.tap0)",
        "let tap6 = v(xcore.tap6)",
        "let vline = v(xcore.xline.vline)",
        *[f"let {name} = v({name})" for name in ("ref", "out", "lock", "vdd", "clk_core", "q", "fine_sum")],
        "wrdata waves.txt " + " ".join(PROBES),
        "rusage totiter traniter tranpoints trantime",
    ]


# The first stop, one step after the operating point, reports the last failed Newton solve of the
# operating point's gmin or source stepping, which ngspice keeps until an analysis pauses. Every
# later pause reports a failed solve of the transient itself, so each run also ends on a stop.
FLUSH_PS = 20


def control_lines(part, stop_ns=None):
    """Step deck: run to the first crossing or the latest settle, then hold ten cycles. Ripple deck: a fixed span."""
    flush = [f"stop when time > {FLUSH_PS:g}p"]
    if stop_ns is not None or part == "ripple":
        end = stop_ns if stop_ns is not None else RIPPLE_STOP_NS
        return [*flush, f"tran {kit.STEP_CEILING:g} {(end + 1) * 1e-9:g} 0 {kit.STEP_CEILING:g}", "delete all", f"stop when time > {end:g}n", "resume",
                *save_lines()]
    hold = (2 + HELD_CYCLES) * PERIOD
    return [
        *flush,
        f"tran {kit.STEP_CEILING:g} {limit_ns() * 1e-9:g} 0 {kit.STEP_CEILING:g}",
        "delete all",
        "stop when v(crossed) > 0.5",
        f"stop when time > {LATEST_SETTLE_NS:g}n",
        "resume",
        "let halt = time[length(time) - 1]",
        f"let finish = halt + {hold:g}",
        "delete all",
        "stop when time > $&finish",
        "resume",
        'echo "halt_s = $&halt"',
        *save_lines(),
    ]


def deck(header, netlist_text, vdd, rail, stop_ns=None, part="step", start_state=True):
    """Closed-loop deck: part "step" settles from the presets, part "ripple" holds the lock codes under supply ripple."""
    if part not in ("step", "ripple"):
        raise ValueError(f"unknown deck part {part!r}")
    codes_line = " ".join(" ".join([f"c{k}_{i}" for i in range(4)] + [f"f{k}_{i}" for i in range(7)])
                          for k in range(1, SEGMENTS + 1))
    pd_ports = " ".join([f"a{i}" for i in range(7)] + [f"b{i}" for i in range(7)] + [f"k{i}" for i in range(5)])
    half = PERIOD / 2
    ripple = (f"vripple vdd vsupply sin(0 {RIPPLE_PP / 2:g} {RIPPLE_HZ:g} {RIPPLE_START_NS:g}n)" if part == "ripple"
              else "vripple vdd vsupply 0")
    lines = [
        f"* kawa-edge closed loop, {part} deck",
        f".include {Path(header).resolve()}",
        netlist_text,
        f".include {ROOT / 'spice' / 'line.spice'}",
        f".include {ROOT / 'spice' / 'kawa_top.spice'}",
        kit.DECK_OPTIONS,
        "",
        "* line's filtered rail at its settled voltage",
        f".ic v({RAIL_NODE})={rail:.6g}",
        *(startup.startup_ic(vdd) if start_state else []),
        "",
        "* supply",
        "vsup vsupply 0 {vdd}",
        ripple,
        "",
        "* reference through 50 ohm, 100 ps edges",
        f"vref src 0 pulse(0 {{vdd}} 1n 100p 100p {half - 100e-12:g} {PERIOD:g})",
        "rsrc src ref 50",
        "",
        f"xcore ref out clk_core clk_phase q cal ld rst {pd_ports}",
        f"+ {codes_line}",
        "+ vdd 0 kawa_top",
        "cload out 0 200f",
        "",
        *logic_lines(),
        fine_sum_line(vdd / 2),
        *crossing_lines(vdd / 2),
        "",
        ".control",
        "set wr_singlescale",
        "set numdgt=15",
        "set wr_vecnames",
        *control_lines(part, stop_ns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failures(log):
    """Lines of an ngspice log that fail the run.

    A failed Newton solve is reported at the next pause. At the flush stop it belongs to the
    operating point, and passes where the log shows the gmin or source stepping that recovered it;
    at any later stop it belongs to the transient and fails the run."""
    pattern = r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|\$fatal|%Error"
    lines = log.splitlines()
    bad = [text_line for text_line in lines if re.search(pattern, text_line)]
    stops = [n for n, text_line in enumerate(lines) if "condition met: stop" in text_line]
    flush = (stops[0] + 1 if stops and f"when time > {FLUSH_PS * 1e-12:g}" in lines[stops[0]] else None)
    stepped = re.search(r"Starting (dynamic )?gmin stepping|Starting source stepping", log) is not None
    for n, text_line in enumerate(lines):
        if CONVERGENCE_FAILURE in text_line and not (n == flush and stepped):
            bad.append(text_line)
    return bad


def operating_point_aids(log):
    """1 where the operating point needed gmin or source stepping."""
    return int(re.search(r"Starting (dynamic )?gmin stepping|Starting source stepping", log) is not None)


def simulate(text, folder, name="loop"):
    """Run one deck; its length is bounded by simulated time, never by the clock."""
    return simulate_together([(text, folder, name)])[0]


def simulate_together(jobs):
    """Run decks side by side, one ngspice process each, and return each deck's CPU, time points and log.

    jobs holds (text, folder, name). Any deck that fails fails the run, after every deck has ended."""
    running = []
    for text, folder, name in jobs:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        (folder / f"{name}.sp").write_text(text)
        output = open(folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        running.append((process, output, folder, name, time.time()))
    results, errors = [], []
    for process, output, folder, name, start in running:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.close()
        log = (folder / f"{name}.log").read_text()
        bad = failures(log)
        if process.returncode != 0 or bad:
            errors.append(f"the {name} deck failed: {(bad or [f'exit {process.returncode}'])[0]} "
                          f"(see {folder}/{name}.log)")
        found = re.search(r"^Transient timepoints\s*=\s*(\d+)", log, re.M)
        iterations = re.search(r"^Transient iterations\s*=\s*(\d+)", log, re.M)
        results.append({"cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start,
                        "timepoints": int(found[1]) if found else -1,
                        "iterations": int(iterations[1]) if iterations else -1, "log": log})
    if errors:
        raise RuntimeError("; ".join(errors))
    return results


def run_times(log):
    """Halt, held window and end of a finished step run, in ns."""
    found = re.findall(r"^halt_s = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise RuntimeError(f"the loop log gives {len(found)} values of halt_s")
    return schedule(float(found[0]) * 1e9)


# figures

def initial_error(error_times, errors, codes, preset_total):
    """Index of the last line error run wholly on the preset codes, before the first decision moves them.

    codes holds the fine code sum at each tap0 edge; error n is launched by edge n and arrives near
    edge n + 1. A cycle counts when the sum equals the preset's at edges n - 1, n and n + 1.
    """
    codes = np.rint(np.asarray(codes, dtype=float)).astype(int)
    if codes.size < errors.size + 1:
        raise ValueError(f"{codes.size} code samples for {errors.size} line errors")
    arrived = np.flatnonzero(codes == preset_total)
    if arrived.size == 0:
        raise ValueError(f"the fine code sum never reached the preset's {preset_total}")
    moved = np.flatnonzero((np.arange(codes.size) > arrived[0]) & (codes != preset_total))
    last = moved[0] if moved.size else codes.size
    clean = [n for n in range(errors.size)
             if n >= 1 and n + 1 < last and np.all(codes[n - 1:n + 2] == preset_total)]
    if not clean:
        raise ValueError("no line error on the preset codes before the first decision")
    return clean[-1]


def settling(error_times, errors, codes, first, trip):
    """Time at which the line error first reaches the detector's trip from cycle first on, and the decisions until then."""
    settle = edges.settle_time(error_times[first:], errors[first:], level=trip)
    sums = np.rint(np.asarray(codes, dtype=float)[first:errors.size + 1]).astype(int)
    moved = np.diff(sums) != 0
    return settle, int(np.count_nonzero(moved & (error_times[first:] <= settle)))


def decision_signs(error_times, errors, codes, first, before):
    """Code moves before time `before` against the sign of the line error that preceded each move.

    codes holds the fine code sum at each tap0 edge, and error n arrives near edge n + 1, so a move
    between edges n and n + 1 can follow error n - 1 at the latest. Returns the moves judged
    (|error| above the static limit) and those that went the wrong way, from line error first on,
    the first on the preset codes, so the preset's own load is not taken for a decision.
    """
    codes = np.rint(np.asarray(codes, dtype=float)).astype(int)
    if codes.size < errors.size + 1:
        raise ValueError(f"{codes.size} code samples for {errors.size} line errors")
    judged = wrong = 0
    for n in range(first + 1, min(errors.size + 1, codes.size - 1)):
        move = codes[n + 1] - codes[n]
        error = errors[n - 1]
        if move == 0 or error_times[n - 1] >= before or abs(error) <= STATIC_LIMIT:
            continue
        judged += 1
        wrong += int(np.sign(move) == np.sign(error))
    return judged, wrong


def figures(folder, vdd, times, preset_total, trip=0.0):
    """Figures of the step deck: settling from the presets to the trip, then ten held cycles."""
    data = waves.read_wrdata(folder / "waves.txt", names=PROBES)
    t = data["time"]
    half = vdd / 2
    tap0 = edges.crossings(t, data["tap0"], half, "rise")
    tap6 = edges.crossings(t, data["tap6"], half, "rise")
    errors = edges.line_errors(tap0, tap6, PERIOD)
    error_times = tap0[1:1 + errors.size]
    halt, window, held_end = (times[name] * 1e-9 for name in ("halt", "window", "held_end"))

    # step response from the preset, timed from the first decision (third core clock after release)
    # because the divider's start-up state differs between the two runs
    core = edges.crossings(t, data["clk_core"], half, "rise")
    core = core[core > RESET_RELEASE_NS * 1e-9]
    if core.size < 3:
        raise RuntimeError("the core clock did not rise three times after reset release")
    codes = np.interp(tap0, t, data["fine_sum"])
    first = initial_error(error_times, errors, codes, preset_total)
    try:
        settle, decisions = settling(error_times, errors, codes, first, trip)
    except ValueError:
        settle, decisions = float("nan"), -1
    crossed = halt < LATEST_SETTLE_NS * 1e-9 - PERIOD / 2
    judged, wrong = decision_signs(error_times, errors, codes, first, halt)

    # ten reference cycles held after the crossing; the launching tap0 edge of each line error
    # lies one period before it
    launched = error_times - PERIOD
    held = (launched >= window - PERIOD / 4) & (launched < held_end - PERIOD / 4)
    held_errors = errors[held]
    if held_errors.size != HELD_CYCLES:
        raise RuntimeError(f"{held_errors.size} line errors in the held window, {HELD_CYCLES} expected")
    start = launched[held][0] - PERIOD / 6
    out_rise = edges.crossings(t, data["out"], half, "rise")
    out_fall = edges.crossings(t, data["out"], half, "fall")
    count = int(np.count_nonzero((out_rise >= start) & (out_rise < start + HELD_CYCLES * PERIOD)))
    settled = bool(np.all(np.abs(held_errors) <= STATIC_LIMIT))

    # duty of every output cycle of the held window
    after = out_rise[(out_rise >= start) & (out_rise < start + HELD_CYCLES * PERIOD)]
    if after.size < 3:
        raise RuntimeError("fewer than three output cycles after the crossing")
    duties = edges.duty_cycles(after, out_fall[out_fall > after[0]])

    span = (t >= start) & (t < start + HELD_CYCLES * PERIOD)
    duration = t[span][-1] - t[span][0]
    power = np.trapezoid(data["vdd"][span] * data["isup"][span], t[span]) / duration
    rail_drop = np.trapezoid(data["vdd"][span] - data["vline"][span], t[span]) / duration
    rail_held = np.trapezoid(data["vline"][span], t[span]) / duration
    rail_release = np.interp(RESET_RELEASE_NS * 1e-9, t, data["vline"]) - rail_held
    cycle = (t >= error_times[first] - PERIOD) & (t <= error_times[first])
    rail_initial = np.trapezoid(data["vline"][cycle], t[cycle]) / (t[cycle][-1] - t[cycle][0]) - rail_held

    # the two-run form asks the transistors for the right count and corrections of the right sign,
    # from a crossing; the line error of the held cycles is judged by the static error row
    transistors_ok = crossed and count == 3 * HELD_CYCLES and judged >= MIN_SIGNED_DECISIONS and wrong == 0
    return {
        "transistor_held": int(transistors_ok),
        "static_error_ps": edges.static_error(held_errors, HELD_CYCLES) * 1e12,
        "held_error_max_ps": float(np.max(np.abs(held_errors))) * 1e12,
        "held_within_limit": int(settled),
        "output_count": count,
        "signed_decisions": judged,
        "wrong_decisions": wrong,
        "held_duty_pct": edges.worst_duty(duties),
        "power_mw": power * 1e3,
        "rail_drop_held_mv": rail_drop * 1e3,
        "rail_release_mv": rail_release * 1e3,
        "rail_initial_mv": rail_initial * 1e3,
        "rail_initial_ok": int(abs(rail_initial) <= RAIL_START_LIMIT),
        "crossing_ns": halt * 1e9 if crossed else float("nan"),
        "initial_error_ps": float(errors[first]) * 1e12,
        "initial_error_at_ns": float(error_times[first]) * 1e9,
        "settle_ns": (settle - core[2]) * 1e9,
        "first_decision_ns": core[2] * 1e9,
        "settle_decisions": decisions,
        "lock_flag_end": int(data["lock"][-1] > half),
    }, (t, data, tap0, errors, error_times)


def ripple_figures(folder, vdd):
    """Figures of the ripple deck: the output's supply jitter and duty over the two ripple periods."""
    data = waves.read_wrdata(folder / "waves.txt", names=PROBES)
    t = data["time"]
    half = vdd / 2
    start = RIPPLE_START_NS * 1e-9
    out_rise = edges.crossings(t, data["out"], half, "rise")
    out_fall = edges.crossings(t, data["out"], half, "fall")
    rises = out_rise[out_rise >= start]
    expected = int(RIPPLE_CYCLES / RIPPLE_HZ * F_REF * 3)
    if rises.size < expected - 1:
        raise RuntimeError(f"{rises.size} output rises under the ripple, {expected} expected")
    duties = edges.duty_cycles(rises, out_fall[out_fall > rises[0]])
    tap0 = edges.crossings(t, data["tap0"], half, "rise")
    tap6 = edges.crossings(t, data["tap6"], half, "rise")
    errors = edges.line_errors(tap0, tap6, PERIOD)
    under = tap0[1:1 + errors.size] >= start + PERIOD
    if not np.any(under):
        raise RuntimeError("no line error under the ripple")
    return {
        "supply_jitter_pp_ps": edges.tie_pp_by_phase(rises, F_REF) * 1e12,
        "ripple_duty_pct": edges.worst_duty(duties),
        "ripple_error_mean_ps": float(np.mean(errors[under])) * 1e12,
        "ripple_error_max_ps": float(np.max(np.abs(errors[under]))) * 1e12,
        "ripple_output_count": int(rises.size),
        "ripple_lock_end": int(data["lock"][-1] > half),
    }


def worse_duty(*duties):
    """The duty farthest from 50 %."""
    return max(duties, key=lambda duty: abs(duty - 50.0))


def check_rail(result):
    """Fail the run when the line started on a rail away from its settled level."""
    if not result["rail_initial_ok"]:
        raise RuntimeError(f"the rail in the initial error's cycle lies {result['rail_initial_mv']:.3g} mV from its "
                           f"level in the held cycles, more than {RAIL_START_LIMIT * 1e3:g} mV")


def plot(path, corner, series, times):
    os.environ.setdefault("MPLCONFIGDIR", str(path.parent / "mpl"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, data, _, errors, error_times = series
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(error_times * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhspan(-12, 12, color="0.9")
    top.set_ylim(-100, 100)
    top.set_ylabel("line delay - T (ps)")
    top.set_title(f"transistor loop from preset codes, schematic, {corner}, 250 MHz")
    bottom.plot(t * 1e9, data["fine_sum"], label="sum of fine codes")
    bottom.axvline(times["window"], color="0.3", linestyle=":", label="ten cycles held")
    bottom.axvline(times["held_end"], color="0.6", linestyle="--", label="end of held cycles")
    bottom.set_ylabel("fine code sum")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="", help="blocks to replace by stand-ins: " + ",".join(BLOCKS))
    parser.add_argument("--plot", help="also write the lock transient here")
    parser.add_argument("--timing-ns", type=float, help="only time a deck this long, no figures")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give --header, --netlist and --dir, or run under signoff")
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply_of(args.header)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # block benches and the model fit at this corner, the line's on its filtered rail
    race = pdrace.preset_trim(args.header, args.netlist, folder / "pdrace")
    rail, parameters, codes = fit_on_rail(args.header, args.netlist, folder, vdd, race,
                                          first_supply(args.corner, vdd))
    presets = preset_codes(codes["coarse"], codes["fine"])
    pd_trim = 0 if "bbpd" in behavioural else race["pd_trim"]
    trip = 0.0 if "bbpd" in behavioural else race["trip_after_ps"] * 1e-12
    print(f"lock_coarse = {codes['coarse']}")
    print(f"lock_fine = {codes['fine']}")
    print(f"fine_lsb_ps = {codes['lsb'] * 1e12:.4g}")
    print(f"preset_fine = {presets['fine'][0]}")
    print(f"preset_error_ps = {codes['preset_error'] * 1e12:.4g}")
    print(f"pd_trim = {pd_trim}")
    print(f"trip_before_ps = {race['trip_before_ps']:.4g}")
    print(f"trip_after_ps = {race['trip_after_ps']:.4g}")
    print(f"settle_trip_ps = {trip * 1e12:.4g}")
    tables = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tables_cpu_s = {tables.ru_utime + tables.ru_stime - before.ru_utime - before.ru_stime:.1f}")

    # settling run: the model from the same presets, settled to the same trip
    step = model_run.step(parameters, PERIOD, presets, pd_trim, folder / "step", trip=trip)
    print(f"model_locked = {step['locked']}")
    if step["reason"]:
        print(f"model run: {step['reason']}")
    for name in ("lock_ns", "static_error_ps", "window_error_max_ps"):
        if np.isfinite(step[name]):
            print(f"model_{name} = {step[name]:.4g}")

    # transistor runs side by side: the step from the presets, and the ripple on the lock codes
    table = line.sweep(args.header, args.netlist, folder / "line_table",
                       [(c, f) for c in range(16) for f in (0, FINE_MAX)]) if "line" in behavioural else None
    netlist_text = netlist_for(behavioural, args.netlist, table, codes["coarse"])
    step_folder, ripple_folder = folder / "loop", folder / "ripple"
    step_folder.mkdir(exist_ok=True)
    ripple_folder.mkdir(exist_ok=True)
    write_preset(step_folder / "preset.hex", presets, pd_trim)
    write_preset(ripple_folder / "preset.hex", preset_codes(codes["coarse"], codes["fine"], error_codes=0), pd_trim)
    start_state = not {"div4", "bbpd"} & set(behavioural)
    jobs = [(deck(args.header, netlist_text, vdd, rail, args.timing_ns, start_state=start_state),
             step_folder, "loop")]
    if not args.timing_ns:
        jobs.append((deck(args.header, netlist_text, vdd, rail, part="ripple",
                          start_state=start_state), ripple_folder, "ripple"))
    usage = simulate_together(jobs)
    if args.timing_ns:
        print(f"timed_ns = {args.timing_ns:g}")
        print(f"loop_timepoints = {usage[0]['timepoints']}")
        print(f"loop_cpu_s = {usage[0]['cpu_s']:.1f}")
        print(f"loop_cpu_per_ns = {usage[0]['cpu_s'] / args.timing_ns:.3g}")
        return 0
    times = run_times(usage[0]["log"])
    result, series = figures(step_folder, vdd, times, sum(presets["fine"]), trip)
    result.update(ripple_figures(ripple_folder, vdd))
    result["duty_pct"] = worse_duty(result["held_duty_pct"], result["ripple_duty_pct"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result["locked"] = int(step["locked"] and result["transistor_held"])
    for name, value in result.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
    settle_model = step["settle_s"] * 1e9
    print(f"settle_model_ns = {settle_model:.6g}")
    print(f"model_initial_error_ps = {step['initial_error_ps']:.4g}")
    if np.isfinite(result["settle_ns"]):
        print(f"model_error_pct = {model_error(settle_model, result['settle_ns']):.4g}")
    else:
        print("no model_error_pct: the transistor line error never reached the trip after the preset",
              file=sys.stderr)
    print(f"initial_gap_ps = {result['initial_error_ps'] - codes['preset_error'] * 1e12:.4g}")
    for name, record, simulated in (("loop", usage[0], times["stop"]), ("ripple", usage[1], RIPPLE_STOP_NS)):
        print(f"{name}_simulated_ns = {simulated:.1f}")
        print(f"{name}_timepoints = {record['timepoints']}")
        print(f"{name}_iterations_per_point = {record['iterations'] / max(record['timepoints'], 1):.3g}")
        print(f"{name}_cpu_s = {record['cpu_s']:.1f}")
        print(f"{name}_cpu_per_ns = {record['cpu_s'] / simulated:.3g}")
        print(f"{name}_op_stepping = {operating_point_aids(record['log'])}")
    print(f"model_cpu_s = {step['model_cpu_s']:.1f}")
    print(f"bench_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    records = [{key: value for key, value in record.items() if key != "log"} for record in usage]
    (step_folder / "figures.json").write_text(json.dumps({"corner": args.corner, "behavioural": behavioural,
                                                          "presets": presets, "pd_trim": pd_trim, "trip_s": trip,
                                                          "preset_error_ps": codes["preset_error"] * 1e12,
                                                          "model": {k: v for k, v in step.items()},
                                                          **times, **result, "decks": records}, indent=1))
    plot(Path(args.plot) if args.plot else step_folder / "lock.png", args.corner, series, times)
    check_rail(result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
