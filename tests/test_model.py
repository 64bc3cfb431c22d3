# ----------------------------------------------------------------------------
# test_model.py  known-answer and fault tests of the loop model
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
SOURCES = [os.path.join(ROOT, "model", "shaqo.sv"), os.path.join(ROOT, "model", "tb_shaqo.sv")]
SWEEP_SOURCES = [os.path.join(ROOT, "model", "shaqo.sv"), os.path.join(ROOT, "model", "tb_sweeps.sv")]
IDEAL = os.path.join(HERE, "cases", "model_ideal.params")
GARBLED = os.path.join(HERE, "cases", "model_garbled.params")

FO_TOLERANCE = 0.005
STOPPED_SHARE = 0.1
TONE_HZ = 1e6

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402


def compile_model(folder, sources):
    # A missing simulator must fail every test, never skip it.
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are required"
    path = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + sources, check=True,
                   capture_output=True, text=True)
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), SOURCES)


@pytest.fixture(scope="module")
def sweep_binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("sweeps"), SWEEP_SOURCES)


def run(binary, params):
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}"],
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name.strip()] = float(value)
    return values


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                values[fields[0]] = float(fields[1])
    return values


def expected_fo_mhz(params):
    c1 = params["c1_pf"] * 1e-12
    c2 = params["c2_pf"] * 1e-12
    gm1 = params["gm1_us"] * 1e-6
    rf = params["rf_kohm"] * 1e3
    return math.sqrt(gm1 / (c1 * c2 * rf)) / (2 * math.pi) * 1e-6


def variant(tmp_path, name, changes, drop=()):
    text = []
    with open(IDEAL) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in drop:
                continue
            if fields and fields[0] in changes:
                line = f"{fields[0]} {changes[fields[0]]}\n"
            text.append(line)
    path = tmp_path / name
    path.write_text("".join(text))
    return path


def assert_refused(result):
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in output, output
    assert "fo_mhz" not in output, output


# ============================================================================
# Known answer
# ============================================================================

def test_ideal_loop_frequency(binary):
    params = read_params(IDEAL)
    values = figures(run(binary, IDEAL))

    expected = expected_fo_mhz(params)
    assert not math.isnan(values["fo_mhz"])
    assert abs(values["fo_mhz"] / expected - 1) <= FO_TOLERANCE, (values, expected)
    assert abs(values["i1_amp_ua"] / params["amp_target_ua"] - 1) <= 0.05, values


# ============================================================================
# Wrong zc sign
# ============================================================================

def test_zc_sign_is_seen(binary, tmp_path):
    params = read_params(IDEAL)
    values = figures(run(binary, variant(tmp_path, "zc_inverted.params", {"zc_gain": -1.0})))

    stopped = (math.isnan(values["fo_mhz"])
               or values["i1_amp_ua"] < STOPPED_SHARE * params["amp_target_ua"])
    shifted = abs(values["fo_mhz"] / expected_fo_mhz(params) - 1) > FO_TOLERANCE
    assert stopped or shifted, values


# ============================================================================
# Parameter file faults
# ============================================================================

def test_missing_file_is_refused(binary, tmp_path):
    assert_refused(run(binary, tmp_path / "absent.params"))


def test_garbled_file_is_refused(binary):
    assert_refused(run(binary, GARBLED))


def test_missing_parameter_is_refused(binary, tmp_path):
    assert_refused(run(binary, variant(tmp_path, "no_rf.params", {}, drop=("rf_kohm",))))


def test_unknown_parameter_is_refused(binary, tmp_path):
    path = variant(tmp_path, "extra.params", {})
    path.write_text(path.read_text() + "gm3_us 100\n")
    assert_refused(run(binary, path))


# ============================================================================
# Supply tone
# ============================================================================

def test_tone_gives_sidebands(sweep_binary, tmp_path):
    """A 10 mV tone on gm1's bias puts lines at fo +- 1 MHz, and fo holds."""
    params = read_params(IDEAL)
    path = variant(tmp_path, "tone.params", {"tone_mv": 10, "ib2_supply_per_v": 1.0, "run_us": 14})
    wave = tmp_path / "tone.dat"
    result = subprocess.run(["vvp", "-n", str(sweep_binary), f"+params={path}", f"+wave={wave}",
                             "+from_us=6", "+every_ns=0.5"], capture_output=True, text=True, timeout=120)
    figures(result)

    waves = measure.read_waves(str(wave))
    t, i_p = waves["time"], waves["i_p"]
    fo = measure.frequency(t, i_p, t[0], t[-1])
    assert abs(fo / 1e6 / expected_fo_mhz(params) - 1) <= FO_TOLERANCE, fo

    rejection = measure.spur_rejection_db(t, i_p, TONE_HZ, t[0], t[-1], 0.5e-9)
    offside = measure.spur_rejection_db(t, i_p, 1.5 * TONE_HZ, t[0], t[-1], 0.5e-9)
    assert 20 < rejection < 60, rejection
    assert offside > rejection + 20, (rejection, offside)
