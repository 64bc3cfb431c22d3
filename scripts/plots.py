#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  spectrum, tuning and start-up plots of the datasheet
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)

import datasheet  # noqa: E402
import measure  # noqa: E402

SPAN = 8e-6            # spectrum window, as the supply bench's
STEP = 0.25e-9         # spectrum sample step
HARMONICS = 10         # plotted up to this harmonic of fo
SIZE = (6.4, 3.6)      # inches, at 100 dpi
SHOWN_US = 12         # start-up plot, from the supply ramp
STYLES = {"tt": ("tab:blue", "-"), "ss_cold": ("tab:green", "--"), "ff_hot": ("tab:red", ":")}


def footer(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 120), fontsize=7, color="0.35")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots.py: {path}, {os.path.getsize(path) // 1024} kB")


# ----------------------------------------------------------------------------
# I1 spectrum
# ----------------------------------------------------------------------------

def spectrum_plot(waves, source, path):
    t, i_p = waves["time"], measure.column(waves, "i_p")
    stop = t[-1]
    freq = measure.frequency(t, i_p, stop - measure.WINDOW, stop)
    if freq is None:
        raise datasheet.InputError("I1 does not oscillate in the tt run")
    freqs, values = measure.spectrum(t, i_p, stop - SPAN, stop, STEP)
    keep = freqs <= (HARMONICS + 0.5) * freq
    level = 20 * np.log10(np.maximum(values[keep], 1e-30) / np.max(values[keep]))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(freqs[keep] / 1e6, level, linewidth=0.8)
    axes.set_xlim(0, (HARMONICS + 0.5) * freq / 1e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("I1 (dBc)")
    axes.set_title(f"I1 spectrum at tt, fo = {freq / 1e6:.2f} MHz, Blackman-Harris over {SPAN * 1e6:.0f} us",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


# ----------------------------------------------------------------------------
# Start-up envelope
# ----------------------------------------------------------------------------

def startup_plot(waves, source, path):
    t, i_p = waves["time"], measure.column(waves, "i_p")
    stop = t[-1]
    freq = measure.frequency(t, i_p, stop - measure.WINDOW, stop)
    if freq is None:
        raise datasheet.InputError("I1 does not oscillate in the tt run")
    periods = int(measure.WINDOW * freq)
    window = t >= stop - periods / freq
    middles, amplitudes = measure.envelope(t, i_p, freq, t[0])
    final = abs(measure.fourier(t, i_p, freq, stop, periods, 1)[0])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(middles * 1e6, amplitudes * 1e6, linewidth=1.0, label="I1 envelope")
    axes.axhline(final * 1e6, color="0.5", linewidth=0.6, linestyle="--", label="final I1")
    if "hold" in {name.lower() for name in waves}:
        opened = measure.release(t, measure.column(waves, "hold"))
        axes.axvline(opened * 1e6, color="0.5", linewidth=0.6, linestyle=":", label="hold opens")

    # largest distance of each pin from its final mean, as startup_peak_ratio takes it
    for pin, marker in zip(measure.PINS, "ov^s"):
        x = measure.column(waves, pin)
        distance = np.abs(x - measure.time_mean(t[window], x[window]))
        index = int(np.argmax(distance))
        amplitude = abs(measure.fourier(t, x, freq, stop, periods, 1)[0])
        axes.plot(t[index] * 1e6, distance[index] * 1e6, marker, markersize=5,
                  label=f"{pin} peak, {distance[index] / amplitude:.2f} x final")
    axes.set_xlim(0, min(stop * 1e6, SHOWN_US))
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("Amplitude and excursion (uA)")
    axes.set_title("Start-up at tt: I1 envelope and each pin's largest excursion", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------

def tuning_plot(sweeps, source, path):
    lines = [line for line in sweeps if line["record"] == "tuning" and line["figure"] == "fo_mhz"]
    if not lines:
        raise datasheet.InputError("the tuning record holds no fo_mhz")
    corners = []
    for line in lines:
        if line["corner"] not in corners:
            corners.append(line["corner"])

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        colour, line_style = STYLES.get(corner, (None, "-"))
        for kind, style in (("model", line_style), ("transistor", "o")):
            points = sorted((line["code"], line["value"]) for line in lines
                            if line["corner"] == corner and line["source"] == kind)
            if points:
                codes, values = zip(*points)
                axes.plot(codes, values, style, color=colour, linewidth=1.0, markersize=5,
                          label=f"{corner}, {kind}")
    axes.axhspan(9, 11, color="0.9", zorder=0, label="9 to 11 MHz")
    axes.set_xlim(0, 16)
    axes.set_xticks(range(1, 16))
    axes.set_xlabel("Scale code N")
    axes.set_ylabel("fo (MHz)")
    axes.set_title("fo against the scale code", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a sign-off run and the sweeps.")
    parser.add_argument("--run", required=True, help='name of the sign-off run, e.g. "CI run of 2a4d95d"')
    parser.add_argument("--sweeps-run", required=True, help="name of the run that wrote the sweeps file")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--sweeps", default=os.path.join(ROOT, "runs", "sweeps.csv"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    try:
        config = datasheet.load_config(ROOT, datasheet.CONFIGS["shaqo"])
        sources = datasheet.bench_sources(ROOT, config)
        osc = os.path.join(args.signoff, "shaqo", "spec", "osc", "tt", "osc.dat")
        waves = measure.read_waves(datasheet.need(osc, "waveforms of the tt osc run"))
        sweeps = datasheet.read_sweeps(args.sweeps)
        run_source = f"Source: {sources['osc']}, {args.run}"
        spectrum_plot(waves, run_source, os.path.join(args.out, "i1_spectrum.png"))
        startup_plot(waves, run_source, os.path.join(args.out, "startup.png"))
        kinds = sorted({line["source"] for line in sweeps if line["record"] == "tuning"})
        words = {"model": "model", "transistor": f"transistors on the {sources['osc']}"}
        tuning_plot(sweeps, f"Source: {' and '.join(words[kind] for kind in kinds)}, {args.sweeps_run}",
                    os.path.join(args.out, "tuning.png"))
    except (datasheet.InputError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
