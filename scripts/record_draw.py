#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_draw.py  a second draw of mismatch samples, recorded under runs/
# ----------------------------------------------------------------------------
"""Runs the osc bench at tt on a draw of 20 mismatch samples other than the
one that CI runs, and writes runs/draw.md from the figures that each sample's
run printed into its own logs. A sample that printed no figure is recorded as
such, and the script then exits non-zero."""

import datetime
import os
import re
import statistics
import sys

import record_crossings

ROOT = record_crossings.ROOT
RECORD = os.path.join(ROOT, "runs", "draw.md")
SEED = 7
SAMPLES = 20

# figure, heading, aim of the record (None where it has none), format
FIGURES = [
    ("phase_departure_deg", "Phase departure (deg)", (-1.5, 1.5), "{:+.2f}"),
    ("i2_i1_ratio", "I2/I1", (0.97, 1.03), "{:.3f}"),
    ("i1_amp_ua", "I1 (uA)", (32.0, 48.0), "{:.1f}"),
    ("pin_dc_ua", "Pin DC (uA)", (None, 2.0), "{:.2f}"),
    ("startup_peak_ratio", "Start-up peak ratio", (None, 1.5), "{:.2f}"),
]


def sample_number(name):
    match = re.search(r"sample_(\d+)$", name)
    return int(match.group(1)) if match else None


def outside(value, aim):
    low, high = aim
    return (low is not None and value < low) or (high is not None and value > high)


def main(argv):
    rerun = "--from-logs" not in argv
    tree = record_crossings.commit() if rerun else "not recorded, since the record was rewritten from earlier logs"
    numbers = [word for word in argv[1:] if word.isdigit()]
    jobs = int(numbers[0]) if numbers else 4
    options = ["--corner", "tt", "--at", "temp=27", "--samples", str(SAMPLES), "--seed", str(SEED)]
    command, code, results = record_crossings.run("signoff/shaqo.toml", "osc", options, None, jobs, rerun)
    # samples of another seed are numbered from seed * 10000 + 1
    numbered = sorted((sample_number(name), found) for name, found in results.items()
                      if sample_number(name) is not None)
    drawn = dict(numbered)
    missing = [number for number, found in numbered if not found]
    if len(numbered) != SAMPLES:
        missing.append(f"{SAMPLES - len(numbered)} samples without a run")

    lines = ["| Sample | " + " | ".join(heading for _, heading, _, _ in FIGURES) + " |",
             "|---" * (len(FIGURES) + 1) + "|"]
    for number, found in numbered:
        cells = [form.format(found[name]) + (" (outside)" if outside(found[name], aim) else "")
                 if name in found else "no figure" for name, _, aim, form in FIGURES]
        lines.append(f"| {number} | " + " | ".join(cells) + " |")

    summary = ["The spread of each figure over the samples that printed it:", "",
               "| Figure | Mean | Sigma | Lowest | Highest | Aim | Outside |", "|---|---|---|---|---|---|---|"]
    for name, heading, aim, form in FIGURES:
        values = [found[name] for found in drawn.values() if name in found]
        if len(values) < 2:
            summary.append(f"| {heading} | no figure | | | | | |")
            continue
        low, high = aim
        words = (f"{low:g} to {high:g}" if low is not None else f"at most {high:g}")
        count = sum(outside(value, aim) for value in values)
        summary.append(f"| {heading} | {form.format(statistics.mean(values))} | {statistics.stdev(values):.3g} | "
                       f"{form.format(min(values))} | {form.format(max(values))} | {words} | {count} of {len(values)} |")

    head = [
        "# A second draw of mismatch samples at tt",
        "",
        f"Written by scripts/record_draw.py on {datetime.date.today().isoformat()} from the logs of",
        f"`{command}`.",
        f"The tree that ran was at commit {tree}.",
        "The core is the extracted layout, and the bias, loop and hold are schematics.",
        f"The seed {SEED} draws other samples than CI's default draw. The aims of",
        "phase departure and I2/I1 are the plan's for this draw, the others are the",
        "limits of the specification's rows, and none of them gates anything here.",
        "A figure outside its aim is marked.",
        "",
    ]
    tail = [""] + summary
    if missing:
        tail += ["", "No figure was printed for samples " + ", ".join(map(str, missing)) + "."]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(head + lines + tail + [""]))
    print(f"wrote {os.path.relpath(RECORD, ROOT)}")
    return 1 if code != 0 or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
