import math
from pathlib import Path

import numpy as np


class FitError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise FitError(f"{path}: empty waveform file")
    header = lines[0].split()
    wanted = ["time"] + list(names)
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise FitError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise FitError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(wanted):
        raise FitError(f"{path}: too few samples or ragged columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FitError(f"{path}: time runs backwards")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def level_at(time, value, when, vdd):
    """Logic level of a node at one instant; a level between the rails is an error."""
    volts = float(np.interp(when, time, value))
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise FitError(f"node at {volts:.3f} V at {when * 1e9:.3f} ns is neither 0 nor 1")


# DELAY OF ONE CODE SETTING

def settled_phase(ref_edges, out_edges, start, stop, tolerance=0.3e-12):
    """Delay modulo the period from the last four output edges in [start, stop).

    The divider on the receiver output loads it differently on alternate cycles, so edges come
    in pairs that differ by a few tenths of a ps. The delay is the mean of two pairs, and the two
    pair means must agree to show that the edges have settled."""
    ref_edges = np.asarray(ref_edges)
    out_edges = np.asarray(out_edges)
    inside = out_edges[(out_edges >= start) & (out_edges < stop)]
    if len(inside) < 4:
        raise FitError(f"fewer than four output edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    phases = []
    for edge in inside[-4:]:
        before = ref_edges[ref_edges <= edge]
        if len(before) == 0:
            raise FitError(f"output edge at {edge * 1e9:.3f} ns has no reference edge before it")
        phases.append(edge - before[-1])

    # A delay within a few tenths of a ps of whole periods gives phases on both sides of the
    # reference edge, so they are unwrapped against the first before they are averaged.
    if len(ref_edges) < 2:
        raise FitError("fewer than two reference edges, so the period is unknown")
    period = float(np.median(np.diff(ref_edges)))
    phases = [p - period * round((p - phases[0]) / period) for p in phases]
    early, late = 0.5 * (phases[0] + phases[1]), 0.5 * (phases[2] + phases[3])
    if abs(late - early) > tolerance:
        raise FitError(f"delay not settled before {stop * 1e9:.2f} ns "
                       f"({early * 1e12:.2f} then {late * 1e12:.2f} ps)")
    return (0.5 * (early + late)) % period


def unwrap(phases, predictions, period):
    """Whole periods added to each phase so that it lands nearest its predicted delay."""
    delays = []
    for phase, guess in zip(phases, predictions):
        delays.append(phase + period * round((guess - phase) / period))
    return delays


def coarse_delays(phases, positions, period, first_delay, step_guess):
    """Absolute delays along a sweep of increasing coarse positions.

    The first phase takes its whole periods from the first edge's absolute delay. Each later one is unwrapped
    against a prediction from the points before it, which holds while successive positions are
    less than half a period apart."""
    if len(phases) != len(positions) or not phases:
        raise FitError("coarse sweep: phases and positions differ in number")
    delays = unwrap(phases[:1], [first_delay], period)
    if abs(delays[0] - first_delay) > 5e-12:
        raise FitError(f"coarse sweep: first edge at {first_delay * 1e12:.1f} ps disagrees with the "
                       f"settled delay {delays[0] * 1e12:.1f} ps of the first setting")
    for i in range(1, len(phases)):
        if len(delays) >= 2:
            slope, intercept = np.polyfit(positions[:i], delays, 1)
        else:
            slope, intercept = step_guess, delays[0] - step_guess * positions[0]
        guess = intercept + slope * positions[i]
        delays.append(unwrap([phases[i]], [guess], period)[0])
    return delays


def block_delays(settings, phases, first_delay, period, step_guess):
    """Absolute delays of one block run, from its settings (band, tap, fine, cycles) and their
    settled phases.

    The run starts at band 0, tap 0, fine 0, whose whole delay is first_delay. Settings at fine 0
    are unwrapped in order of coarse position, which must rise, and the fine codes, all at band 0
    tap 0, against the first delay, which holds while the fine span is below half a period."""
    if len(settings) != len(phases) or not settings:
        raise FitError("block run: settings and phases differ in number")
    if tuple(settings[0][:3]) != (0, 0, 0):
        raise FitError("block run: the first setting must be band 0, tap 0, fine 0")
    coarse = [i for i, (_, _, fine, _) in enumerate(settings) if fine == 0]
    fine = [i for i, (_, _, code, _) in enumerate(settings) if code != 0]
    if any(tuple(settings[i][:2]) != (0, 0) for i in fine):
        raise FitError("block run: a fine code away from band 0, tap 0")
    positions = [10 * settings[i][0] + settings[i][1] for i in coarse]
    if any(b <= a for a, b in zip(positions, positions[1:])):
        raise FitError("block run: coarse positions do not rise")
    delays = [0.0] * len(settings)
    found = coarse_delays([phases[i] for i in coarse], positions, period, first_delay, step_guess)
    for i, delay in zip(coarse, found):
        delays[i] = delay
    for i, delay in zip(fine, unwrap([phases[i] for i in fine], [found[0]] * len(fine), period)):
        delays[i] = delay
    return delays


# MODEL FIT

def fit_line(points, bands=(1, 2, 3)):
    """Delay tables of the line from its measured settings.

    points holds (band, tap, fine, delay in s). The fine step is the least-squares slope over the
    fine codes at band 0, tap 0. The tap delays of band 0 at fine 0 are interpolated linearly
    between the taps measured, and each higher band adds the mean of its own excess over band 0
    at the same codes, because the band mux inputs are not matched. The model built from these
    meets every measured setting. t_coarse is the mean tap step and t_segment the band delay per
    segment cell, and residual_ps is the largest distance of a setting from the straight line
    that these two steps and t_fine draw.

    Only the bands listed in bands are measured. The others are taken as ten mean tap steps a
    band, and t_segment is then the mean tap step, so such a fit can place a lock point but
    must be anchored there (anchor) before it stands for the line."""
    if any(len(point) != 4 for point in points):
        raise FitError("a measured setting is incomplete")
    array = np.array(points, dtype=float)
    if not np.all(np.isfinite(array)):
        raise FitError("a measured delay is not a number")
    if any(band not in (1, 2, 3) for band in bands):
        raise FitError(f"bands {list(bands)}: only 1, 2 and 3 can be listed")
    band_of, taps, codes, delays = array[:, 0], array[:, 1], array[:, 2], array[:, 3] * 1e12

    # FINE STEP
    fine_points = (band_of == 0) & (taps == 0)
    if len(set(codes[fine_points])) < 2 or not np.any(fine_points & (codes == 0)):
        raise FitError("band 0 tap 0 needs fine code 0 and one more fine code")
    t_fine, _ = np.polyfit(codes[fine_points], delays[fine_points], 1)
    t_fixed = float(np.mean(delays[fine_points & (codes == 0)]))

    # TAP TABLE
    tap_points = (band_of == 0) & (codes == 0)
    measured_taps = sorted(set(taps[tap_points]))
    if not measured_taps or measured_taps[0] != 0 or measured_taps[-1] != 15:
        raise FitError("band 0 needs taps 0 and 15 at fine code 0")
    tap_delay = [float(np.mean(delays[tap_points & (taps == t)])) - t_fixed for t in measured_taps]
    tap_ps = [float(x) for x in np.interp(range(16), measured_taps, tap_delay)]

    # BAND DELAYS
    measured_bands = [0] + sorted(bands)
    band_ps = [0.0]
    for band in (1, 2, 3):
        mine = array[:, 0] == band
        if band not in measured_bands:
            if np.any(mine):
                raise FitError(f"band {band} is measured but not listed")
            band_ps.append(10 * band * tap_ps[15] / 15)
            continue
        if not np.any(mine):
            raise FitError(f"no setting in band {band}")
        base = [t_fixed + tap_ps[int(t)] + f * t_fine for t, f in zip(taps[mine], codes[mine])]
        band_ps.append(float(np.mean(delays[mine] - base)))

    steps = [b - a for a, b in zip(tap_ps, tap_ps[1:])] + [b - a for a, b in zip(band_ps, band_ps[1:])]
    if t_fine <= 0 or min(steps) <= 0:
        raise FitError("delay does not rise with every code: taps "
                       + ", ".join(f"{x:.1f}" for x in tap_ps) + "; bands "
                       + ", ".join(f"{x:.1f}" for x in band_ps) + f"; fine step {t_fine:.3f}")

    t_coarse = tap_ps[15] / 15
    t_segment = band_ps[3] / 30
    straight = t_fixed + 10 * band_of * t_segment + taps * t_coarse + codes * t_fine
    return {
        "t_fixed_ps": t_fixed,
        "t_coarse_ps": t_coarse,
        "t_segment_ps": t_segment,
        "t_fine_ps": float(t_fine),
        "tap_ps": tap_ps,
        "band_ps": band_ps,
        "residual_ps": float(np.max(np.abs(delays - straight))),
        "bands_measured": measured_bands,
    }


def anchor(parameters, band, tap, points):
    """Parameters that meet two settings measured at the loop's own codes.

    points holds (fine, delay in s) for two fine codes at band and tap. The fine step becomes
    their slope, and the coarse delay of that band and tap is set so that the model meets both."""
    if len(points) != 2 or points[0][0] == points[1][0]:
        raise FitError("the lock point needs two settings with different fine codes")
    (low_code, low), (high_code, high) = sorted(points)
    step = (high - low) * 1e12 / (high_code - low_code)
    if not math.isfinite(step) or step <= 0:
        raise FitError(f"fine step {step:.3f} ps at the lock point is not positive")
    anchored = dict(parameters)
    anchored["t_fine_ps"] = step
    anchored["anchor"] = {"band": band, "tap": tap,
                          "coarse_ps": low * 1e12 - parameters["t_fixed_ps"] - low_code * step}
    return anchored


def threshold(skews, decisions):
    """Skew at which the sampler turns from early (0) to late (1).

    A single change from 0 to 1 gives the midpoint of the two skews around it. Near the
    threshold a sampler can resolve either way, so an overlap of up to 0.3 ps is averaged;
    anything wider, or a sweep that never changes, fails."""
    if len(skews) != len(decisions) or len(skews) < 2:
        raise FitError("sampler sweep: skews and decisions differ in number or are too few")
    if any(d not in (0, 1) for d in decisions):
        raise FitError("sampler sweep: a decision is not 0 or 1")
    early = [s for s, d in zip(skews, decisions) if d == 0]
    late = [s for s, d in zip(skews, decisions) if d == 1]
    if not early or not late:
        raise FitError("sampler sweep never changes its decision")
    highest_early, lowest_late = max(early), min(late)
    if highest_early < lowest_late:
        return 0.5 * (highest_early + lowest_late)
    if highest_early - lowest_late > 0.3e-12:
        raise FitError(f"sampler reads late at {lowest_late * 1e12:.2f} ps and early at "
                       f"{highest_early * 1e12:.2f} ps")
    middle = [s for s in skews if lowest_late <= s <= highest_early]
    return float(np.mean(middle))


def worst(values):
    """Largest of a list of figures; an empty list or a missing value fails."""
    if not values:
        raise FitError("no figures to take the worst of")
    for value in values:
        if value is None or not math.isfinite(value):
            raise FitError("a figure is missing or not a number")
    return max(values)
