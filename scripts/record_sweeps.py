#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_sweeps.py  runs/sweeps.md and runs/sweeps.csv from the sweeps
# ----------------------------------------------------------------------------
"""Reads the folders, logs and stamps that make sweeps left and writes
runs/sweeps.md and runs/sweeps.csv. Exits 1 when any run failed."""

import argparse
import csv
import datetime
import glob
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RECORD_MD = os.path.join(ROOT, "runs", "sweeps.md")
RECORD_CSV = os.path.join(ROOT, "runs", "sweeps.csv")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# sweep, record, bench, source, figures that a run must print
SWEEPS = [
    ("tuning", "tuning", "sweeps", "model", ("fo_mhz", "i2_i1_ratio", "i1_amp_ua")),
    ("long", "long", "sweeps", "model",
     ("record_us", "fo_mhz", "i1_amp_ua", "i2_i1_ratio", "thd_pct", "spur_rejection_db",
      "spur_rejection_8us_db", "drift_pct")),
    ("steps", "steps", "sweeps", "model",
     ("overshoot_pct", "step1_ratio", "step2_ratio", "settle_up_us", "settle_down_us")),
    ("transistor", "tuning", "tuning", "transistor", ("fo_mhz", "i2_i1_ratio")),
]
TRANSISTOR_CODES = {1: "low", 6: "mid", 15: "high"}
SUPPLY_PARAMS = ("ib1_supply_per_v", "ib1_supply_deg", "ib2_supply_per_v", "ib2_supply_deg",
                 "ib3_supply_per_v", "ib3_supply_deg", "vcm_supply_v_per_v", "vcm_supply_deg",
                 "gm1_power", "gmf_power", "gm2_power")
UNITS = {"_mhz": "MHz", "_ua": "uA", "_pct": "%", "_db": "dB", "_us": "us", "_mv": "mV", "_s": "s",
         "_v_per_v": "V/V", "_per_v": "1/V", "_deg": "deg"}
NAMES = {
    "fo_mhz": "fo", "i2_i1_ratio": "I2/I1", "i1_amp_ua": "I1 amplitude", "thd_pct": "THD of I1",
    "spur_rejection_db": "Spur rejection, whole record", "spur_rejection_8us_db": "Spur rejection, last 8 us",
    "record_us": "Steady record", "drift_pct": "I1 drift, first to last 5 us", "tone_mv": "Supply tone, peak",
    "overshoot_pct": "Overshoot, worse step", "step1_ratio": "Amplitude ratio, up step",
    "step2_ratio": "Amplitude ratio, down step", "settle_up_us": "Settling to 1 %, up step",
    "settle_down_us": "Settling to 1 %, down step", "step_pct": "Target step",
    "param_ib1_supply_per_v": "ib1 (gmf) share per volt", "param_ib1_supply_deg": "ib1 phase",
    "param_ib2_supply_per_v": "ib2 (gm1) share per volt", "param_ib2_supply_deg": "ib2 phase",
    "param_ib3_supply_per_v": "ib3 (gm2) share per volt", "param_ib3_supply_deg": "ib3 phase",
    "param_vcm_supply_v_per_v": "vcm per volt", "param_vcm_supply_deg": "vcm phase",
    "param_gm1_power": "gm1 power of ib2", "param_gmf_power": "gmf power of ib1",
    "param_gm2_power": "gm2 power of ib3",
}


class Run:
    def __init__(self, sweep, corner, code):
        self.sweep, self.corner, self.code = sweep, corner, code
        self.figures, self.reason = {}, None


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def unit(name):
    for suffix, text in UNITS.items():
        if name.endswith(suffix):
            return text
    return ""


def figures_of(path):
    found = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def stamp(folder, sweep):
    """Start, end, exit status and command of one sweep, from its stamp."""
    path = os.path.join(folder, f"{sweep}.time")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        fields = handle.read().split(maxsplit=3)
    if len(fields) < 4:
        return None
    return {"start": int(fields[0]), "end": int(fields[1]), "status": int(fields[2]), "command": fields[3].strip()}


def option(command, name):
    match = re.search(rf"{name}[ =](\S+)", command)
    return match.group(1) if match else None


def signoff_lines(folder, sweep, bench):
    """signoff's own line for each run, keyed by its corner and settings."""
    lines = {}
    path = os.path.join(folder, f"{sweep}.out")
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                head, sep, rest = line.partition(": ")
                words = head.split()
                if sep and words and words[0] == bench and len(words) >= 2:
                    lines[" ".join(words[1:])] = rest.strip()
    return lines


def model_runs(folder, sweep, bench, needed, timing):
    command = timing["command"]
    corners = option(command, "--corner").split(",")
    codes = [int(code) for code in option(command, "code").split(",")]
    said = signoff_lines(folder, sweep, bench)
    runs = []
    for corner in corners:
        for code in codes:
            run = Run(sweep, corner, code)
            paths = glob.glob(os.path.join(folder, sweep, "spec", bench, f"{corner}_code_{code}.0*", "command.log"))
            if len(paths) != 1:
                run.reason = "no run folder" if not paths else "more than one run folder"
                runs.append(run)
                continue
            run.figures = figures_of(paths[0])
            if sweep == "long":
                run.figures.update(supply_params(os.path.dirname(paths[0]), code))
            line = next((text for key, text in said.items()
                         if key.split()[0] == corner and f"code={code}.0" in key.split()), None)
            missing = [name for name in needed if name not in run.figures]
            if missing:
                run.reason = failure(line, paths[0], missing)
            runs.append(run)
    return runs


def supply_params(folder, code):
    """The fitted supply paths from the parameter file that the run wrote."""
    found = {}
    for path in glob.glob(os.path.join(folder, f"*_code{code}.params")):
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 2 and fields[0] in SUPPLY_PARAMS:
                    found["param_" + fields[0]] = float(fields[1])
    return found


def transistor_runs(folder, sweep, bench, timing):
    corners = option(timing["command"], "--corner").split(",")
    said = signoff_lines(folder, sweep, bench)
    runs = []
    for corner in corners:
        path = os.path.join(folder, sweep, "spec", bench, corner)
        found = {}
        for log in ("run.log", "post.log"):
            found.update(figures_of(os.path.join(path, log)))
        for code, word in TRANSISTOR_CODES.items():
            run = Run(sweep, corner, code)
            names = {f"fo_{word}_mhz": "fo_mhz", f"i2_i1_{word}": "i2_i1_ratio"}
            run.figures = {short: found[name] for name, short in names.items() if name in found}
            missing = [name for name in names if name not in found]
            if not os.path.isdir(path):
                run.reason = "no run folder"
            elif missing:
                run.reason = failure(said.get(corner), os.path.join(path, "post.log"), missing)
            runs.append(run)
    return runs


def failure(line, log, missing):
    """Why a run printed too little: signoff's word, else the script's own."""
    reason = "printed no " + ", ".join(missing)
    if line and re.search(r"exited|error|failed|time|never|cannot|no ", line, re.IGNORECASE):
        reason = line.split("; see ")[0]
    elif os.path.exists(log):
        with open(log) as handle:
            said = [text.strip() for text in handle if re.match(r"^\S+\.py[: ]", text.strip())]
        if said:
            reason = said[-1]
    return reason.replace(ROOT + os.sep, "")


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def cell(run, name):
    if run is None:
        return ""
    if name in run.figures:
        return number(run.figures[name])
    return "failed" if run.reason else ""


def heading(generator, folder, when, commit):
    return [
        f"Generated by scripts/record_sweeps.py from the runs of `{generator}` in {folder}. Do not edit.",
        f"Run on {when} on commit {commit}.",
        "Every figure comes from the real-number model (model/shaqo.sv, fitted by model/fit.py at each",
        "corner and code) unless it is marked transistor: the extracted core with the schematic bias and loop.",
    ]


def write_csv(runs, lines):
    with open(RECORD_CSV, "w", newline="") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["record", "corner", "code", "figure", "value", "unit", "source"])
        for record, source, run in runs:
            for name, value in run.figures.items():
                if name in ("code", "fit_s", "model_s"):
                    continue
                writer.writerow([record, run.corner, run.code, name, f"{value:.6g}", unit(name), source])
            if run.reason:
                writer.writerow([record, run.corner, run.code, "failed", run.reason, "", source])


def tuning_tables(model, transistor, corners):
    lines = []
    for corner in corners:
        lines += [f"At {corner}:", "",
                  "| Code | fo (MHz) | fo, transistor (MHz) | I2/I1 | I2/I1, transistor | I1 (uA) |",
                  "|---|---|---|---|---|---|"]
        codes = sorted({run.code for run in model + transistor if run.corner == corner})
        for code in codes:
            ours = next((run for run in model if run.corner == corner and run.code == code), None)
            theirs = next((run for run in transistor if run.corner == corner and run.code == code), None)
            lines.append(f"| {code} | {cell(ours, 'fo_mhz')} | {cell(theirs, 'fo_mhz')} | "
                         f"{cell(ours, 'i2_i1_ratio')} | {cell(theirs, 'i2_i1_ratio')} | {cell(ours, 'i1_amp_ua')} |")
        lines.append("")
    return lines


def figure_table(runs, corners, names):
    lines = ["| Figure | Unit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for name in names:
        cells = [cell(next((run for run in runs if run.corner == corner), None), name) for corner in corners]
        lines.append(f"| {NAMES.get(name, name)} | {unit(name)} | " + " | ".join(cells) + " |")
    return lines + [""]


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def write_md(sections, stamps, failed, lines, corners):
    model, long, steps, transistor = (sections[name] for name in ("tuning", "long", "steps", "transistor"))
    text = ["# Sweeps on the model", ""] + lines + [""]

    text += ["## 1 Tuning", "",
             "The tables give fo, I2/I1 and the I1 amplitude of the model at each scale code, each from a fit",
             "of its own at that code, with the transistor oscillator's fo and I2/I1 at codes 1, 6 and 15",
             "(tuning bench).", ""]
    text += tuning_tables(model, transistor, corners)

    tone = next((run.figures["tone_mv"] for run in long if "tone_mv" in run.figures), None)
    tone_words = f"a {2 * tone:g} mVpp" if tone is not None else "the"
    text += ["## 2 Long record", "",
             f"The model runs at code 7 with {tone_words} tone at 1 MHz on the supply. The record of I1 and I2",
             "starts after 20 us of start-up. THD counts harmonics 2 to 10 of I1 over the whole record, and the",
             "spur rejection is the carrier over the larger sideband at fo +/- 1 MHz in a Blackman-Harris",
             "spectrum, over the whole record and over its last 8 us as the supply bench takes it. The table",
             "gives the figures.", ""]
    text += figure_table(long, corners, ("record_us", "fo_mhz", "i1_amp_ua", "i2_i1_ratio", "thd_pct",
                                         "spur_rejection_db", "spur_rejection_8us_db", "drift_pct"))
    text += ["In the model the tone reaches the loop only through the bias currents (ib1, ib2 and ib3) and vcm,",
             "as the fit deck reads them per volt of supply at 1 MHz. gm1, gmf and gm2 follow their bias",
             "currents to the power fitted from a 10 % step of the reference, and vcm drives each node through",
             "its grounded capacitor. The transistors also see the supply through every device's output",
             "conductance and headroom, the copy stages, the loop's target and iota currents, the detector and",
             "the well and substrate capacitances, which the model leaves out. The table below gives the",
             "supply paths fitted in the long runs.", ""]
    text += figure_table(long, corners, ["param_" + name for name in SUPPLY_PARAMS])

    step = next((run.figures["step_pct"] for run in steps if "step_pct" in run.figures), None)
    step_words = f"{step:g} %" if step is not None else "its share"
    text += ["## 3 Amplitude steps", "",
             f"From a settled amplitude at code 7, the target steps up by {step_words} and, 15 us later, down by",
             f"{step_words} of the raised target, as the agc bench steps 10 uA to 11 uA and then to 9.9 uA.",
             "Overshoot is the worse step's excursion past the new amplitude over the change, as the agc bench",
             "takes it, and settling runs from each step to the end of the last period outside 1 % of the new",
             "amplitude. The table gives the figures.", ""]
    text += figure_table(steps, corners, ("overshoot_pct", "step1_ratio", "step2_ratio",
                                          "settle_up_us", "settle_down_us"))

    text += ["## 4 Failed runs", ""]
    if failed:
        text += ["The runs below printed no figure or too few, for the reason given.", "",
                 "| Sweep | Corner | Code | Reason |", "|---|---|---|---|"]
        text += [f"| {run.sweep} | {run.corner} | {run.code} | {run.reason.replace('|', '/')} |" for run in failed]
    else:
        text += ["Every run printed its figures."]
    text += [""]

    text += ["## 5 Run times", "",
             "The table gives the wall time of each sweep, from its start to its end, and the time its runs",
             "spent in fits and model runs added up.", "",
             "| Sweep | Command | Runs | Wall time (min) | Fit and model time (min) | Exit |",
             "|---|---|---|---|---|---|"]
    for name, timing in stamps.items():
        runs = sections[name]
        busy = sum(run.figures.get("fit_s", 0) + run.figures.get("model_s", 0) for run in runs)
        count = len({(run.corner, run.code) for run in runs}) if name != "transistor" else \
            len({run.corner for run in runs})
        text.append(f"| {name} | `{timing['command']}` | {count} | {minutes(timing['end'] - timing['start'])} | "
                    f"{minutes(busy) if busy else ''} | {timing['status']} |")
    start = min(timing["start"] for timing in stamps.values())
    end = max(timing["end"] for timing in stamps.values())
    text += ["", f"The sweeps took {minutes(end - start)} min together, one after another.", ""]
    with open(RECORD_MD, "w") as handle:
        handle.write("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the sweeps, build/sweeps")
    parser.add_argument("generator", help="command that made the runs, for the heading")
    args = parser.parse_args(argv)
    folder = args.folder

    stamps, sections, failed, rows = {}, {}, [], []
    for sweep, record, bench, source, needed in SWEEPS:
        timing = stamp(folder, sweep)
        if timing is None:
            print(f"record_sweeps.py: no stamp for sweep {sweep} in {folder}", file=sys.stderr)
            return 1
        stamps[sweep] = timing
        if source == "model":
            runs = model_runs(folder, sweep, bench, needed, timing)
        else:
            runs = transistor_runs(folder, sweep, bench, timing)
        if timing["status"] != 0 and not any(run.reason for run in runs):
            print(f"record_sweeps.py: sweep {sweep} exited with {timing['status']} "
                  "though every run printed its figures", file=sys.stderr)
        sections[sweep] = runs
        failed += [run for run in runs if run.reason]
        rows += [(record, source, run) for run in runs]

    corners = option(stamps["tuning"]["command"], "--corner").split(",")
    with open(os.path.join(folder, "commit")) as handle:
        words = handle.read().split("\n", 1)
    commit = words[0].strip() + (" with uncommitted changes" if len(words) > 1 and words[1].strip() else "")
    when = datetime.datetime.fromtimestamp(min(timing["start"] for timing in stamps.values())).strftime("%Y-%m-%d")
    lines = heading(args.generator, os.path.relpath(os.path.abspath(folder), ROOT), when, commit)

    write_csv(rows, lines)
    write_md(sections, stamps, failed, lines, corners)
    print(f"wrote {os.path.relpath(RECORD_MD, ROOT)} and {os.path.relpath(RECORD_CSV, ROOT)}")
    bad = [sweep for sweep, timing in stamps.items() if timing["status"] != 0]
    if failed or bad:
        print(f"record_sweeps.py: {len(failed)} runs failed, sweeps with a non-zero exit: "
              + (", ".join(bad) or "none"), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
