#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  figures of the oscillator benches from their waveforms
# ----------------------------------------------------------------------------
"""Reads the waveforms that a bench wrote with wrdata and prints its figures
as 'name = value' lines. A run that never oscillates prints no figure."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    for key in waves:
        if key.lower() == name.lower():
            return waves[key]
    raise MeasureError(f"no column {name} in {sorted(waves)}")


# ----------------------------------------------------------------------------
# Frequency, Fourier and envelope
# ----------------------------------------------------------------------------

def rising_crossings(t, x, start, stop):
    """Times at which x - mean(x) rises through zero within [start, stop]."""
    keep = (t >= start) & (t <= stop)
    tt, xx = t[keep], x[keep]
    if len(tt) < 4:
        return np.array([])
    xx = xx - np.mean(xx)
    index = np.nonzero((xx[:-1] < 0) & (xx[1:] >= 0))[0]
    share = -xx[index] / (xx[index + 1] - xx[index])
    return tt[index] + share * (tt[index + 1] - tt[index])


def frequency(t, x, start, stop, least=4):
    """Mean frequency over whole periods between rising zero crossings."""
    edges = rising_crossings(t, x, start, stop)
    if len(edges) < least:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fourier(t, x, freq, stop, periods, harmonics=1):
    """Complex peak amplitudes of harmonics 1..harmonics over exactly
    `periods` whole periods ending at stop; a cosine of phase p gives
    amplitude * exp(j p)."""
    start = stop - periods / freq
    if start < t[0] or stop > t[-1] + 1e-15:
        raise MeasureError("Fourier window runs outside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    xx = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    span = stop - start
    found = []
    for order in range(1, harmonics + 1):
        turn = np.exp(-2j * math.pi * order * freq * (tt - start))
        found.append(2.0 / span * np.trapezoid(xx * turn, tt))
    return np.array(found)


def envelope(t, x, freq, start, stop=None):
    """Fundamental amplitude over each whole period from start to stop."""
    period = 1.0 / freq
    stop = t[-1] if stop is None else stop
    count = int((stop - start) / period)
    middles, amplitudes = [], []
    for index in range(count):
        end = start + (index + 1) * period
        middles.append(end - period / 2)
        amplitudes.append(abs(fourier(t, x, freq, end, 1)[0]))
    return np.array(middles), np.array(amplitudes)


def settle_time(times, values, final, tolerance):
    """End of the last period whose value lies outside final * (1 +- tolerance),
    or of the first period where none does; None where the last one does,
    since the signal never settled."""
    if len(times) < 2:
        return None
    step = times[1] - times[0]
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return times[0] + step / 2
    if outside[-1] == len(values) - 1:
        return None
    return times[outside[-1]] + step / 2


def lag_deg(lead, lag):
    """How far the second phasor lags the first, in (-180, 180] degrees."""
    angle = math.degrees(np.angle(lead) - np.angle(lag))
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def time_mean(t, x):
    """Mean over time of a waveform sampled at uneven steps."""
    return np.trapezoid(x, t) / (t[-1] - t[0])


def window_mean(t, x, start, stop):
    """Time mean of x over exactly [start, stop]."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e6:g} us to {stop * 1e6:g} us runs outside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    xx = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return time_mean(tt, xx)


def samples(t, x, start, stop):
    """Samples of x within [start, stop]; a window with none fails."""
    keep = (t >= start) & (t <= stop)
    if not np.any(keep):
        raise MeasureError(f"no sample from {start * 1e6:g} us to {stop * 1e6:g} us")
    return x[keep]


def thd_pct(harmonics):
    return 100.0 * math.sqrt(sum(abs(h) ** 2 for h in harmonics[1:])) / abs(harmonics[0])


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def blackman_harris(count):
    n = np.arange(count)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    w = 2 * math.pi * n / (count - 1)
    return a[0] - a[1] * np.cos(w) + a[2] * np.cos(2 * w) - a[3] * np.cos(3 * w)


def spectrum(t, x, start, stop, step, pad=16):
    """Blackman-Harris amplitude spectrum of x over [start, stop]."""
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, t, x)
    samples = samples - np.mean(samples)
    window = blackman_harris(len(grid))
    size = 1 << int(math.ceil(math.log2(len(grid) * pad)))
    values = np.abs(np.fft.rfft(samples * window, size)) * 2 / np.sum(window)
    return np.fft.rfftfreq(size, step), values


def peak_near(freqs, values, centre, half_width):
    keep = np.abs(freqs - centre) <= half_width
    if not np.any(keep):
        raise MeasureError(f"no spectrum line near {centre:g} Hz")
    return float(np.max(values[keep]))


def spur_rejection_db(t, x, tone, start, stop, step):
    """Carrier over the larger sideband at fo +- tone, in dB."""
    freqs, values = spectrum(t, x, start, stop, step)
    bin_width = 1.0 / (stop - start)
    coarse = freqs[np.argmax(values * (freqs > 2 * tone))]
    carrier = peak_near(freqs, values, coarse, 2 * bin_width)
    sideband = max(peak_near(freqs, values, coarse + sign * tone, 1.5 * bin_width) for sign in (-1, 1))
    return 20 * math.log10(carrier / sideband)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

WINDOW = 4e-6          # steady window at the end of a run
LEAST_UA = 2.0         # smaller than this is no oscillation
RAMP = 1e-6            # supply ramp of the benches
PINS = ("i_p", "i_n", "q_p", "q_n")


def steady(waves, name, window=WINDOW):
    """fo, and the fundamental and harmonics of a pin over whole periods at the end."""
    t, x = waves["time"], column(waves, name)
    stop = t[-1]
    freq = frequency(t, x, stop - window, stop)
    if freq is None:
        return None, None
    periods = int(window * freq)
    return freq, fourier(t, x, freq, stop, periods, 10)


def oscillation(waves):
    """Figures of the osc bench, or None where the circuit does not oscillate."""
    t = waves["time"]
    freq, i_p = steady(waves, "i_p")
    if freq is None or abs(i_p[0]) * 1e6 < LEAST_UA:
        return None
    stop, periods = t[-1], int(WINDOW * freq)
    pins = {name: fourier(t, column(waves, name), freq, stop, periods, 1)[0] for name in ("i_n", "q_p", "q_n")}
    i1, i2 = i_p[0], pins["q_p"]
    window = t >= stop - periods / freq

    # Q must lag I by 90 deg on both pairs
    departures = [lag_deg(i1, i2) - 90.0, lag_deg(pins["i_n"], pins["q_n"]) - 90.0]
    worst = max(departures, key=abs)
    inversion = max(abs(pins["i_n"] + i1) / abs(i1), abs(pins["q_n"] + i2) / abs(i2))

    settled, peak_ratio = startup(waves, freq, periods)

    supply = column(waves, "i_vdd")
    power = time_mean(t[window], column(waves, "v_vdd")[window] * supply[window])

    # largest mean current of a pin over the same whole periods
    pin_dc = max(abs(time_mean(t[window], column(waves, name)[window])) for name in PINS)

    figures = {
        "fo_mhz": freq / 1e6,
        "i1_amp_ua": abs(i1) * 1e6,
        "i2_amp_ua": abs(i2) * 1e6,
        "i2_i1_ratio": abs(i2) / abs(i1),
        "thd_pct": thd_pct(i_p),
        "phase_error_deg": abs(worst),
        "phase_departure_deg": worst,
        "inversion_error_pct": 100 * inversion,
        "power_mw": abs(power) * 1e3,
        "pin_dc_ua": pin_dc * 1e6,
        "startup_peak_ratio": peak_ratio,
    }
    if settled is not None:
        figures["startup_us"] = settled * 1e6
    names = {key.lower() for key in waves}
    if {"i_loop", "i_prop", "i_ib3"} <= names:
        mean = lambda name: time_mean(t[window], column(waves, name)[window])
        figures["loop_share_pct"] = 100 * mean("i_loop") / mean("i_ib3")
        figures["prop_share_pct"] = 100 * mean("i_prop") / mean("i_ib3")
    if "v1" in names:
        # V1 over the first period after the hold on the signal nodes opens
        start = release(t, column(waves, "hold")) if "hold" in names else RAMP
        figures["seed_mv"] = abs(fourier(t, column(waves, "v1"), freq, start + 1 / freq, 1)[0]) * 1e3
    return figures


def startup(waves, freq, periods):
    """Start-up time of I1 from the first sample (None where it never settles)
    and the largest excursion of any pin over its final amplitude, both against
    whole periods at the end of the run."""
    t = waves["time"]
    stop = t[-1]
    window = t >= stop - periods / freq
    finals = {name: abs(fourier(t, column(waves, name), freq, stop, periods, 1)[0]) for name in PINS}
    middles, amplitudes = envelope(t, column(waves, "i_p"), freq, t[0])
    settled = settle_time(middles, amplitudes, finals["i_p"], 0.05)
    ratio = max(startup_peak(t, column(waves, name), window, finals[name]) for name in PINS)
    return settled, ratio


def startup_peak(t, x, window, amplitude):
    """Largest distance of x from its final mean, over its final amplitude."""
    mean = time_mean(t[window], x[window])
    return float(np.max(np.abs(x - mean))) / amplitude


def release(t, hold):
    """First time the hold signal falls below half its highest value."""
    top = np.argmax(hold)
    below = np.nonzero(hold[top:] < 0.5 * hold[top])[0]
    if len(below) == 0:
        raise MeasureError("the hold on the signal nodes never opens")
    return t[top + below[0]]


def loop_step(waves):
    """Worst overshoot of the envelope after the target's steps, or None where
    the envelope does not settle at each new target."""
    t = waves["time"]
    target = column(waves, "target")
    freq = frequency(t, column(waves, "i_p"), t[-1] - WINDOW, t[-1])
    if freq is None:
        return None
    middles, amplitudes = envelope(t, column(waves, "i_p"), freq, t[0])
    if np.max(amplitudes) * 1e6 < LEAST_UA:
        return None
    jumps = np.nonzero(np.abs(np.diff(target)) > 0.02 * np.max(np.abs(target)))[0]
    edges = []
    for index in jumps:
        if not edges or t[index] - edges[-1] > 1e-6:
            edges.append(t[index])
    if len(edges) < 2:
        raise MeasureError("the target does not step twice")
    bounds = edges + [t[-1]]
    worst, steps = None, []
    for number, edge in enumerate(edges):
        before = (middles > edge - 1e-6) & (middles < edge)
        after = (middles > edge) & (middles < bounds[number + 1])
        tail = (middles > bounds[number + 1] - 1e-6) & (middles < bounds[number + 1])
        if not (np.any(before) and np.any(after) and np.any(tail)):
            raise MeasureError("too few periods around a step")
        old, new = np.mean(amplitudes[before]), np.mean(amplitudes[tail])
        asked = np.interp(edge + 0.5e-6, t, target) / np.interp(edge - 0.5e-6, t, target)
        got = new / old
        steps.append((asked, got))
        if abs(got - asked) > 0.2 * abs(asked - 1):
            return None
        if np.ptp(amplitudes[tail]) > 0.2 * abs(new - old):
            return None
        excursion = np.max(amplitudes[after]) - new if new > old else new - np.min(amplitudes[after])
        overshoot = 100 * max(excursion, 0.0) / abs(new - old)
        worst = overshoot if worst is None else max(worst, overshoot)
    return {"overshoot_pct": worst, **{f"step{n + 1}_ratio": got for n, (_, got) in enumerate(steps)}}


def supply_spur(waves, tone=1e6, span=8e-6):
    t = waves["time"]
    freq, i_p = steady(waves, "i_p")
    if freq is None or abs(i_p[0]) * 1e6 < LEAST_UA:
        return None
    stop = t[-1]
    return {"spur_rejection_db": spur_rejection_db(t, column(waves, "i_p"), tone, stop - span, stop, 0.25e-9),
            "fo_mhz": freq / 1e6}


def tuning(waves_by_code):
    """fo and I2/I1 at each code, and start-up at the ends of the range; ratio
    shifts are taken against code 6."""
    names = {1: "low", 15: "high", 6: "mid"}
    found, figures = {}, {}
    for code, waves in waves_by_code.items():
        freq, i_p = steady(waves, "i_p")
        if freq is None or abs(i_p[0]) * 1e6 < LEAST_UA:
            continue
        t = waves["time"]
        periods = int(WINDOW * freq)
        q_p = fourier(t, column(waves, "q_p"), freq, t[-1], periods, 1)[0]
        found[code] = (freq, abs(q_p) / abs(i_p[0]))
        name = names.get(code, code)
        figures[f"fo_{name}_mhz"] = freq / 1e6
        figures[f"i2_i1_{name}"] = found[code][1]
        if code in (1, 15):
            settled, peak_ratio = startup(waves, freq, periods)
            if settled is not None:
                figures[f"startup_{name}_us"] = settled * 1e6
            figures[f"peak_ratio_{name}"] = peak_ratio
    if 6 in found and 1 in found and 15 in found:
        figures["i2_i1_shift_pct"] = 100 * max(abs(found[code][1] / found[6][1] - 1) for code in (1, 15))
    return figures


def forced_codes(waves_by_code):
    """The osc figures at each forced code, named with the code."""
    figures = {}
    for code, waves in waves_by_code.items():
        found = oscillation(waves) or {}
        figures.update({f"{name}_{code}": value for name, value in found.items()})
    return figures


# ----------------------------------------------------------------------------
# Sequence of modes
# ----------------------------------------------------------------------------

# Events of the sequence bench. A segment ends where the next one starts, the
# last at the end of the run. The peak of code 1 is taken from the power-down
# on, so that it covers the restart from code 0.
# The restart's peaks are read from 1 us after code 0, once the outputs are
# muted and code 15's oscillation has stopped, so that they count against
# code 1's amplitude alone.
SEQUENCE = (
    # segment  start    restart figure       peaks from
    ("ramp",   0.0,     None,                None),
    ("code0",  9e-6,    None,                None),
    ("code1",  13e-6,   "restart_code0_us",  10e-6),
    ("droop",  23e-6,   "restart_droop_us",  23e-6),
    ("dip",    31e-6,   "restart_dip_us",    31e-6),
    ("step",   39e-6,   "restart_step_us",   39e-6),
)

FREQ_WINDOW  = 2e-6     # fo of a segment, at its end
FINAL_WINDOW = 1e-6     # final mean, amplitude and idle current of a segment
BAND         = 0.05     # restart band around the final I1


def near(t, start, stop):
    """Index range of the samples that bracket [start, stop]."""
    return slice(max(np.searchsorted(t, start) - 1, 0), np.searchsorted(t, stop, "right") + 1)


def segment(waves, start, stop, peak_from):
    """fo, the final I1, the end of its last period outside the band and the
    worst peak ratio of the pins from peak_from to stop, or None where the
    segment ends without a steady oscillation."""
    part = near(waves["time"], peak_from, stop)
    t = waves["time"][part]
    pins = {name: column(waves, name)[part] for name in PINS}

    freq = frequency(t, pins["i_p"], stop - FREQ_WINDOW, stop)
    if freq is None:
        return None
    periods = int(FINAL_WINDOW * freq)
    finals = {name: (window_mean(t, x, stop - periods / freq, stop),
                     abs(fourier(t, x, freq, stop, periods, 1)[0])) for name, x in pins.items()}
    i1 = finals["i_p"][1]
    if i1 * 1e6 < LEAST_UA:
        return None

    middles, amplitudes = envelope(t, pins["i_p"], freq, start, stop)
    settled = settle_time(middles, amplitudes, i1, BAND)
    if settled is None:
        return None

    ratio = max(float(np.max(np.abs(samples(t, pins[name], peak_from, stop) - mean))) / amplitude
                for name, (mean, amplitude) in finals.items())
    return freq, i1, settled, ratio


def sequence(waves):
    """Idle current at code 0, restart times, peak ratio and the ready pin
    over the events of the sequence bench."""
    t = waves["time"]
    starts = {name: start for name, start, _, _ in SEQUENCE}
    stops = dict(zip(starts, list(starts.values())[1:] + [t[-1]]))
    last = SEQUENCE[-1][0]
    if t[0] > 0 or t[-1] < starts[last] + FREQ_WINDOW:
        raise MeasureError(f"the run from {t[0] * 1e6:g} us to {t[-1] * 1e6:g} us misses part of the sequence")
    margin = column(waves, "ready") - 0.5 * column(waves, "v_vdd")
    figures = {}

    # power-down
    idle = (stops["code0"] - FINAL_WINDOW, stops["code0"])
    figures["pd_idd_ua"] = window_mean(t, column(waves, "i_vdd"), *idle) * 1e6
    figures["ready_low_at_code0"] = int(np.all(samples(t, margin, *idle) < 0))

    # restarts
    ratios = []
    for name, start, restart, peak_from in SEQUENCE:
        if restart is None:
            continue
        found = segment(waves, start, stops[name], peak_from)
        if found is None:
            continue
        freq, i1, settled, ratio = found
        figures[restart] = (settled - start) * 1e6
        figures[f"i1_{name}_ua"] = i1 * 1e6
        figures[f"fo_{name}_mhz"] = freq / 1e6
        ratios.append(ratio)
    if len(ratios) == sum(1 for row in SEQUENCE if row[2] is not None):
        figures["sequence_peak_ratio"] = max(ratios)

    # ready on the code step
    figures["ready_fell_on_step"] = int(np.any(samples(t, margin, starts[last], t[-1]) < 0))
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def show(figures):
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        raise MeasureError(f"not finite: {', '.join(broken)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    benches = ("osc", "agc", "supply", "tuning", "codes", "sequence")
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: measure.py {'|'.join(benches)} (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bench = argv[1]
    try:
        if bench == "tuning":
            figures = tuning({code: read_waves(os.path.join(folder, f"tuning{code}.dat")) for code in (1, 6, 15)})
        elif bench == "codes":
            figures = forced_codes({code: read_waves(os.path.join(folder, f"codes{code}.dat")) for code in (5, 8)})
        else:
            waves = read_waves(os.path.join(folder, f"{bench}.dat"))
            figures = {"osc": oscillation, "agc": loop_step, "supply": supply_spur, "sequence": sequence}[bench](waves)
        if not figures:
            print(f"{bench}: no steady oscillation or no settled step, so no figure")
            return 0
        show(figures)
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
