# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

FO = 10e6
CASES = os.path.join(HERE, "cases")


def uneven_time(stop, step=0.5e-9, seed=7):
    """Simulator-like time points with uneven steps."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def oscillator_waves(amp=40e-6, ratio=1.0, lag=90.0, tau=0.6e-6, on=2e-6, stop=12e-6,
                     q_sign=1.0, n_sign=-1.0, third=0.0):
    t = uneven_time(stop)
    grow = np.where(t < on, 0.0, 1.0 - np.exp(-(t - on) / tau))
    phase = 2 * math.pi * FO * t
    i_p = amp * grow * (np.cos(phase) + third * np.cos(3 * phase))
    q_p = q_sign * ratio * amp * grow * np.cos(phase - math.radians(lag))
    return {"time": t, "i_p": i_p, "i_n": n_sign * i_p, "q_p": q_p, "q_n": -q_p,
            "i_vdd": np.full_like(t, 0.7e-3), "v_vdd": np.full_like(t, 3.3)}


# ----------------------------------------------------------------------------
# Fourier and phase
# ----------------------------------------------------------------------------

def test_fourier_amplitude_and_phase_of_a_known_sine():
    t = uneven_time(2e-6)
    x = 25e-6 * np.cos(2 * math.pi * FO * t + 0.3)
    found = measure.fourier(t, x, FO, 2e-6, 15, 3)
    assert abs(found[0]) == pytest.approx(25e-6, rel=1e-3)
    # the window starts at 0.5 us, five whole periods in, so the phase is 0.3 rad
    assert np.angle(found[0]) == pytest.approx(0.3, abs=2e-3)
    assert abs(found[1]) < 1e-3 * 25e-6


def test_frequency_from_crossings():
    t = uneven_time(3e-6)
    x = np.sin(2 * math.pi * 9.37e6 * t)
    assert measure.frequency(t, x, 0.5e-6, 3e-6) == pytest.approx(9.37e6, rel=1e-4)


def test_lag_is_signed():
    lead = np.exp(1j * 0.0)
    assert measure.lag_deg(lead, np.exp(-1j * math.pi / 2)) == pytest.approx(90.0)
    assert measure.lag_deg(lead, np.exp(1j * math.pi / 2)) == pytest.approx(-90.0)


def test_thd_counts_harmonics_two_to_ten():
    harmonics = np.array([1.0, 0.01, 0.03] + [0.0] * 6 + [0.02])
    assert measure.thd_pct(harmonics) == pytest.approx(100 * math.sqrt(0.0001 + 0.0009 + 0.0004))


# ----------------------------------------------------------------------------
# Oscillator figures
# ----------------------------------------------------------------------------

def test_oscillation_figures_of_a_clean_pair():
    figures = measure.oscillation(oscillator_waves())
    assert figures["fo_mhz"] == pytest.approx(10.0, rel=1e-4)
    assert figures["i1_amp_ua"] == pytest.approx(40.0, rel=2e-3)
    assert figures["i2_i1_ratio"] == pytest.approx(1.0, rel=2e-3)
    assert figures["phase_error_deg"] < 0.05
    assert figures["inversion_error_pct"] < 0.2
    assert figures["power_mw"] == pytest.approx(2.31, rel=1e-3)
    assert figures["pin_dc_ua"] < 0.05


@pytest.mark.parametrize("pin", ["i_p", "i_n", "q_p", "q_n"])
def test_pin_dc_reads_the_offset_pin(pin):
    waves = oscillator_waves()
    waves[pin] = waves[pin] - 3e-6
    assert measure.oscillation(waves)["pin_dc_ua"] == pytest.approx(3.0, abs=0.02)


def test_ratio_catches_a_factor_of_two():
    assert measure.oscillation(oscillator_waves(ratio=0.5))["i2_i1_ratio"] == pytest.approx(0.5, rel=3e-3)


def test_swapped_quadrature_reads_as_180_deg():
    figures = measure.oscillation(oscillator_waves(q_sign=-1.0))
    assert figures["phase_error_deg"] == pytest.approx(180.0, abs=0.1)


def test_q_leading_by_88_deg_is_a_negative_departure():
    figures = measure.oscillation(oscillator_waves(lag=88.0))
    assert figures["phase_departure_deg"] == pytest.approx(-2.0, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("first,second", [(0.5, -1.5), (-1.5, 0.5)])
def test_worst_departure_over_both_pairs_in_either_order(first, second):
    waves = oscillator_waves(lag=90.0 + first)
    t = waves["time"]
    phase = 2 * math.pi * FO * t
    envelope = np.where(t < 2e-6, 0.0, 1.0 - np.exp(-(t - 2e-6) / 0.6e-6)) * 40e-6
    waves["q_n"] = -envelope * np.cos(phase - math.radians(90.0 + second))
    figures = measure.oscillation(waves)
    assert figures["phase_departure_deg"] == pytest.approx(-1.5, abs=0.05)


def test_an_n_pin_that_is_not_inverted_is_reported():
    assert measure.oscillation(oscillator_waves(n_sign=1.0))["inversion_error_pct"] == pytest.approx(200.0, rel=1e-2)


def test_startup_time_of_a_known_envelope():
    # within 5 % of final once exp(-(t - 2 us)/0.6 us) < 0.05, at 3.80 us
    figures = measure.oscillation(oscillator_waves())
    assert figures["startup_us"] == pytest.approx(1e6 * (2e-6 + 0.6e-6 * math.log(20)), abs=0.12)


@pytest.mark.parametrize("loop,prop", [(10e-6, 6e-6), (6e-6, 10e-6)])
def test_loop_and_proportional_shares_of_ib3(loop, prop):
    waves = oscillator_waves()
    waves.update(i_loop=np.full_like(waves["time"], loop), i_prop=np.full_like(waves["time"], prop),
                 i_ib3=np.full_like(waves["time"], 20e-6))
    figures = measure.oscillation(waves)
    assert figures["loop_share_pct"] == pytest.approx(100 * loop / 20e-6)
    assert figures["prop_share_pct"] == pytest.approx(100 * prop / 20e-6)


def test_shares_are_time_means_on_uneven_steps():
    # dense steps in the first half of each period, where i_prop is high, so a
    # plain mean of the samples would read about 37 %
    edges = np.arange(0, 12e-6, 1 / FO)
    t = np.unique(np.concatenate([np.concatenate((np.linspace(e, e + 0.5 / FO, 40, endpoint=False),
                                                  np.linspace(e + 0.5 / FO, e + 1 / FO, 5, endpoint=False)))
                                  for e in edges] + [[12e-6]]))
    waves = oscillator_waves()
    waves = {name: np.interp(t, waves["time"], value) for name, value in waves.items()}
    i_prop = 6e-6 + 3e-6 * np.sin(2 * math.pi * FO * t)
    waves.update(i_loop=np.full_like(t, 5e-6), i_prop=i_prop, i_ib3=np.full_like(t, 20e-6))
    figures = measure.oscillation(waves)
    assert figures["prop_share_pct"] == pytest.approx(30.0, abs=0.5)


def test_startup_peak_ratio_of_a_known_burst():
    waves = oscillator_waves()
    t = waves["time"]
    burst = (t > 6.0e-6) & (t < 6.1e-6)
    waves["q_p"] = waves["q_p"] + np.where(burst, 50e-6, 0.0)
    # q_p reaches at most 40 uA of its own plus the 50 uA step
    assert measure.oscillation(waves)["startup_peak_ratio"] == pytest.approx(2.25, abs=0.05)


@pytest.mark.parametrize("on_i,on_q", [(1.6, 2.4), (2.4, 1.6)])
def test_startup_peak_ratio_takes_the_worse_pin(on_i, on_q):
    waves = oscillator_waves()
    t = waves["time"]
    # at 6 us i_p is at its crest and q_n crosses zero
    spike = np.exp(-(((t - 6e-6) / 5e-9) ** 2))
    waves["i_p"] = waves["i_p"] + (on_i - 1.0) * 40e-6 * spike
    waves["q_n"] = waves["q_n"] + on_q * 40e-6 * spike
    assert measure.oscillation(waves)["startup_peak_ratio"] == pytest.approx(max(on_i, on_q), abs=0.1)


def test_startup_peak_ratio_needs_every_pin():
    waves = oscillator_waves()
    del waves["q_n"]
    with pytest.raises(measure.MeasureError):
        measure.oscillation(waves)


def test_seed_is_read_after_the_hold_opens():
    waves = oscillator_waves(on=0.0, tau=1e-9)
    t = waves["time"]
    waves["hold"] = np.where(t < 1.6e-6, 3.3, 0.0)
    waves["v1"] = np.where(t < 1.6e-6, 0.0, 0.004) * np.cos(2 * math.pi * FO * t)
    assert measure.oscillation(waves)["seed_mv"] == pytest.approx(4.0, rel=2e-2)
    waves["hold"] = np.full_like(t, 3.3)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(waves)


def test_third_harmonic_sets_thd():
    assert measure.oscillation(oscillator_waves(third=0.02))["thd_pct"] == pytest.approx(2.0, rel=1e-2)


def test_no_oscillation_gives_no_figure():
    waves = oscillator_waves(amp=0.0)
    waves["i_p"] = 1e-9 * np.sin(2 * math.pi * FO * waves["time"])
    assert measure.oscillation(waves) is None


# ----------------------------------------------------------------------------
# Supply spur
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level_db", [30.0, 46.0])
def test_spur_rejection_of_known_sidebands(level_db):
    t = np.arange(0, 20e-6, 0.2e-9)
    side = 10 ** (-level_db / 20)
    phase = 2 * math.pi * FO * t
    x = np.cos(phase) + side * np.cos(phase + 2 * math.pi * 1e6 * t) + 0.5 * side * np.cos(phase - 2 * math.pi * 1e6 * t)
    assert measure.spur_rejection_db(t, x, 1e6, 12e-6, 20e-6, 0.25e-9) == pytest.approx(level_db, abs=0.3)


# ----------------------------------------------------------------------------
# Amplitude-loop step
# ----------------------------------------------------------------------------

def step_waves(first, second, overshoot_up, overshoot_down):
    t = uneven_time(26e-6)
    edges = (12e-6, 19e-6)
    target = np.where(t < edges[0], 1.0, np.where(t < edges[1], first, second))
    level = np.where(t < edges[0], 1.0, np.where(t < edges[1], first, second))
    ring = np.zeros_like(t)
    for edge, size, over in ((edges[0], first - 1.0, overshoot_up), (edges[1], second - first, overshoot_down)):
        after = t >= edge
        shape = 1 - np.exp(-(t[after] - edge) / 0.1e-6) + over * np.sin(math.pi * np.clip((t[after] - edge) / 4e-6, 0, 1))
        ring[after] += size * (shape - 1)
    envelope = 40e-6 * (level + ring)
    return {"time": t, "i_p": envelope * np.cos(2 * math.pi * FO * t), "target": 10e-6 * target}


@pytest.mark.parametrize("up,down", [(0.05, 0.12), (0.12, 0.05)])
def test_loop_step_reports_the_worse_overshoot(up, down):
    figures = measure.loop_step(step_waves(1.1, 0.99, up, down))
    assert figures["overshoot_pct"] == pytest.approx(100 * max(up, down), abs=1.5)


def test_loop_step_that_does_not_follow_the_target_gives_no_figure():
    waves = step_waves(1.1, 0.99, 0.0, 0.0)
    waves["i_p"] = 40e-6 * np.cos(2 * math.pi * FO * waves["time"])
    assert measure.loop_step(waves) is None


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

def tuning_waves(freq, ratio=1.0, knots=((0.0, 1.0), (8e-6, 1.0)), swing=0.0):
    """Pins at freq whose envelope runs through the (time, share of 40 uA)
    knots, with a slow swing of that share at 0.4 MHz."""
    t = uneven_time(8e-6)
    phase = 2 * math.pi * freq * t
    times, shares = zip(*knots)
    envelope = 40e-6 * np.interp(t, times, shares) * (1 + swing * np.sin(2 * math.pi * 0.4e6 * t))
    i_p, q_p = envelope * np.cos(phase), ratio * envelope * np.sin(phase)
    return {"time": t, "i_p": i_p, "i_n": -i_p, "q_p": q_p, "q_n": -q_p}


def spike(t, at, height):
    return height * np.exp(-(((t - at) / 5e-9) ** 2))


@pytest.mark.parametrize("low,high", [(0.9, 1.04), (1.04, 0.9)])
def test_tuning_ratio_shift_is_the_worse_end(low, high):
    figures = measure.tuning({1: tuning_waves(4e6, low), 6: tuning_waves(10e6, 1.0), 15: tuning_waves(15e6, high)})
    assert figures["fo_low_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["fo_high_mhz"] == pytest.approx(15.0, rel=1e-3)
    assert figures["i2_i1_shift_pct"] == pytest.approx(10.0, rel=1e-2)


def test_tuning_startup_at_both_ends():
    # Linear rises from 1 us reach 95 % at 2.9 us and 1.95 us. A period's I1 is
    # the envelope at its middle, so start-up ends with the last period whose
    # middle falls before that, at 3.0 us and 29 periods of 15 MHz.
    low = tuning_waves(4e6, knots=((0.0, 0.0), (1e-6, 0.0), (3e-6, 1.0), (8e-6, 1.0)))
    high = tuning_waves(15e6, knots=((0.0, 0.0), (1e-6, 0.0), (2e-6, 1.0), (8e-6, 1.0)))
    figures = measure.tuning({1: low, 6: tuning_waves(10e6), 15: high})
    assert figures["startup_low_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["startup_high_us"] == pytest.approx(29 / 15, abs=0.01)
    assert "startup_mid_us" not in figures and "peak_ratio_mid" not in figures


def test_tuning_startup_of_a_code_that_never_settles_is_left_out():
    figures = measure.tuning({1: tuning_waves(4e6, swing=0.2), 6: tuning_waves(10e6), 15: tuning_waves(15e6)})
    assert "startup_low_us" not in figures
    assert figures["fo_low_mhz"] == pytest.approx(4.0, rel=2e-3)
    # constant from the first sample: the end of the first period
    assert figures["startup_high_us"] == pytest.approx(1 / 15, abs=1e-3)


@pytest.mark.parametrize("on_i,on_q", [(1.6, 2.4), (2.4, 1.6)])
def test_tuning_peak_ratio_takes_the_worse_pin(on_i, on_q):
    high = tuning_waves(15e6, knots=((0.0, 0.0), (1e-6, 0.0), (2e-6, 1.0), (8e-6, 1.0)))
    t = high["time"]
    # both land before the start, where every pin is at its final mean
    high["i_n"] = high["i_n"] + spike(t, 0.3e-6, on_i * 40e-6)
    high["q_p"] = high["q_p"] - spike(t, 0.6e-6, on_q * 40e-6)
    figures = measure.tuning({1: tuning_waves(4e6), 6: tuning_waves(10e6), 15: high})
    assert figures["peak_ratio_high"] == pytest.approx(max(on_i, on_q), abs=0.03)
    assert figures["peak_ratio_low"] == pytest.approx(1.0, abs=0.01)


def test_tuning_needs_every_pin_at_the_ends():
    low = tuning_waves(4e6)
    del low["q_n"]
    with pytest.raises(measure.MeasureError):
        measure.tuning({1: low, 6: tuning_waves(10e6), 15: tuning_waves(15e6)})


# ----------------------------------------------------------------------------
# Sequence of modes
# ----------------------------------------------------------------------------

# Envelope of the pins (us, uA): 30 uA at code 15, none at code 0, then a
# linear rise after each event. The rises reach 95 % at 15.9, 25.8 and 34.9 us,
# so the restarts end with the 4 MHz periods centred at 15.875, 25.625 and
# 34.875 us. The step keeps 30 uA and reads one 10 MHz period.
ENVELOPE = ((0, 0), (1, 0), (3, 30), (9, 30), (9.2, 0), (14, 0), (16, 30), (23.5, 30), (24, 15),
            (26, 30), (31.5, 30), (32, 0), (33, 0), (35, 30), (47, 30))
RESTARTS = {"restart_code0_us": 3.0, "restart_droop_us": 2.75, "restart_dip_us": 4.0, "restart_step_us": 0.1}


def sequence_waves(envelope=ENVELOPE, swing=0.0):
    """Pins at 15, 4 and 10 MHz around a 5 uA mean, with a slow swing of the
    envelope after the code step; ready low at code 0 and in the dip."""
    t = uneven_time(47e-6, step=1e-9)
    freq = np.where(t < 13e-6, 15e6, np.where(t < 39e-6, 4e6, 10e6))
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(np.diff(t) * freq[:-1])))
    times, values = zip(*envelope)
    size = 1e-6 * np.interp(t * 1e6, times, values)
    size *= 1 + swing * np.where(t < 39e-6, 0.0, np.sin(2 * math.pi * 0.4e6 * (t - 39e-6)))
    i_p, q_p = size * np.cos(phase), size * np.sin(phase)
    supply = np.interp(t * 1e6, (0, 1, 31, 31.1, 33.1, 33.2, 47), (0, 3.3, 3.3, 2.0, 2.0, 3.3, 3.3))
    # idle current rises 0.8 uA over the last microsecond at code 0
    idle = np.interp(t * 1e6, (9, 9.2, 12, 13, 13.05, 13.15), (700, 0.4, 0.4, 1.2, 1.2, 700))
    ready = np.where(((t > 9.1e-6) & (t < 14e-6)) | ((t > 31.2e-6) & (t < 34e-6)), 0.0, supply)
    return {"time": t, "i_p": 5e-6 + i_p, "i_n": 5e-6 - i_p, "q_p": 5e-6 + q_p, "q_n": 5e-6 - q_p,
            "i_vdd": 1e-6 * idle, "v_vdd": supply, "ready": ready}


@pytest.fixture(scope="module")
def clean_sequence():
    return sequence_waves()


def test_sequence_restart_times(clean_sequence):
    figures = measure.sequence(clean_sequence)
    for name, value in RESTARTS.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["i1_code1_ua"] == pytest.approx(30.0, rel=2e-3)
    assert figures["fo_code1_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["fo_step_mhz"] == pytest.approx(10.0, rel=1e-3)
    assert figures["sequence_peak_ratio"] == pytest.approx(1.0, abs=0.01)


def test_sequence_idle_current_is_the_mean_of_the_last_microsecond(clean_sequence):
    assert measure.sequence(clean_sequence)["pd_idd_ua"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("first,second", [(1.6, 2.4), (2.4, 1.6)])
def test_sequence_peak_ratio_takes_the_worse_pin_and_segment(clean_sequence, first, second):
    waves = dict(clean_sequence)
    t = waves["time"]
    # at code 0 and late in the dip, where the pins sit at their mean; the
    # one at 5 us falls in the start-up, which the osc bench judges
    waves["i_n"] = waves["i_n"] + spike(t, 11e-6, first * 30e-6) + spike(t, 5e-6, 4 * 30e-6)
    waves["q_p"] = waves["q_p"] - spike(t, 32.5e-6, second * 30e-6)
    assert measure.sequence(waves)["sequence_peak_ratio"] == pytest.approx(max(first, second), abs=0.03)


def test_sequence_segment_that_never_settles_gives_no_figure():
    figures = measure.sequence(sequence_waves(swing=0.2))
    for name in ("restart_step_us", "i1_step_ua", "fo_step_mhz", "sequence_peak_ratio"):
        assert name not in figures, name
    assert figures["restart_dip_us"] == pytest.approx(RESTARTS["restart_dip_us"], abs=0.01)


def test_sequence_dead_segment_gives_no_figure():
    dead = tuple((time, 0 if time > 31.5 else value) for time, value in ENVELOPE)
    figures = measure.sequence(sequence_waves(envelope=dead))
    for name in ("restart_dip_us", "i1_dip_ua", "fo_dip_mhz", "restart_step_us", "sequence_peak_ratio"):
        assert name not in figures, name
    assert figures["restart_droop_us"] == pytest.approx(RESTARTS["restart_droop_us"], abs=0.01)


@pytest.mark.parametrize("level,fell", [(1.6, 1), (1.7, 0)])
def test_ready_against_half_the_supply_on_the_step(clean_sequence, level, fell):
    waves = dict(clean_sequence)
    t = waves["time"]
    waves["ready"] = np.where((t > 40e-6) & (t < 40.2e-6), level, waves["ready"])
    assert measure.sequence(waves)["ready_fell_on_step"] == fell


def test_ready_before_the_step_does_not_count(clean_sequence):
    assert measure.sequence(clean_sequence)["ready_fell_on_step"] == 0


@pytest.mark.parametrize("rise,low", [(14e-6, 1), (12.5e-6, 0)])
def test_ready_low_over_the_last_microsecond_at_code0(clean_sequence, rise, low):
    waves = dict(clean_sequence)
    t = waves["time"]
    waves["ready"] = np.where((t > 9.1e-6) & (t < rise), 0.0, waves["v_vdd"])
    assert measure.sequence(waves)["ready_low_at_code0"] == low


@pytest.mark.parametrize("name", ["ready", "v_vdd", "i_vdd", "q_n"])
def test_sequence_needs_every_column(clean_sequence, name):
    waves = dict(clean_sequence)
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.sequence(waves)


def test_sequence_run_cut_short_fails(clean_sequence):
    keep = clean_sequence["time"] < 40e-6
    with pytest.raises(measure.MeasureError):
        measure.sequence({name: value[keep] for name, value in clean_sequence.items()})


def write_waves(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments=" ")


def test_sequence_command_prints_figures(tmp_path, monkeypatch, capsys, clean_sequence):
    write_waves(tmp_path / "sequence.dat", clean_sequence)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "sequence"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pd_idd_ua"]) == pytest.approx(0.8, rel=1e-3)
    assert float(printed["restart_dip_us"]) == pytest.approx(RESTARTS["restart_dip_us"], abs=0.01)


def test_sequence_command_fails_where_time_does_not_increase(tmp_path, monkeypatch, capsys):
    waves = sequence_waves()
    waves = {name: value[::50] for name, value in waves.items()}
    waves["time"][400] = waves["time"][399]
    write_waves(tmp_path / "sequence.dat", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "sequence"]) == 1
    assert "=" not in capsys.readouterr().out


def test_sequence_command_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "sequence"]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_figure_that_is_not_finite_fails(capsys):
    with pytest.raises(measure.MeasureError):
        measure.show({"pd_idd_ua": 0.8, "sequence_peak_ratio": math.inf})
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.dat", "headless.dat", "empty.dat", "missing.dat"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(os.path.join(CASES, name))


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "osc"],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_forced_codes_name_figures_by_code_and_skip_a_dead_one():
    dead = oscillator_waves(amp=0.0)
    figures = measure.forced_codes({5: oscillator_waves(amp=33e-6), 8: dead})
    assert figures["i1_amp_ua_5"] == pytest.approx(33.0, rel=2e-3)
    assert not any(name.endswith("_8") for name in figures)
