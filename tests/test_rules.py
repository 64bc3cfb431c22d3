# ----------------------------------------------------------------------------
# test_rules.py  known-answer tests of the layout rule checks
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

HERE = os.path.dirname(__file__)
RULES = os.path.join(HERE, "..", "layout", "rules.py")
GENERATOR = os.path.join(HERE, "cases", "make_rule_cases.py")

RULE_NAMES = ["LU.b", "M1.wide", "M2.wide", "M3.wide", "M4.wide", "M5.wide", "TM2.wide"]
LINE = re.compile(r"^(\S+)\s+violations (\d+)\s+worst (.*)$")

# case, exit code, failing rule, worst figure in um
CASES = [
    ("lu_reach_left_pass",        0, None,       None),
    ("lu_reach_right_pass",       0, None,       None),
    ("lu_reach_left_fail",        1, "LU.b",     20.5),
    ("lu_reach_right_fail",       1, "LU.b",     20.5),
    ("lu_diagonal_pass",          0, None,       None),
    ("lu_diagonal_fail",          1, "LU.b",     20.648),
    ("lu_long_area_fail",         1, "LU.b",     29.0),
    ("lu_in_nwell_pass",          0, None,       None),
    ("lu_tie_in_nwell_fail",      1, "LU.b",     None),
    ("lu_tie_without_cont_fail",  1, "LU.b",     None),
    ("m1_wide_left_pass",         0, None,       None),
    ("m1_wide_right_pass",        0, None,       None),
    ("m1_wide_left_fail",         1, "M1.wide",  0.21),
    ("m1_wide_right_fail",        1, "M1.wide",  0.21),
    ("m1_narrow_pair_pass",       0, None,       None),
    ("m1_short_run_pass",         0, None,       None),
    ("m1_at_width_pass",          0, None,       None),
    ("m1_over_width_fail",        1, "M1.wide",  0.2),
    ("m1_run_at_limit_pass",      0, None,       None),
    ("m1_run_over_limit_fail",    1, "M1.wide",  0.2),
    ("m1_split_wide_fail",        1, "M1.wide",  0.2),
    ("m1_other_layer_pass",       0, None,       None),
    ("m1_notch_pass",             0, None,       None),
    ("m1_notch_fail",             1, "M1.wide",  0.21),
    ("m1_jog_fail",               1, "M1.wide",  0.2),
    ("m1_hierarchy_fail",         1, "M1.wide",  0.2),
    ("m3_wide_left_pass",         0, None,       None),
    ("m3_wide_right_pass",        0, None,       None),
    ("m3_wide_left_fail",         1, "M3.wide",  0.23),
    ("m3_wide_right_fail",        1, "M3.wide",  0.23),
    ("m3_narrow_pair_pass",       0, None,       None),
    ("m3_short_run_pass",         0, None,       None),
    ("m2_wide_fail",              1, "M2.wide",  0.23),
    ("m4_wide_fail",              1, "M4.wide",  0.23),
    ("m5_wide_fail",              1, "M5.wide",  0.23),
    ("m2_10um_wide_left_pass",    0, None,       None),
    ("m2_10um_wide_right_pass",   0, None,       None),
    ("m2_10um_wide_left_fail",    1, "M2.wide",  0.59),
    ("m2_10um_wide_right_fail",   1, "M2.wide",  0.59),
    ("m2_10um_narrow_pair_pass",  0, None,       None),
    ("m2_10um_short_run_pass",    0, None,       None),
    ("tm2_wide_left_pass",        0, None,       None),
    ("tm2_wide_right_pass",       0, None,       None),
    ("tm2_wide_left_fail",        1, "TM2.wide", 4.99),
    ("tm2_wide_right_fail",       1, "TM2.wide", 4.99),
    ("tm2_narrow_pair_pass",      0, None,       None),
    ("tm2_short_run_pass",        0, None,       None),
]

# case, extra arguments, exit code
BROKEN = [
    ("missing",               [],                 2),
    ("garbled",               [],                 2),
    ("garbled_after_header",  [],                 2),
    ("truncated",             [],                 2),
    ("no_cell",               [],                 2),
    ("two_tops",              [],                 2),
    ("two_tops",              ["--top", "NONE"],  2),
]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_rules(path, extra=()):
    done = subprocess.run([sys.executable, RULES, path, *extra], capture_output=True, text=True)
    return done.returncode, done.stdout


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, GENERATOR, str(folder)], check=True)
    return folder


@pytest.fixture(scope="module")
def runs(folder):
    """Every known-answer case, run two at a time."""
    names = [name for name, *_ in CASES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda name: run_rules(str(folder / f"{name}.gds")), names)
    return dict(zip(names, results))


def rule_lines(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = (int(match.group(2)), match.group(3))
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_generator_writes_every_listed_case(folder):
    written = {name[:-4] for name in os.listdir(folder) if name.endswith(".gds")}
    listed = {name for name, *_ in CASES} | {name for name, *_ in BROKEN if name != "missing"}
    assert written == listed


@pytest.mark.parametrize("name, code, rule, worst", CASES, ids=[case[0] for case in CASES])
def test_known_answer(runs, name, code, rule, worst):
    returncode, stdout = runs[name]
    assert returncode == code, stdout
    lines = rule_lines(stdout)
    assert list(lines) == RULE_NAMES
    assert stdout.splitlines()[-1] == ("rules: pass" if code == 0 else "rules: fail")

    failing = [name for name, (count, _) in lines.items() if count]
    assert failing == ([rule] if rule else [])
    if worst is not None:
        assert float(lines[rule][1].split()[0]) == pytest.approx(worst, abs=5e-4)


def test_named_top_cell_of_two(folder):
    path = str(folder / "two_tops.gds")
    assert run_rules(path, ["--top", "PASSING"])[0] == 0
    returncode, stdout = run_rules(path, ["--top", "FAILING"])
    assert returncode == 1
    assert rule_lines(stdout)["M1.wide"][0] == 1


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, extra, code", BROKEN, ids=[f"{case[0]}{''.join(case[1])}" for case in BROKEN])
def test_check_that_cannot_run_is_no_pass(folder, name, extra, code):
    returncode, stdout = run_rules(str(folder / f"{name}.gds"), extra)
    assert returncode == code
    assert "rules: pass" not in stdout
    assert stdout.startswith("rules: cannot run")
