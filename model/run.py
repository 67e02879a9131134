"""Runs of the loop model: cold start from reset, and a phase step from preset codes."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "bench", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import guard  # noqa: E402
import kit  # noqa: E402
from measure import edges  # noqa: E402
from . import deck, events, fit  # noqa: E402

SEGMENTS = 6
GUARD = guard.GUARD
STATIC_LIMIT = 12e-12
WINDOW_CYCLES = 32
HELD_DECISIONS = 64
COLD_CORE_CYCLES = 900
# a cold start ends this many decisions after the lock flag rises, twice the hold that is judged
COLD_HOLD_DECISIONS = 2 * HELD_DECISIONS
STEP_CORE_CYCLES = 200
CHECK_MARGIN = 1.25


def simulate(text, folder):
    """Run a model deck in folder and return its CPU seconds; any error line raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "model.sp").write_text(text)
    (folder / "events.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|%Error|\$fatal", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"the model deck failed: {(bad or [f'exit {done.returncode}'])[0]} (see {folder}/model.log)")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def table_error(line, folder, measured=None):
    """Largest |model - measured| over the measured codes, read from a model transient of one
    segment built from line, with its code and the deck's CPU seconds. measured defaults to the
    codes the line was built from."""
    measured = fit.measured_codes(line) if measured is None else measured
    codes = sorted(measured)
    period = 2 * (CHECK_MARGIN * max(measured.values()))
    text, source = deck.segment_check(line, codes, period)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.txt").write_text(source)
    cpu = simulate(text, folder)
    times, levels = events.read_events(folder / "events.txt", ["clk", "out"])
    clock, out = events.rises(times, levels["clk"]), events.rises(times, levels["out"])
    model = {}
    for n, code in enumerate(codes):
        if 2 * n + 1 >= clock.size:
            break
        launch = clock[2 * n + 1]
        after = out[(out > launch) & (out < launch + period / 2)]
        if after.size == 1:
            model[code] = after[0] - launch
    error, worst = fit.table_error(model, measured)
    return error, worst, cpu


def write_preset(path, coarse, fines, pd_trim, trims, track):
    words = [coarse, *fines, pd_trim, *[trim & 0xFF for trim in trims], int(track)]
    Path(path).write_text("".join(f"{word:02x}\n" for word in words))


def bus(nets, name, width):
    return [nets[f"{name}[{i}]"] for i in range(width)]


def record_nodes():
    nets = deck.logic_nets()
    nodes = [f"tap{k}" for k in range(deck.TAPS)] + ["clk_core", "q"]
    for name in ("lock", "lol", "cal", "cal_fail", "pd_sel_a[0]", "pd_sel_a[1]", "pd_sel_b[1]", "pd_sel_b[6]"):
        nodes.append(nets[name])
    for k in range(1, SEGMENTS + 1):
        nodes += bus(nets, f"coarse{k}", deck.COARSE_BITS) + bus(nets, f"fine{k}", deck.FINE_BITS)
    return nodes


def line_delays(taps, period):
    """tap6 rise less the tap0 rise that launched it, walking back one segment at a time.

    Every segment is shorter than half a period, so the launching edge of a tap is the last rise
    of the tap before it. This tells a line of two periods from one, which pairing tap6 with the
    next tap0 edge cannot.
    """
    delays = []
    for end in taps[-1]:
        time = end
        for earlier in reversed(taps[:-1]):
            before = earlier[earlier < time]
            if before.size == 0 or time - before[-1] >= period / 2:
                break
            time = before[-1]
        else:
            delays.append((end, end - time))
    if not delays:
        raise ValueError("no tap6 edge traces back to a tap0 launch")
    return np.array(delays)


def trace(folder, period):
    nodes = record_nodes()
    times, levels = events.read_events(folder / "events.txt", nodes)
    nets = deck.logic_nets()
    taps = [events.rises(times, levels[f"tap{k}"]) for k in range(deck.TAPS)]
    return times, levels, nets, taps


def codes_at(times, levels, nets, when):
    coarse = [events.value_at(times, [levels[n] for n in bus(nets, f"coarse{k}", deck.COARSE_BITS)], when)
              for k in range(1, SEGMENTS + 1)]
    fine = [events.value_at(times, [levels[n] for n in bus(nets, f"fine{k}", deck.FINE_BITS)], when)
            for k in range(1, SEGMENTS + 1)]
    return coarse, fine


def phases(times, levels, nets, release):
    """Start times of COARSE, PDCAL, CAL and TRACK, seen on the logic's outputs, or the first missing."""
    after = times > release
    coarse = sum(levels[n] << j for j, n in enumerate(bus(nets, "coarse1", deck.COARSE_BITS)))
    pdcal = after & (levels[nets["pd_sel_a[1]"]] == 1) & (levels[nets["pd_sel_b[1]"]] == 1)
    cal = after & (levels[nets["cal"]] == 1)
    starts = {}
    moved = after & (coarse != coarse[np.searchsorted(times, release)])
    for name, seen in (("COARSE", moved), ("PDCAL", pdcal), ("CAL", cal)):
        later = seen & (times >= max(starts.values(), default=release))
        if not np.any(later):
            return starts, name
        starts[name] = times[np.argmax(later)]
    track = (after & (times > starts["CAL"]) & (levels[nets["cal"]] == 0)
             & (levels[nets["pd_sel_a[0]"]] == 1) & (levels[nets["pd_sel_b[6]"]] == 1))
    if not np.any(track):
        return starts, "TRACK"
    starts["TRACK"] = times[np.argmax(track)]
    return starts, ""


def centred(trims):
    """Trims less their mean, rounded half away from zero as the logic does."""
    total = sum(trims)
    size = (abs(total) + 3) // 6
    mean = size if total >= 0 else -size
    return [trim - mean for trim in trims]


def expected_trims(line, coarse, offsets):
    """Centred trims that the offsets need at coarse: each segment's fine code nearest to segment 1
    at mid-range on the model's line, less 64, then centred as the logic centres them."""
    if len(offsets) != SEGMENTS or not all(math.isfinite(offset) for offset in offsets):
        raise ValueError(f"{SEGMENTS} finite offsets are needed, not {offsets}")
    if not 0 <= coarse <= fit.COARSE_MAX:
        raise ValueError(f"coarse code {coarse} is outside the line")
    delays = [fit.segment_delay(line, coarse, f) for f in range(fit.FINE_MAX + 1)]
    first = delays[64] + offsets[0]
    trims = []
    for offset in offsets:
        best = min(range(fit.FINE_MAX + 1), key=lambda f: abs(delays[f] + offset - first))
        trims.append(best - 64)
    return centred(trims)


def trim_error(written, needed):
    """Largest |written - needed| over the six segments, in codes, and its segment (first is 1)."""
    for name, trims in (("written", written), ("needed", needed)):
        if len(trims) != SEGMENTS or not all(isinstance(trim, (int, np.integer)) for trim in trims):
            raise ValueError(f"{SEGMENTS} integer {name} trims are needed, not {trims}")
    differences = [abs(int(w) - int(n)) for w, n in zip(written, needed)]
    worst = max(range(SEGMENTS), key=lambda k: differences[k])
    return differences[worst], worst + 1


def judge_cold(folder, parameters, period, offsets):
    """Figures of a cold start and the first reason it failed, if any."""
    times, levels, nets, taps = trace(folder, period)
    release = deck.RESET_RELEASE
    result = {"cold_lock": 0, "lock_time_ns": float("nan"), "cal_fail": -1}

    # sequence
    starts, missing = phases(times, levels, nets, release)
    if missing:
        return result, f"the sequence never reached {missing}"
    track = starts["TRACK"]

    # calibration
    cal_fail = levels[nets["cal_fail"]]
    result["cal_fail"] = int(cal_fail[-1] == 1)
    coarse, fine = codes_at(times, levels, nets, track + period)
    trims = [f - GUARD for f in fine]
    result.update({f"trim{k + 1}": trim for k, trim in enumerate(trims)})
    result["lock_coarse"] = coarse[0]
    expected = expected_trims(parameters["line"], coarse[0], offsets)
    result.update({f"trim{k + 1}_expected": trim for k, trim in enumerate(expected)})
    result["trim_error_codes"], result["trim_error_segment"] = trim_error(trims, expected)

    # lock and the line at one period
    held, reason = held_lock(times, levels, nets, taps, period, track)
    result.update(held)
    if reason:
        return result, reason

    # a lock whose calibration failed is not a cold lock
    if result["cal_fail"]:
        if any(trims):
            return result, f"cal_fail is set but the trims are {trims}, not zero"
        return result, "calibration failed (cal_fail): locked with the trims at zero"
    wrong = [k + 1 for k in range(SEGMENTS) if abs(trims[k] - expected[k]) > 2]
    if wrong:
        return result, f"trims of segments {wrong} are more than 2 codes from the fitted offsets"
    result["cold_lock"] = 1
    return result, ""


def cold_start(parameters, period, offsets, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_preset(folder / "preset.hex", 0, [GUARD] * SEGMENTS, 16, [0] * SEGMENTS, track=False)
    stop = deck.RESET_RELEASE + COLD_CORE_CYCLES * 4 * period
    hold = COLD_HOLD_DECISIONS * 4 * period
    cpu = simulate(deck.build(parameters, period, offsets, stop, record_nodes(), hold=hold), folder)
    result, reason = judge_cold(folder, parameters, period, offsets)
    result["model_cpu_s"] = cpu
    return result, reason


def held_lock(times, levels, nets, taps, period, after):
    """Lock flag risen after `after` and held, and the last 32 line delays within 12 ps of T."""
    release = deck.RESET_RELEASE
    result = {"lock_time_ns": float("nan"), "static_error_ps": float("nan"), "window_error_max_ps": float("nan")}
    lock = levels[nets["lock"]]
    rises = events.rises(times, lock)
    rises = rises[rises > after]
    if np.any(levels[nets["lol"]][times > release] == 1):
        return result, "loss of lock was flagged"
    if rises.size == 0:
        return result, "the lock flag never rose"
    locked_at = rises[0]
    result["lock_time_ns"] = (locked_at - release) * 1e9
    if np.any(events.falls(times, lock) > locked_at):
        return result, "the lock flag fell after it rose"
    if times[-1] - locked_at < HELD_DECISIONS * 4 * period:
        return result, "lock rose too late to be seen holding"
    delays = line_delays(taps, period)
    window = delays[delays[:, 0] > locked_at][-WINDOW_CYCLES:]
    if window.shape[0] < WINDOW_CYCLES:
        return result, "too few line delays after lock"
    errors = window[:, 1] - period
    result["window_error_max_ps"] = float(np.max(np.abs(errors))) * 1e12
    result["static_error_ps"] = float(abs(np.mean(errors))) * 1e12
    if np.any(np.abs(errors) > STATIC_LIMIT):
        periods = float(np.mean(window[:, 1]) / period)
        return result, f"the line settled at {periods:.3f} periods, off by more than 12 ps"
    return result, ""


def judge_step(times, levels, nets, taps, period):
    """Lock of a run started in TRACK: the flag rises, holds, and the last 32 line delays are within 12 ps."""
    held, reason = held_lock(times, levels, nets, taps, period, deck.RESET_RELEASE)
    return {"locked": int(not reason), "lock_ns": held["lock_time_ns"], "static_error_ps": held["static_error_ps"],
            "window_error_max_ps": held["window_error_max_ps"]}, reason


def step(parameters, period, presets, pd_trim, folder, offsets=(0,) * SEGMENTS, trip=0.0):
    """Settling time from the first decision of the model started in TRACK from preset codes, and its lock.

    presets holds coarse, fine and trim as the transistor loop bench gives them. Settling ends where
    the line error first reaches trip, the detector's trip after trim.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_preset(folder / "preset.hex", presets["coarse"], presets["fine"], pd_trim, presets["trim"], track=True)
    stop = deck.RESET_RELEASE + STEP_CORE_CYCLES * 4 * period
    cpu = simulate(deck.build(parameters, period, list(offsets), stop, record_nodes()), folder)
    times, levels, nets, taps = trace(folder, period)

    # errors from the first decision, the third core clock after release
    core = events.rises(times, levels["clk_core"])
    core = core[core > deck.RESET_RELEASE]
    if core.size < 3:
        raise RuntimeError("the core clock did not run after reset")
    errors = edges.line_errors(taps[0], taps[-1], period)
    error_times = taps[0][1:1 + errors.size]
    counted = error_times > core[2]
    settle = edges.settle_time(error_times[counted], errors[counted], level=trip)
    lock, reason = judge_step(times, levels, nets, taps, period)
    return {"settle_s": settle - core[2], "initial_error_ps": float(errors[counted][0]) * 1e12,
            "model_cpu_s": cpu, **lock, "reason": reason}
