#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_crossings.py  block benches at the crossings, recorded under runs/
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench, and the oscillator, at the crossings of
the specification's ranges, then writes runs/crossings.md from the figures
that each run printed into its own log. A run that printed no figure is
recorded as such."""

import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OUT = os.path.join(ROOT, "build", "crossings")
RECORD = os.path.join(ROOT, "runs", "crossings.md")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# configuration, bench, signoff sim options, the run's name in the record
RUNS = [
    ("signoff/crossings.toml", bench, [], None) for bench in ("bias", "copies", "pairs", "detector", "osc")
] + [
    ("signoff/shaqo.toml", "osc", ["--corner", "ff_hot", "--at", "temp=-40", "--samples", "0"], "ff_hot at -40 C"),
    ("signoff/shaqo.toml", "osc", ["--corner", "ss_cold", "--at", "temp=125", "--samples", "0"], "ss_cold at 125 C"),
]

CORNERS = {
    "ff_hot_3v0": "ff MOS, bcs passives, 3.0 V, 125 C",
    "ss_bcs": "ss MOS, bcs passives, 3.0 V, -40 C",
    "ff_wcs": "ff MOS, wcs passives, 3.6 V, 125 C",
    "ff_hot at -40 C": "ff MOS, bcs passives, 3.6 V, -40 C",
    "ss_cold at 125 C": "ss MOS, wcs passives, 3.0 V, 125 C",
}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # records under runs/ are this script's output, not the tree that ran
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "") if done.returncode == 0 else "unknown"


def figures_of(log):
    """The 'name = number' lines of a run's log; a later value replaces an earlier one."""
    found = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def run(config, bench, options, label, jobs, rerun=True):
    out = os.path.join(OUT, f"{os.path.basename(config)[:-5]}_{bench}" + (f"_{label.split()[0]}" if label else ""))
    command = ["signoff", "sim", config, bench, "-j", str(jobs), "--out", out] + options
    code = 0
    if rerun:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        code = done.returncode
    results = {}
    folder = os.path.join(out, "spec", bench)
    for corner in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        # the deck's own prints, then those of the bench's post script
        found = {}
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, corner, log)
            if os.path.exists(path):
                found.update(figures_of(path))
        results[label or corner] = found
    if not results:
        results[label or "all corners"] = {}
    return " ".join(["signoff", "sim", config, bench] + options), code, results


def table(bench, results):
    names = []
    for found in results.values():
        names += [name for name in found if name not in names]
    corners = list(results)
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        cells = [f"{results[corner][name]:.4g}" if name in results[corner] else "" for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    silent = [corner for corner in corners if not results[corner]]
    if silent:
        lines.append("")
        lines.append("No figure was printed at " + ", ".join(silent) + ", so the bench did not run there.")
    return lines


def main(argv):
    # --from-logs rewrites the record from the last runs without running again
    rerun = "--from-logs" not in argv
    tree = commit() if rerun else "not recorded, since the record was rewritten from earlier logs"
    numbers = [word for word in argv[1:] if word.isdigit()]
    jobs = int(numbers[0]) if numbers else 4
    today = datetime.date.today().isoformat()
    sections, failed = [], False
    by_bench = {}
    for config, bench, options, label in RUNS:
        command, code, results = run(config, bench, options, label, jobs, rerun)
        failed |= code != 0 or not any(results.values())
        by_bench.setdefault(bench, []).append((command, results))
    for bench, entries in by_bench.items():
        merged = {}
        for _, results in entries:
            merged.update(results)
        sections += [f"## {bench}", "", "Made by " + " and ".join(f"`{command}`" for command, _ in entries) + ".", ""]
        sections += table(bench, merged) + [""]
    head = [
        "# Benches at the crossings",
        "",
        f"Written by scripts/record_crossings.py on {today} from the logs of the runs",
        f"it made. The tree that ran was at commit {tree}.",
        "The block benches (bias, copies, pairs, detector) drive schematic blocks",
        "alone. The osc bench runs the extracted core with the schematic bias,",
        "loop and hold. Each table gives every figure that the bench printed, at",
        "each crossing of the specification's ranges:",
        "",
    ] + [f"- {name}: {words}" for name, words in CORNERS.items()] + [""]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(head + sections))
    print(f"wrote {os.path.relpath(RECORD, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
