#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_codes.py  the oscillator at codes 5 and 8, recorded under runs/
# ----------------------------------------------------------------------------
"""Runs the codes bench at tt and writes runs/codes.md from the figures that
the run printed into its own logs."""

import datetime
import os
import sys

import record_crossings

ROOT = record_crossings.ROOT
RECORD = os.path.join(ROOT, "runs", "codes.md")


def main(argv):
    rerun = "--from-logs" not in argv
    tree = record_crossings.commit() if rerun else "not recorded, since the record was rewritten from earlier logs"
    command, code, results = record_crossings.run("signoff/shaqo.toml", "codes", ["--corner", "tt"], None, 1, rerun)
    head = [
        "# Forced codes 5 and 8 at tt",
        "",
        f"Written by scripts/record_codes.py on {datetime.date.today().isoformat()} from the logs of",
        f"`{command}`.",
        f"The tree that ran was at commit {tree}.",
        "The core is the extracted layout, and the bias, loop and hold are",
        "schematics. Each figure is what benches/measure.py printed for the last",
        "4 us of a 16 us run, and its name ends in the code.",
        "",
    ]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(head + record_crossings.table("codes", results) + [""]))
    print(f"wrote {os.path.relpath(RECORD, ROOT)}")
    return 1 if code != 0 or not any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
