"""Tap-to-output delays of the six combiner channels and the spread among set and among reset channels."""

import numpy as np

from measure import edges, waves

CHANNELS = 6
SETS = (0, 2, 4)
RESETS = (1, 3, 5)
TOGGLES_BEFORE_COUNT = 2


def _taps(tap_rises):
    if len(tap_rises) != CHANNELS:
        raise ValueError(f"{CHANNELS} taps are needed, got {len(tap_rises)}")
    return [edges._edges(f"tap{k}", times, 1) for k, times in enumerate(tap_rises)]


def counting_start(out_rise, out_fall, begin=0.0):
    """Time after which edges count: the output's second toggle, or begin if that is later.

    The latch comes out of the operating point near its metastable point, so its first edges
    belong to no channel.
    """
    toggles = np.sort(np.concatenate([np.asarray(out_rise, dtype=float), np.asarray(out_fall, dtype=float)]))
    if toggles.size < TOGGLES_BEFORE_COUNT:
        raise ValueError(f"the output toggled {toggles.size} times, {TOGGLES_BEFORE_COUNT} are needed before counting")
    return max(float(begin), float(toggles[TOGGLES_BEFORE_COUNT - 1]))


def channel_edges(tap_rises, out_rise, out_fall, begin=0.0, cycles=3):
    """Per channel, the delays from each counted tap rise to the output edge it causes, shape (6, cycles).

    Counting starts at the first tap0 rise after counting_start. Tap rises must follow each other
    in channel order, and between one tap rise and the next the output must cross exactly once, in
    the direction of that tap's channel (rising for 0, 2, 4). The last tap rise of the record has
    no closing edge and is never counted.
    """
    taps = _taps(tap_rises)
    out_rise = edges._edges("out_rise", out_rise, 0)
    out_fall = edges._edges("out_fall", out_fall, 0)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    start = counting_start(out_rise, out_fall, begin)

    # tap events in time order
    times = np.concatenate(taps)
    channels = np.concatenate([np.full(tap.size, k) for k, tap in enumerate(taps)])
    order = np.argsort(times, kind="stable")
    times, channels = times[order], channels[order]
    keep = times > start
    times, channels = times[keep], channels[keep]
    first = np.flatnonzero(channels == 0)
    if first.size == 0:
        raise ValueError(f"no tap0 rise after {start:.6e} s")
    times, channels = times[first[0]:], channels[first[0]:]
    needed = CHANNELS * cycles + 1
    if times.size < needed:
        raise ValueError(f"{times.size} tap rises after {times[0]:.6e} s, {needed} are needed for {cycles} cycles")
    times, channels = times[:needed], channels[:needed]
    expected = np.arange(needed) % CHANNELS
    if np.any(channels != expected):
        place = int(np.flatnonzero(channels != expected)[0])
        raise ValueError(f"tap{channels[place]} rises at {times[place]:.6e} s where tap{expected[place]} is due")

    delays = np.empty((CHANNELS, cycles))
    for index in range(needed - 1):
        low, high = times[index], times[index + 1]
        channel = int(channels[index])
        wanted, other = (out_rise, out_fall) if channel in SETS else (out_fall, out_rise)
        found = wanted[(wanted > low) & (wanted <= high)]
        stray = other[(other > low) & (other <= high)]
        direction = "rising" if channel in SETS else "falling"
        if found.size != 1 or stray.size:
            raise ValueError(f"after the tap{channel} rise at {low:.6e} s the output has {found.size} {direction} "
                             f"and {stray.size} opposite crossings before the next tap, one {direction} is needed")
        delays[channel, index // CHANNELS] = found[0] - low
    return delays


def spreads(delays):
    """Largest minus smallest delay of the set channels and of the reset channels."""
    delays = edges._series("delays", delays, CHANNELS)
    if delays.size != CHANNELS:
        raise ValueError(f"{CHANNELS} channel delays are needed, got {delays.size}")
    sets = delays[list(SETS)]
    resets = delays[list(RESETS)]
    return float(sets.max() - sets.min()), float(resets.max() - resets.min())


def skew(delays):
    """The larger of the set channels' spread and the reset channels' spread."""
    return max(spreads(delays))


def tap_offsets(tap_rises, sources, period, begin=0.0):
    """Mean delay of each tap's rise after its own source edge, counting from begin.

    sources holds each source's first 50 % rise, and every later edge lies a whole period after it.
    """
    taps = _taps(tap_rises)
    period = edges._positive("period", period)
    sources = edges._series("sources", sources, CHANNELS)
    if sources.size != CHANNELS:
        raise ValueError(f"{CHANNELS} source times are needed, got {sources.size}")
    offsets = []
    for k, tap in enumerate(taps):
        tap = tap[tap > begin]
        if tap.size == 0:
            raise ValueError(f"no tap{k} rise after {begin:.6e} s")
        lag = tap - sources[k]
        lag -= np.floor(lag / period) * period
        if np.any(lag > period / 2):
            raise ValueError(f"tap{k} rises more than half a period after its source edge")
        offsets.append(float(lag.mean()))
    return np.array(offsets)


def measure(path, vdd, period, sources, begin=0.0, cycles=3, output="v(y)"):
    """Channel delays, spreads, skew and tap offsets from a wrdata file of v(t0) to v(t5) and the output."""
    names = [f"v(t{k})" for k in range(CHANNELS)] + [output]
    data = waves.read_wrdata(path, names)
    level = float(vdd) / 2
    tap_rises = [edges.crossings(data["time"], data[name], level, "rise") for name in names[:CHANNELS]]
    out_rise = edges.crossings(data["time"], data[output], level, "rise")
    out_fall = edges.crossings(data["time"], data[output], level, "fall")
    if out_rise.size == 0 or out_fall.size == 0:
        raise ValueError(f"{path}: the output does not cross {level:g} V both ways")
    each = channel_edges(tap_rises, out_rise, out_fall, begin, cycles)
    delays = each.mean(axis=1)
    set_spread, reset_spread = spreads(delays)
    start = counting_start(out_rise, out_fall, begin)
    return {
        "delays": delays,
        "edge_spread": each.max(axis=1) - each.min(axis=1),
        "set_spread": set_spread,
        "reset_spread": reset_spread,
        "skew": max(set_spread, reset_spread),
        "tap_offsets": tap_offsets(tap_rises, sources, period, start),
    }
