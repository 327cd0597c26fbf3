"""Behavioural model of the Slodrop brown-out detector, in volts and seconds."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

UNTRIMMED_CODE = 4
TRIM_CODES = 8
BOLTZMANN = 1.380649e-23


# Threshold against trim code

def thresholds(ratios, vdiv_trip):
    """VCORE level at which VDIV reaches the comparator's trip level, per code."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (TRIM_CODES,) or np.any(ratios <= 0):
        raise ValueError("need eight positive tap ratios")
    return vdiv_trip / ratios


def trim_steps(vth):
    """Threshold change from one code to the next."""
    return np.diff(np.asarray(vth, dtype=float))


# Divider

@dataclass
class Divider:
    """VDIV/VCORE = ratio (1 + s tau_zero) / ((1 + s tau_pole)(1 + s tau_switch))

    tau_zero/tau_pole is the capacitive ratio over the resistive one, and
    tau_switch is the tap switch into the comparator's input capacitance.
    """

    ratio: float
    tau_zero: float
    tau_pole: float
    tau_switch: float

    def transfer(self):
        numerator = [self.ratio * self.tau_zero, self.ratio]
        denominator = np.polymul([self.tau_pole, 1.0], [self.tau_switch, 1.0])
        return signal.lti(numerator, denominator)

    def response(self, time, vcore):
        """VDIV for VCORE waveforms (rows) on a uniform time grid, each settled
        at its first value."""
        time = np.asarray(time, dtype=float)
        vcore = np.asarray(vcore, dtype=float)
        step = np.diff(time)
        if len(time) < 2 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
            raise ValueError("the divider's response needs a uniform time grid")
        system = self.transfer()
        numerator, denominator, _ = signal.cont2discrete(
            (system.num, system.den), step[0], method="foh")
        start = vcore[..., :1]
        change = signal.lfilter(np.ravel(numerator), denominator, vcore - start, axis=-1)
        return self.ratio * start + change


def uniform_grid(time, values, step):
    """Resample a simulator's waveform onto a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def fit_divider(time, vcore, vdiv, ratio, step=0.05e-9):
    """Fit the three time constants to a VCORE step response at a known ratio."""
    grid, vcore_grid = uniform_grid(time, vcore, step)
    _, vdiv_grid = uniform_grid(time, vdiv, step)

    def error(log_taus):
        divider = Divider(ratio, *np.exp(log_taus))
        return (divider.response(grid, vcore_grid) - vdiv_grid) / np.ptp(vcore_grid)

    start = np.log([0.5e-6, 0.5e-6, 1e-9])
    result = optimize.least_squares(error, start, x_scale=1.0)
    if not result.success:
        raise RuntimeError("divider fit failed: " + result.message)
    return Divider(ratio, *np.exp(result.x))


# Comparator, second stage and output block

@dataclass
class Comparator:
    """The trip commits when the integral of the overdrive v_fall - VDIV,
    raised to `exponent` with its sign kept, reaches `charge`, and rst_n
    falls `latency` after that. The integral leaks back while VDIV is above
    v_fall and never goes below zero.

    Once committed, OUT2 slews on to the detector even if VDIV recovers, so a
    droop shorter than the delay can still trip."""

    v_fall: float
    v_rise: float
    latency: float
    charge: float
    exponent: float

    def integrate(self, time, vdiv):
        """(commit, peak): the first time the integral reaches the charge,
        or nan, and its highest value over the charge. Works on one
        waveform, or on rows of waveforms that share the time grid."""
        time = np.asarray(time, dtype=float)
        vdiv = np.atleast_2d(np.asarray(vdiv, dtype=float))
        overdrive = self.v_fall - vdiv
        drive = np.sign(overdrive) * np.abs(overdrive) ** self.exponent
        state = np.zeros(vdiv.shape[0])
        peak = np.zeros(vdiv.shape[0])
        trip = np.full(vdiv.shape[0], np.nan)
        for k in range(1, len(time)):
            step = time[k] - time[k - 1]
            previous = state
            state = np.maximum(state + 0.5 * (drive[:, k] + drive[:, k - 1]) * step, 0.0)
            peak = np.maximum(peak, state)
            crossed = np.isnan(trip) & (state >= self.charge)
            if crossed.any():
                share = (self.charge - previous[crossed]) / (state[crossed] - previous[crossed])
                trip[crossed] = time[k - 1] + share * step
        return trip, peak / self.charge

    def trip_time(self, time, vdiv):
        """First time that rst_n falls, or nan."""
        commit, _ = self.integrate(time, vdiv)
        trip = commit + self.latency
        return trip if trip.size > 1 else trip[0]


def fit_comparator(v_fall, v_rise, steps, pulses, step=0.1e-9):
    """Fit latency, charge and exponent to step and pulse runs.

    steps: a list of (time, vdiv, delay), each delay measured from VDIV
    crossing v_fall to rst_n falling. pulses: the same for short pulses
    below v_fall, with delay nan where rst_n did not fall. The shortest
    pulse that trips sets the charge apart from the latency, which the steps
    alone cannot tell apart.
    """
    if len(steps) < 3:
        raise ValueError("need at least three steps")
    if not any(np.isnan(delay) for _, _, delay in pulses) or all(np.isnan(delay) for _, _, delay in pulses):
        raise ValueError("the pulses must include one that trips and one that does not")
    runs = steps + pulses
    measured = np.array([delay for _, _, delay in runs])
    tripped = ~np.isnan(measured)

    # every run on one grid, with time counted from its own crossing
    relative = np.arange(-5e-9, 2 * np.nanmax(measured) + 50e-9, step)
    rows = []
    for time, vdiv, _ in runs:
        crossing = falling_crossing(time, vdiv, v_fall)
        rows.append(np.interp(crossing + relative, time, vdiv))
    rows = np.array(rows)

    def error(parameters):
        latency, log_charge, exponent = parameters
        comparator = Comparator(v_fall, v_rise, latency, np.exp(log_charge), exponent)
        commit, peak = comparator.integrate(relative, rows)
        missed = 2.0 - peak
        timing = (commit + latency) / np.where(tripped, measured, 1.0) - 1.0
        return np.where(tripped, np.where(np.isnan(commit), missed, timing),
                        np.maximum(peak - 1.0, 0.0))

    shortest = np.nanmin(measured)
    start = [0.2 * shortest, np.log(0.5 * shortest * 0.01), 1.0]
    bounds = ([0.0, -np.inf, 0.1], [shortest, np.inf, 3.0])
    result = optimize.least_squares(error, start, x_scale=[1e-8, 1.0, 0.3], bounds=bounds)
    if not result.success:
        raise RuntimeError("comparator fit failed: " + result.message)
    latency, log_charge, exponent = result.x
    return Comparator(v_fall, v_rise, latency, np.exp(log_charge), exponent)


def fit_error(comparator, runs, step=0.1e-9):
    """Largest relative error of the fitted trip times, and whether every
    run's trip or its absence is reproduced."""
    worst = 0.0
    agrees = True
    for time, vdiv, delay in runs:
        crossing = falling_crossing(time, vdiv, comparator.v_fall)
        relative = np.arange(-5e-9, 600e-9, step)
        predicted = comparator.trip_time(relative, np.interp(crossing + relative, time, vdiv))
        if np.isnan(delay) or np.isnan(predicted):
            agrees &= bool(np.isnan(delay) == np.isnan(predicted))
        else:
            worst = max(worst, abs(predicted / delay - 1.0))
    return worst, agrees


# Waveform crossings

def falling_crossing(time, values, level, after=None):
    """First time at or after `after` that values fall through level, by
    linear interpolation. Raises if they never do."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = 0 if after is None else np.searchsorted(time, after)
    above = values[start:] >= level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise ValueError("no falling crossing of %g" % level)
    k = start + edges[0]
    share = (values[k] - level) / (values[k] - values[k + 1])
    return time[k] + share * (time[k + 1] - time[k])


# Delay against overdrive

def vcore_step(start, level, edge=1e-9, before=20e-9, after=1e-6, step=0.05e-9):
    """VCORE held at start, then a straight edge down to level."""
    time = np.arange(0.0, before + edge + after, step)
    vcore = np.interp(time, [0.0, before, before + edge], [start, start, level])
    return time, vcore


def step_delay(divider, comparator, vth_fall, overdrive, start=1.8):
    """Delay from VCORE crossing vth_fall to rst_n falling, for a 1 ns step
    from start to overdrive below vth_fall."""
    time, vcore = vcore_step(start, vth_fall - overdrive)
    vdiv = divider.response(time, vcore)
    return comparator.trip_time(time, vdiv) - falling_crossing(time, vcore, vth_fall)


# Noise

def integrated_noise(frequency, density, f_stop=10e6):
    """rms of a noise density (V/sqrt(Hz)) up to f_stop, each interval taken
    as a power law between its two points, as ngspice integrates .noise."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise ValueError("need a rising frequency axis and a positive density")
    if f_stop > frequency[-1] * (1 + 1e-9):
        raise ValueError("the spectrum stops below %g Hz" % f_stop)
    keep = frequency <= f_stop * (1 + 1e-9)
    f, p = frequency[keep], power[keep]
    slope = np.log(p[1:] / p[:-1]) / np.log(f[1:] / f[:-1])
    flat = np.abs(slope + 1) < 1e-9
    area = np.where(
        flat,
        p[:-1] * f[:-1] * np.log(f[1:] / f[:-1]),
        p[:-1] * f[:-1] / np.where(flat, 1, slope + 1) * ((f[1:] / f[:-1]) ** (slope + 1) - 1),
    )
    return float(np.sqrt(area.sum()))


def switch_noise(resistance, kelvin, ratio, f_start=1.0, f_stop=10e6):
    """A resistor's thermal noise at VDIV over the band, referred to VCORE."""
    return float(np.sqrt(4 * BOLTZMANN * kelvin * resistance * (f_stop - f_start)) / ratio)


# Droop records

def band_limited_noise(rng, shape, step, rms, bandwidth=10e6):
    """Gaussian noise of the given rms through a first-order low-pass whose
    noise bandwidth is `bandwidth`."""
    corner = bandwidth / (np.pi / 2)
    decay = np.exp(-2 * np.pi * corner * step)
    white = rng.standard_normal(shape)
    filtered = signal.lfilter([1 - decay], [1, -decay], white, axis=-1)
    return filtered * rms / np.sqrt((1 - decay) / (1 + decay))


def droop(time, start, bottom, width, edge=5e-9, delay=50e-9):
    """VCORE from start down to bottom and back, `width` long at the bottom."""
    corners = [0.0, delay, delay + edge, delay + edge + width, delay + 2 * edge + width]
    return np.interp(time, corners, [start, start, bottom, bottom, start])


def droop_record(divider, comparator, vth_fall, margins, widths, count, noise_rms,
                 seed, start=1.8, step=0.5e-9, tail=1e-6):
    """Trip counts for droops whose bottom sits `margin` above vth_fall
    (negative: below it), `count` droops per margin and width, each with its
    own edge time between 1 and 10 ns, the same for its fall and its rise.

    Returns trips[margin, width], counting rst_n falling at any time in the
    record, and detected[margin, width], counting it falling within 100 ns of
    VCORE crossing vth_fall."""
    rng = np.random.default_rng(seed)
    trips = np.zeros((len(margins), len(widths)), dtype=int)
    detected = np.zeros_like(trips)
    for j, width in enumerate(widths):
        time = np.arange(0.0, 50e-9 + 20e-9 + width + tail, step)
        for i, margin in enumerate(margins):
            edges = rng.uniform(1e-9, 10e-9, size=count)
            clean = np.array([droop(time, start, vth_fall + margin, width, edge) for edge in edges])
            vcore = clean + band_limited_noise(rng, clean.shape, step, noise_rms)
            trip = np.atleast_1d(comparator.trip_time(time, divider.response(time, vcore)))
            trips[i, j] = np.count_nonzero(~np.isnan(trip))
            if margin < 0:
                crossing = np.array([falling_crossing(time, row, vth_fall) for row in clean])
                detected[i, j] = np.count_nonzero(trip <= crossing + 100e-9)
    return trips, detected
