"""Edge-time measurements of the tap and output waveforms: duty cycle, line error, TIE, spur."""

import numpy as np

MULTIPLICATION = 3
EDGES = ("rise", "fall")


def _series(name, values, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _edges(name, values, minimum=1):
    times = _series(name, values, minimum)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} edge times are not strictly increasing")
    return times


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


def crossings(t, v, level, edge):
    """Times where v crosses level in the direction edge ("rise" or "fall"), interpolated linearly."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t = _edges("t", t, 2)
    v = _series("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v has {v.size}")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    """Intervals between successive edges of one direction."""
    return np.diff(_edges("edges", edges, 2))


def duty_cycles(rise, fall):
    """High time over period in percent, for every full cycle from one rising edge to the next."""
    rise = _edges("rise", rise, 2)
    fall = _edges("fall", fall, 1)

    first = np.searchsorted(fall, rise[:-1], side="right")
    after_last = np.searchsorted(fall, rise[1:], side="left")
    count = after_last - first
    if np.any(count != 1):
        cycle = int(np.flatnonzero(count != 1)[0])
        raise ValueError(
            f"cycle from {rise[cycle]:.6e} s has {count[cycle]} falling edges, one is needed")

    high = fall[first] - rise[:-1]
    return 100.0 * high / np.diff(rise)


def worst_duty(duties):
    """The duty cycle farthest from 50 %."""
    duties = _series("duties", duties, 1)
    return float(duties[np.argmax(np.abs(duties - 50.0))])


def duty_range(duties):
    """Lowest and highest duty cycle."""
    duties = _series("duties", duties, 1)
    return float(duties.min()), float(duties.max())


def line_errors(tap0_rise, tap6_rise, period):
    """tap6 rise - previous tap0 rise - T, for every tap0 rise whose launch reached tap6 in the record.

    The tap6 edge launched by tap0 edge n is the one within T/2 of tap0 edge n + 1.
    """
    tap0 = _edges("tap0_rise", tap0_rise, 2)
    tap6 = _edges("tap6_rise", tap6_rise, 1)
    period = _positive("period", period)

    errors = []
    for previous, current in zip(tap0[:-1], tap0[1:]):
        low, high = current - period / 2, current + period / 2
        match = tap6[(tap6 >= low) & (tap6 < high)]

        # the tap6 record can end before the last launches arrive
        if match.size == 0 and tap6[-1] < low:
            break
        if match.size != 1:
            raise ValueError(
                f"{match.size} tap6 rising edges within T/2 of the tap0 edge at {current:.6e} s")
        errors.append(match[0] - previous - period)

    if not errors:
        raise ValueError("no tap6 rising edge pairs with a tap0 launch")
    return np.array(errors)


def static_error(errors, last=32):
    """|mean| of the last `last` line errors."""
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive whole number, got {last}")
    errors = _series("errors", errors, int(last))
    return float(abs(np.mean(errors[-int(last):])))


def tie_by_phase(rise, f_ref, phases=MULTIPLICATION):
    """Time interval error of rising edges against an ideal phases x f_ref clock, per edge phase.

    Returns one array per phase, each about its own mean.
    """
    if int(phases) != phases or phases < 1:
        raise ValueError(f"phases must be a positive whole number, got {phases}")
    phases = int(phases)
    rise = _edges("rise", rise, 2 * phases)
    period = 1.0 / (phases * _positive("f_ref", f_ref))

    # a missing or extra edge would shift every later edge by a whole period
    intervals = np.diff(rise) / period
    if np.any((intervals < 0.5) | (intervals > 1.5)):
        step = int(np.flatnonzero((intervals < 0.5) | (intervals > 1.5))[0])
        raise ValueError(
            f"rising edges at {rise[step]:.6e} s and {rise[step + 1]:.6e} s are "
            f"{intervals[step]:.3f} output periods apart")

    error = rise - rise[0] - np.arange(rise.size) * period
    return [error[phase::phases] - error[phase::phases].mean() for phase in range(phases)]


def tie_pp_by_phase(rise, f_ref, phases=MULTIPLICATION):
    """Peak-to-peak TIE of the worst edge phase (see tie_by_phase)."""
    return float(max(np.ptp(error) for error in tie_by_phase(rise, f_ref, phases)))


def fourier_coefficient(rise, fall, f_ref, n_periods, harmonic, start):
    """Complex Fourier coefficient at harmonic x f_ref of the 0/1 wave that is high from each rise to its fall.

    The wave repeats every n_periods / f_ref from start. Every edge adds its term exactly, so a
    high interval that wraps across the window end needs no special case.
    """
    omega = 2 * np.pi * harmonic * f_ref
    sets = np.exp(-1j * omega * (rise - start)).sum()
    resets = np.exp(-1j * omega * (fall - start)).sum()
    return (sets - resets) / (2j * np.pi * harmonic * n_periods)


def spur_dbc(rise, fall, f_ref, n_periods, start=None, max_harmonic=5):
    """Largest tone at h x f_ref (h no multiple of 3) against the 3 f_ref carrier, in dBc, and its h.

    The two-level output is taken as periodic over n_periods reference periods from start
    (default: the first edge), which must hold exactly 3 x n_periods output cycles.
    """
    if int(n_periods) != n_periods or n_periods < 1:
        raise ValueError(f"n_periods must be a positive whole number, got {n_periods}")
    n_periods = int(n_periods)
    if int(max_harmonic) != max_harmonic or max_harmonic < 1:
        raise ValueError(f"max_harmonic must be a positive whole number, got {max_harmonic}")
    f_ref = _positive("f_ref", f_ref)
    rise = _edges("rise", rise, 1)
    fall = _edges("fall", fall, 1)

    # window and cycle count
    if rise.size != fall.size:
        raise ValueError(f"{rise.size} rising and {fall.size} falling edges in the window")
    if rise.size != MULTIPLICATION * n_periods:
        raise ValueError(
            f"{rise.size} output cycles in {n_periods} reference periods, "
            f"{MULTIPLICATION * n_periods} are needed")
    if start is None:
        start = min(rise[0], fall[0])
    start = float(start)
    end = start + n_periods / f_ref
    for name, times in (("rise", rise), ("fall", fall)):
        if times[0] < start or times[-1] >= end:
            raise ValueError(f"{name} edges fall outside the window {start:.6e} to {end:.6e} s")

    # rising and falling edges must alternate
    times = np.concatenate([rise, fall])
    kinds = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(times, kind="stable")
    if np.any(np.diff(times[order]) <= 0) or np.any(kinds[order][1:] == kinds[order][:-1]):
        raise ValueError("rising and falling edges do not alternate")

    carrier = abs(fourier_coefficient(rise, fall, f_ref, n_periods, MULTIPLICATION, start))
    if carrier == 0:
        raise ValueError("no carrier at 3 f_ref")

    # tones of ideal edges repeat every 6 f_ref, and the load's edge rate removes the copies
    # above the second carrier harmonic, so the search stops below it
    harmonics = [h for h in range(1, int(max_harmonic) + 1) if h % MULTIPLICATION]
    if not harmonics:
        raise ValueError("no spur harmonic below max_harmonic")
    tones = [abs(fourier_coefficient(rise, fall, f_ref, n_periods, h, start)) for h in harmonics]
    worst = int(np.argmax(tones))
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(tones[worst] / carrier)
    return float(level), harmonics[worst]


def taps_to_output(*tap_rises):
    """Output rising and falling edges of the combiner from the rising edges of tap0 to tap5.

    Rising edges of taps 0, 2 and 4 set the latch and those of taps 1, 3 and 5 reset it. An event
    that finds the latch already in its state changes nothing.
    """
    if len(tap_rises) != 6:
        raise ValueError(f"six taps are needed, got {len(tap_rises)}")
    taps = [_edges(f"tap{k}", times, 1) for k, times in enumerate(tap_rises)]

    times = np.concatenate(taps)
    sets = np.concatenate([np.full(tap.size, k % 2 == 0) for k, tap in enumerate(taps)])
    order = np.argsort(times, kind="stable")
    times, sets = times[order], sets[order]
    if np.any((np.diff(times) == 0) & (sets[1:] != sets[:-1])):
        raise ValueError("a set and a reset arrive at the same time")

    rise, fall = [], []
    high = None
    for time, is_set in zip(times, sets):
        if is_set and high is not True:
            rise.append(time)
        elif not is_set and high is not False:
            fall.append(time)
        high = bool(is_set)
    return np.array(rise), np.array(fall)


def settle_time(error_times, errors, level=0.0):
    """Time at which the line error first reaches level, interpolated linearly between two cycles.

    level is the detector's trip after trim, where a bang-bang loop comes to rest. The initial
    error may lie on either side of it. An error that never reaches it raises.
    """
    times = _edges("error_times", error_times, 2)
    errors = _series("errors", errors, 2) - level
    if times.size != errors.size:
        raise ValueError(f"{times.size} error times for {errors.size} errors")
    if errors[0] == 0:
        raise ValueError("the initial error is at the trip, so there is no step to settle")

    crossed = np.flatnonzero(np.sign(errors[1:]) != np.sign(errors[0]))
    if crossed.size == 0:
        raise ValueError(f"the error never reaches the trip {level:.3e} s from {errors[0] + level:.3e} s")
    after = int(crossed[0]) + 1
    before = after - 1
    fraction = errors[before] / (errors[before] - errors[after])
    return float(times[before] + fraction * (times[after] - times[before]))
