# ----------------------------------------------------------------------------
# test_fit.py  model parameters from synthetic bench figures
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import fit  # noqa: E402

OMEGA = 2 * math.pi * fit.FREQ


def lagging(value, tau_ns):
    return value / complex(1, OMEGA * tau_ns * 1e-9)


def bench(gm1=200e-6, gmf=220e-6, gm2_low=150e-6, gm2_high=300e-6, lags=(0, 0, 0, 0), vlim=0.3):
    """Figures of an ideal core: gm1 into n2, the follower into n3 and n1,
    gm2 into n1, each output lagging by its own pole."""
    gm1_lag, z1_lag, z2_lag, gm2_lag = lags
    found = {
        "ib1_ua": 10.0, "ib2_ua": 15.0, "ib3_fixed_ua": 10.0, "ib3_high_ua": 22.0,
        "ib3_low_ua": 9.0, "itarget_ua": 10.0, "iota_ua": 12.0, "vcm_v": 1.35,
        "y21": lagging(gm1, gm1_lag), "y11": complex(gm1, OMEGA * 1.5e-12),
        "y31": 0j, "pin_i": lagging(4 * gm1, 2.0), "det_i": lagging(2 * gm1, 2.0),
        "y32": lagging(gmf, z2_lag), "y12": -lagging(gmf, z1_lag), "y22": complex(0, OMEGA * 6e-12),
        "pin_q": lagging(7 * gmf, 2.0), "det_q": lagging(3.5 * gmf, 2.0),
        "y13_high": -lagging(gm2_high, gm2_lag * 200e-6 / gm2_high),
        "y13_low": -lagging(gm2_low, gm2_lag * 200e-6 / gm2_low),
        "y33": complex(0, OMEGA * 1.5e-12),
    }
    # supply at the tone, and every bias 10 % up with gm as its square root
    found.update({"ib1_supply": 1e-8 + 0j, "ib2_supply": 2e-8 + 0j, "ib3_supply": 3e-8 + 0j,
                  "vcm_supply": 0.01 + 0j, "ib1_nudge_ua": 11.0, "ib2_nudge_ua": 16.5,
                  "ib3_nudge_ua": 24.2})
    for name in ("y21", "y32", "y13_high"):
        found[name.replace("_high", "") + "_nudge"] = found[name] * math.sqrt(1.1)
    share = fit.tanh_share(vlim) * fit.DRIVE
    found["large1"] = abs(found["y21"]) * share
    found["large2"] = abs(found["y32"]) * share
    found["large3"] = abs(found["y13_low"]) * share
    return found


DETECTOR = {"rect_avg_ua": 25.0, "p_term_ua": 6.25, "ota_in_ripple_pct": 4.0, "ota_in_v": 0.25,
            "target_in_v_3ua": 0.077, "loop_low_ua": 0.0, "loop_high_ua": 10.5, "ki_per_s": 1e6}


def test_ideal_core_gives_its_own_values():
    params = fit.parameters(bench(), DETECTOR, 12, 4)
    assert params["c1_pf"] == pytest.approx(1.5, rel=1e-6)
    assert params["c2_pf"] == pytest.approx(6.0, rel=1e-6)
    assert params["c3_pf"] == pytest.approx(1.5, rel=1e-6)
    assert params["gm1_us"] == pytest.approx(200, rel=1e-6)
    assert params["rf_kohm"] == pytest.approx(1 / 0.22, rel=1e-6)
    assert params["zc_gain"] == pytest.approx(1.0, abs=1e-9)
    for name in ("gm1_lag_ns", "gm2_lag_ns", "z1_lag_ns", "z2_lag_ns"):
        assert params[name] == 0.0
    assert params["vlim_gm1_v"] == pytest.approx(0.3, rel=1e-3)
    assert params["vlim_f_v"] == pytest.approx(0.3, rel=1e-3)
    assert params["copy_i_gain"] == pytest.approx(4.0, rel=1e-6)
    assert params["copy_q_gain"] == pytest.approx(7.0, rel=1e-6)
    assert params["copy_i_lag_ns"] == pytest.approx(2.0, rel=1e-6)
    assert params["det_i_gain"] == pytest.approx(2.0, rel=1e-6)
    assert params["det_q_gain"] == pytest.approx(3.5, rel=1e-6)
    for name in ("gm1", "gmf", "gm2"):
        assert params[f"{name}_power"] == pytest.approx(0.5, rel=1e-6)


def test_lags_come_back_as_poles():
    params = fit.parameters(bench(lags=(0.3, 1.2, 1.4, 1.0)), DETECTOR, 12, 4)
    assert params["gm1_lag_ns"] == pytest.approx(0.3, rel=1e-6)
    assert params["z1_lag_ns"] == pytest.approx(1.2, rel=1e-6)
    assert params["z2_lag_ns"] == pytest.approx(1.4, rel=1e-6)
    # a pole going as 1 / gm2 through both clamps is found exactly
    assert params["gm2_lag_ns"] * params["gm2_lag_ref_us"] == pytest.approx(200, rel=1e-6)


def test_a_pair_that_does_not_compress_gets_the_widest_limit():
    figures = bench()
    figures["large2"] = abs(figures["y32"]) * fit.DRIVE * 1.01
    assert fit.parameters(figures, DETECTOR, 12, 4)["vlim_f_v"] == 100.0


def test_a_node_without_capacitance_is_refused():
    figures = bench()
    figures["y33"] = complex(0, -1e-6)
    with pytest.raises(fit.FitError):
        fit.parameters(figures, DETECTOR, 12, 4)
