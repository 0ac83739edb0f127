"""Jujra model parameter extraction"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0


class ExtractionError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata table with a header line; every named column must be present."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ExtractionError(f"{path}: no data")
    header = lines[0]
    for name in columns:
        if name not in header:
            raise ExtractionError(f"{path}: no column {name}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ExtractionError(f"{path}: unreadable value ({error})")
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ExtractionError(f"{path}: ragged rows")
    if not np.all(np.isfinite(rows)):
        raise ExtractionError(f"{path}: value not finite")
    return {name: rows[:, header.index(name)] for name in header}


def read_data_lines(path, names):
    """Read 'data NAME VALUE' lines from an ngspice log; every name must be there once."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^data\s+(\w+)\s+(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ExtractionError(f"{path}: unreadable {match.group(1)}")
    for name in names:
        if name not in values:
            raise ExtractionError(f"{path}: no value for {name}")
        if not math.isfinite(values[name]):
            raise ExtractionError(f"{path}: {name} is not finite")
    return values


def window_average(time, values, start, stop):
    """Mean of a waveform between two times, trapezoidal on its own grid."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ExtractionError(f"window {start:g} to {stop:g} s outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def phasor(time, values, frequency, stop, periods):
    """Complex amplitude c of Re(c exp(j w t)) over whole periods ending at stop."""
    start = stop - periods / frequency
    if start < time[0] or stop > time[-1]:
        raise ExtractionError("phasor window outside the run")
    grid = np.linspace(start, stop, 64 * periods + 1)
    samples = np.interp(grid, time, values)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.trapezoid(samples * kernel, grid) / (stop - start)


def bandwidth(frequency, magnitude):
    """-3 dB frequency of a low-pass response, from its first point."""
    level = magnitude[0] / math.sqrt(2.0)
    for index in range(1, len(magnitude)):
        if magnitude[index] < level:
            share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
            return frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
    raise ExtractionError("response does not fall by 3 dB")


def worst_reflection(frequency, real, imaginary):
    """Worst |S11| in dB over the sweep, and where it lies."""
    magnitude_db = 20.0 * np.log10(np.hypot(real, imaginary))
    index = int(np.argmax(magnitude_db))
    return float(magnitude_db[index]), float(frequency[index])


def compression_point(current, voltage):
    """Output at 1 dB compression of a static transfer, the worst of both polarities.

    The slope is taken over the central 2% of the sweep, which must hold zero.
    """
    span = np.max(np.abs(current))
    centre = np.abs(current) <= 0.02 * span
    if np.count_nonzero(centre) < 3 or np.min(current) >= 0 or np.max(current) <= 0:
        raise ExtractionError("the sweep must cross zero with points on both sides")
    slope = np.polyfit(current[centre], voltage[centre], 1)[0]
    limit = 10.0 ** (-1.0 / 20.0)
    points = []
    for side in (1.0, -1.0):
        order = np.argsort(side * current)
        drive = side * current[order]
        output = side * voltage[order]
        ratio = np.where(drive > 0, output / np.where(drive > 0, slope * drive, 1.0), 1.0)
        ratio = np.abs(ratio)
        beyond = np.nonzero((drive > 0) & (ratio <= limit))[0]
        if len(beyond) == 0:
            raise ExtractionError("the transfer does not compress by 1 dB within the sweep")
        index = beyond[0]
        share = (ratio[index - 1] - limit) / (ratio[index - 1] - ratio[index])
        points.append(abs(output[index - 1] + share * (output[index] - output[index - 1])))
    return min(points)


def intercept_from_compression(output_1db, gain):
    """Input amplitude at the intercept of the cubic x (1 - c x^2) that compresses alike.

    The cubic is matched at the 1 dB point, where c x^2 = 1 - 10^(-1/20), and its
    intercept lies where c x^2 = 1.
    """
    shortfall = 1.0 - 10.0 ** (-1.0 / 20.0)
    input_1db = output_1db / ((1.0 - shortfall) * gain)
    return input_1db / math.sqrt(shortfall)


def noise_factor(s_front, s_third, h_front, s_baseband, gain_oc, celsius):
    """DSB noise factor, combined as the noise bench combines it."""
    s_source = 4.0 * BOLTZMANN * (celsius + 273.15) * SOURCE_OHM
    s_reference = 4.0 * BOLTZMANN * 290.0 * SOURCE_OHM
    s_fold = s_third / (9.0 * h_front)
    s_tia = s_baseband / (2.0 * gain_oc ** 2)
    return 1.0 + (s_front + s_fold + s_tia - s_source) / s_reference


def input_noise_density(factor):
    """One-sided density of each envelope component, available V^2/Hz, DSB."""
    return 2.0 * factor * BOLTZMANN * 290.0 * SOURCE_OHM


def quadrature_error(time, g0, g90, g180, g270, frequency, stop, periods):
    """Phase between the fundamentals of (g0 - g180) and (g90 - g270), less 90 degrees."""
    channel_i = phasor(time, g0 - g180, frequency, stop, periods)
    channel_q = phasor(time, g90 - g270, frequency, stop, periods)
    difference = math.degrees(np.angle(channel_i / channel_q))
    return difference - 90.0


def dbm(amplitude):
    """Power of an available peak voltage into 50 ohm, dBm."""
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_OHM) / 1e-3)


def amplitude(power_dbm):
    return math.sqrt(2.0 * SOURCE_OHM * 1e-3 * 10.0 ** (power_dbm / 10.0))


def intercept_from_tones(level_dbm, fundamental, product):
    """IIP3 in dBm from one level: half the gap between a tone and its IM3, above the level."""
    if product <= 0.0 or fundamental <= 0.0:
        raise ExtractionError("no tone or no product")
    return level_dbm + 10.0 * math.log10(fundamental / product)


def intercept_from_sweep(levels_dbm, fundamental_db, product_db):
    """IIP3 in dBm where the 1:1 and 3:1 lines fitted to a level sweep cross."""
    levels = np.asarray(levels_dbm, dtype=float)
    if len(levels) < 2 or len(levels) != len(fundamental_db) or len(levels) != len(product_db):
        raise ExtractionError("a sweep needs two levels or more, each with both tones")
    offset_fundamental = np.mean(np.asarray(fundamental_db) - levels)
    offset_product = np.mean(np.asarray(product_db) - 3.0 * levels)
    return (offset_fundamental - offset_product) / 2.0


def step_response(time, vi, vq, offset, final, start, stop, frequency):
    """Share of the settled I/Q vector reached after a tone starts, one LO period at a time.

    Each read averages one whole LO period, so the mixer's ripple drops out. The share is the
    projection on the settled vector, so a vector that turns on its way in counts only its part
    along the final direction.
    """
    period = 1.0 / frequency
    count = math.floor((stop - start) * frequency + 1e-6)
    if count < 8:
        raise ExtractionError("the tone window holds fewer than eight LO periods")
    ends = np.minimum(start + period * np.arange(1, count + 1), min(stop, time[-1]))
    reads = np.array([complex(window_average(time, vi, end - period, end),
                              window_average(time, vq, end - period, end)) for end in ends]) - offset
    if abs(final) == 0.0 or not np.all(np.isfinite(reads)):
        raise ExtractionError("the step response has no final vector")
    return ends - start, (reads * final.conjugate()).real / abs(final) ** 2


def fit_step(delays, shares, skip=2e-9):
    """Two time constants and the slower one's share of a step response.

    Fits shares = 1 - fast e^(-t/tau_fast) - slow e^(-t/tau_slow) from skip on, by least squares
    on a grid of time constants, and returns (tau_fast, tau_slow, slow share of the change). Two
    time constants within a quarter of each other are taken as one, with no slow share.
    """
    delays = np.asarray(delays, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if delays.shape != shares.shape or delays.size < 8 or not np.all(np.isfinite(shares)):
        raise ExtractionError("step response unreadable")
    keep = delays >= skip
    t, y = delays[keep], shares[keep]
    if t.size < 6:
        raise ExtractionError("step response too short to fit")

    # Fit both amplitudes for each pair of time constants, none negative
    def search(fast_taus, slow_taus, best):
        for fast in fast_taus:
            for slow in slow_taus:
                if slow < fast:
                    continue
                columns = [np.exp(-t / fast)]
                if slow > fast * 1.1:
                    columns.append(np.exp(-t / slow))
                design = np.stack(columns, axis=1)
                solution, *_ = np.linalg.lstsq(design, 1.0 - y, rcond=None)
                if np.any(solution < 0):
                    continue
                error = float(np.sum((design @ solution - (1.0 - y)) ** 2))
                if best is None or error < best[0]:
                    best = (error, fast, slow if len(solution) == 2 else fast, solution)
        return best

    # Search a coarse grid, then a fine one around its best
    coarse = np.geomspace(0.3e-9, 100e-9, 60)
    best = search(coarse, coarse, None)
    if best is not None:
        step = coarse[1] / coarse[0]
        best = search(best[1] * np.geomspace(1 / step, step, 15),
                      best[2] * np.geomspace(1 / step, step, 15), best)
    if best is None:
        raise ExtractionError("no decaying fit to the step response")
    error, fast, slow, solution = best
    if math.sqrt(error / t.size) > 0.02:
        raise ExtractionError("the step response does not fit two decaying poles")
    slow_amplitude = solution[1] if len(solution) == 2 else 0.0
    change = solution[0] + slow_amplitude
    if change <= 0:
        raise ExtractionError("the step response does not rise")
    share = slow_amplitude / change
    if slow < 1.25 * fast:
        return (1 - share) * fast + share * slow, (1 - share) * fast + share * slow, 0.0
    return fast, slow, share


def settling_time(tau_fast, tau_slow, slow_share, tolerance_db=0.1):
    """Time for 1 - (1 - a) e^(-t/tau_fast) - a e^(-t/tau_slow) to stay within tolerance of 1."""
    bound = 1.0 - 10.0 ** (-tolerance_db / 20.0)
    t = np.linspace(0.0, 50.0 * max(tau_fast, tau_slow), 20001)
    error = (1.0 - slow_share) * np.exp(-t / tau_fast) + slow_share * np.exp(-t / tau_slow)
    outside = np.nonzero(error > bound)[0]
    return 0.0 if outside.size == 0 else float(t[min(outside[-1] + 1, t.size - 1)])
