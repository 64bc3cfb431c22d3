#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweeps.py  model fitted at one code and run too long for CI
# ----------------------------------------------------------------------------
"""The command bench sweeps. It fits the model at one corner and code, as the
model bench does, and runs it. With SIGNOFF_TONE_MV set it writes a long
record under that supply tone, with SIGNOFF_STEP_PCT it steps the amplitude
target up and down by that share, and otherwise it prints the tuning point.
Exits 1 when any simulation, fit or measurement fails."""

import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import fit  # noqa: E402
import measure  # noqa: E402

TUNING_US = 20         # tuning run, long enough to settle at code 1
SETTLE_US = 20         # start-up left out of the long record and ahead of the steps
RECORD_US = 201        # steady record under the tone, over 200 us
RECORD_NS = 0.5        # its sample step
EDGE_US = 8            # spectrum of the supply bench, for comparison
STEADY_US = 5          # record's first and last stretch, for its drift
STEADY_SHARE = 0.01    # largest drift allowed between them
STEP_SPAN_US = 15      # time at each target
STEP_NS = 1.0          # sample step of the step run
SETTLE_SHARE = 0.01    # settling band around each new amplitude
SOURCES = [os.path.join(HERE, "shaqo.sv"), os.path.join(HERE, "tb_sweeps.sv")]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def setting(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text in (None, ""):
        return None
    try:
        return float(text)
    except ValueError:
        raise fit.FitError(f"SIGNOFF_{name} is not a number: {text}") from None


def run_bench(folder, params_path, options):
    """Runs tb_sweeps on one parameter file with plusargs."""
    binary = os.path.join(folder, "sweeps.vvp")
    if not os.path.exists(binary):
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise fit.FitError(f"{tool} is not installed")
        subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, check=True,
                       capture_output=True, text=True)
    command = ["vvp", "-n", binary, f"+params={params_path}"] + [f"+{key}={value}" for key, value in options.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=3600)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise fit.FitError("model run failed: " + (result.stdout + result.stderr).strip()[-400:])
    found = fit.figures(result.stdout)
    fit.need(found, ("samples",), "tb_sweeps")
    if found["samples"] < 16:
        raise fit.FitError(f"tb_sweeps wrote only {found['samples']:.0f} samples")


# ----------------------------------------------------------------------------
# Long record under the supply tone
# ----------------------------------------------------------------------------

def long_figures(waves):
    t = waves["time"]
    i_p, q_p = measure.column(waves, "i_p"), measure.column(waves, "q_p")
    freq = measure.frequency(t, i_p, t[0], t[-1])
    if freq is None:
        raise fit.FitError("the long record does not oscillate")
    stop = t[-1]
    periods = int((stop - t[0]) * freq)
    harmonics = measure.fourier(t, i_p, freq, stop, periods, 10)
    i2 = measure.fourier(t, q_p, freq, stop, periods, 1)[0]
    if abs(harmonics[0]) * 1e6 < measure.LEAST_UA:
        raise fit.FitError("the long record does not oscillate")

    # The first and last stretches must agree, so the whole record is steady.
    stretch = int(STEADY_US * 1e-6 * freq)
    first = abs(measure.fourier(t, i_p, freq, t[0] + stretch / freq, stretch, 1)[0])
    last = abs(measure.fourier(t, i_p, freq, stop, stretch, 1)[0])
    drift = last / first - 1
    if abs(drift) > STEADY_SHARE:
        raise fit.FitError(f"I1 drifts by {100 * drift:.2f} % over the long record")

    step = RECORD_NS * 1e-9
    return {
        "record_us": (stop - t[0]) * 1e6,
        "fo_mhz": freq / 1e6,
        "i1_amp_ua": abs(harmonics[0]) * 1e6,
        "i2_i1_ratio": abs(i2) / abs(harmonics[0]),
        "thd_pct": measure.thd_pct(harmonics),
        "spur_rejection_db": measure.spur_rejection_db(t, i_p, fit.TONE, t[0], stop, step),
        "spur_rejection_8us_db": measure.spur_rejection_db(t, i_p, fit.TONE, stop - EDGE_US * 1e-6, stop, step),
        "drift_pct": 100 * drift,
    }


def long_record(folder, params, code, tone_mv):
    path = write(folder, params, code, tone_mv=tone_mv, run_us=SETTLE_US + RECORD_US, window_us=RECORD_US)
    run_bench(folder, path, {"wave": "long.dat", "from_us": SETTLE_US, "every_ns": RECORD_NS})
    return long_figures(measure.read_waves(os.path.join(folder, "long.dat")))


# ----------------------------------------------------------------------------
# Steps of the amplitude target
# ----------------------------------------------------------------------------

def step_figures(waves):
    found = measure.loop_step(waves)
    if found is None:
        raise fit.FitError("the amplitude does not settle at each new target")
    t, i_p, target = waves["time"], measure.column(waves, "i_p"), measure.column(waves, "target")
    freq = measure.frequency(t, i_p, t[-1] - measure.WINDOW, t[-1])
    middles, amplitudes = measure.envelope(t, i_p, freq, t[0])

    edges = t[1:][abs(target[1:] - target[:-1]) > 0][:2]
    bounds = list(edges) + [t[-1]]
    for number, (edge, name) in enumerate(zip(edges, ("up", "down"))):
        after = (middles > edge) & (middles < bounds[number + 1])
        tail = (middles > bounds[number + 1] - 1e-6) & after
        new = amplitudes[tail].mean()
        settled = measure.settle_time(middles[after], amplitudes[after], new, SETTLE_SHARE)
        if settled is None:
            raise fit.FitError(f"the amplitude does not settle within {100 * SETTLE_SHARE:g} % after the {name} step")
        found[f"settle_{name}_us"] = (settled - edge) * 1e6
    return found


def steps(folder, params, code, step_pct):
    path = write(folder, params, code, run_us=SETTLE_US + 2 * STEP_SPAN_US)
    run_bench(folder, path, {"wave": "steps.dat", "from_us": SETTLE_US - 3, "every_ns": STEP_NS,
                             "step_pct": step_pct, "up_us": SETTLE_US, "down_us": SETTLE_US + STEP_SPAN_US})
    return step_figures(measure.read_waves(os.path.join(folder, "steps.dat")))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def write(folder, params, code, **changes):
    corner = os.environ["SIGNOFF_CORNER"]
    path = os.path.join(folder, f"{corner}_code{code}.params")
    fit.write_params(path, {**params, **changes}, corner, code)
    return path


def main():
    started = time.time()
    try:
        env = fit.environment()
        folder = env["SIGNOFF_DIR"]
        code = setting("CODE")
        code = fit.CODE if code is None else int(code)
        if not 1 <= code <= 15:
            raise fit.FitError(f"code {code} is outside 1 to 15")
        tone_mv, step_pct = setting("TONE_MV"), setting("STEP_PCT")
        if tone_mv is not None and step_pct is not None:
            raise fit.FitError("a run takes either a tone or a step, not both")

        params, _ = fit.fit_corner(env, folder, code, run_us=TUNING_US)
        fitted = time.time()

        if tone_mv is not None:
            found = {"tone_mv": tone_mv, **long_record(folder, params, code, tone_mv)}
        elif step_pct is not None:
            found = {"step_pct": step_pct, **steps(folder, params, code, step_pct)}
        else:
            model = fit.run_model(folder, write(folder, params, code))
            found = {name: model[name] for name in ("fo_mhz", "i2_i1_ratio", "i1_amp_ua")}
    except (fit.FitError, measure.MeasureError, subprocess.SubprocessError, OSError, KeyError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1

    shown = {"code": code, **found, "fit_s": fitted - started, "model_s": time.time() - fitted}
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
