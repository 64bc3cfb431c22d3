#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py  model parameters from block benches, fo against transistors
# ----------------------------------------------------------------------------
"""The command bench model. At one corner it fits the loop model's parameters
from AC, DC and operating-point runs on the extracted core biased by the
schematic shaqo_bias and shaqo_agc, and from the detector bench, runs the
model, runs the transistor oscillator at the same code, and prints both fo
and their difference. Exits 1 when any simulation or fit fails."""

import argparse
import math
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import numpy as np  # noqa: E402

CODE = 7               # nearest code to 10 MHz at tt and ss_cold
FREQ = 10e6            # frequency of every AC fit
TONE = 1e6             # supply tone of the supply bench
NUDGE = 1.1            # reference step for the gm exponents
DRIVE = 0.15           # sine drive at which each pair's compression is fitted
LARGE_NS = 400         # length of those runs, read over the last two periods
OSC_US = 10            # transistor run, fo read over its last 4 us
STEP_NS = 0.02         # model step, as model/shaqo.sv states
IB3C = 13e-6           # detector bench's normalising Ib3
IOTA_BENCH = 10e-6     # detector bench's iota
SOURCES = [os.path.join(HERE, "shaqo.sv"), os.path.join(HERE, "tb_shaqo.sv")]


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(folder, name, text):
    """Runs one deck in folder and returns its 'name = value' lines."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    errors = os.path.join(folder, name + ".err")
    # Messages go to a file of their own, because on a shared one they break
    # into the printed values.
    with open(log, "w") as handle, open(errors, "w") as messages:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=messages, timeout=1800)
    with open(log) as handle:
        output = handle.read()
    with open(errors) as handle:
        said = handle.read()
    if result.returncode != 0:
        raise FitError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for line in (output + "\n" + said).splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
            raise FitError(f"{name}: {line.strip()} (see {log})")
    return figures(output)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        fields = value.split(",")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            continue
        found[name.strip()] = complex(numbers[0], numbers[1]) if len(numbers) == 2 else numbers[0]
    return found


def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{deck}: no value printed for " + ", ".join(missing))
    for name in names:
        value = found[name]
        if not math.isfinite(abs(value)):
            raise FitError(f"{deck}: {name} is not finite")


def code_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def includes(env):
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"


# ----------------------------------------------------------------------------
# Fit deck: core held at vcm, biased by the bias and the loop
# ----------------------------------------------------------------------------

def fit_deck(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    scale = " ".join(f"Vs{bit} scale{bit} 0 {{{level}*vdd}}\n"
                     for bit, level in zip((3, 2, 1, 0), code_bits(code)))
    return f"""fit: admittances and limits of the extracted core at code {code}
{includes(env)}.include {ROOT}/circuits/hold.sp


* ----------------------------------------------------------------------------
* Supply, reference and code
* ----------------------------------------------------------------------------

Vdd     vdd     0       dc {{vdd}} ac 0
Iref    vdd     iref    10u
Rref    vdd     iref    10meg
* The harness's 1 pF beside the source carries the supply tone into iref. It
* is switched in for the supply run alone, because with it the transient
* operating point that ngspice falls back on fails at some codes.
Cref    vdd     iref    0
{scale}
* ----------------------------------------------------------------------------
* Blocks, with an ammeter on every bias net
* ----------------------------------------------------------------------------

Xbias   vdd 0 iref scale3 scale2 scale1 scale0 0 0 ib1b ib2b ib3b itb iotab iint
+ ihr vcm vbnc vbpc holdb shaqo_bias
Xihr    ihr     ihr     vdd     vdd     sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vm1     ib1     ib1b    0
Vm2     ib2     ib2b    0
Vm3     ib3     ib3b    0
Vm3a    ib3     ib3a    0
Vmt     itb     ita     0
Vmo     iotab   iotaa   0

* The model holds no balance loop, so the core's balance input is kept at
* the middle of its span, vbref, where the hold leaves it. Left to the loop's
* integrator, it ran to an end of its span with nothing on the pins, and the
* fitted Q copy gain came out about 10 % high.
Xcore   vdd 0 n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n idi idq 0 vdd
+ vbalc vbref 0 shaqo_core
Ebal    vbalc   0       vbref   0       1
Vmdi    idi     idia    0
Vmdq    idq     idqa    0

* The loop's hold pin is driven apart from the node switches, so that the
* integrator sits at either end of its range while the switches stay open.
Xagc    vdd 0 idia idqa ita iotaa iint ib3a vcm vbnc vbpc lhold scale3 scale2
+ scale1 scale0 vbal vbref shaqo_agc
Vlhold  lhold   0       0
Xhold   vdd 0 n1 n2 n3 vcm nhold nmute nmute_n nready shaqo_hold
Vnhold  nhold   0       0

* ----------------------------------------------------------------------------
* Signal nodes held at vcm, each with its drive and ammeter
* ----------------------------------------------------------------------------

Vh1     n1      n1s     0
Va1     n1s     n1e     dc 0 ac 0
E1      n1e     0       vcm 0 1
Vh2     n2      n2s     0
Va2     n2s     n2e     dc 0 ac 0
E2      n2e     0       vcm 0 1
Vh3     n3      n3s     0
Va3     n3s     n3e     dc 0 ac 0
E3      n3e     0       vcm 0 1

* ----------------------------------------------------------------------------
* Pin loads
* ----------------------------------------------------------------------------

Vload   vload   0       {{vdd/2}}
Vip     i_p     lip     0
Rip     lip     vload   1k
Cip     lip     vload   2p
Vin     i_n     lin     0
Rin     lin     vload   1k
Cin     lin     vload   2p
Vqp     q_p     lqp     0
Rqp     lqp     vload   1k
Cqp     lqp     vload   2p
Vqn     q_n     lqn     0
Rqn     lqn     vload   1k
Cqn     lqn     vload   2p

.control
* Newton's operating point fails on this deck, and at some codes and corners
* so do gmin stepping and the short transient that ngspice falls back on.
* The fallback is given a 10 us ramp of the supplies in their place.
optran 0 0 0 10n 10u 0

* ----------------------------------------------------------------------------
* Loop released: integrator at its high clamp
* ----------------------------------------------------------------------------

op
let ib1_ua = i(vm1) * 1e6
let ib2_ua = i(vm2) * 1e6
let ib3_fixed_ua = i(vm3) * 1e6
let ib3_high_ua = (i(vm3) + i(vm3a)) * 1e6
let itarget_ua = -i(vmt) * 1e6
let iota_ua = -i(vmo) * 1e6
let vcm_v = v(vcm)
print ib1_ua ib2_ua ib3_fixed_ua ib3_high_ua itarget_ua iota_ua vcm_v

* n1 driven: gm1 into n2, n1's own admittance, I pin and I detector
alter va1 ac = 1
ac lin 1 {FREQ} {FREQ}
let y21 = i(vh2)
let y11 = -i(vh1)
let y31 = i(vh3)
let pin_i = i(vip)
let det_i = i(vmdi)
print y21 y11 y31 pin_i det_i

* n2 driven: follower into n3 and n1, n2's own admittance, Q pin and Q detector
alter va1 ac = 0
alter va2 ac = 1
ac lin 1 {FREQ} {FREQ}
let y32 = i(vh3)
let y12 = i(vh1)
let y22 = -i(vh2)
let pin_q = i(vqp)
let det_q = i(vmdq)
print y32 y12 y22 pin_q det_q

* n3 driven: gm2 into n1 at the high clamp, n3's own admittance
alter va2 ac = 0
alter va3 ac = 1
ac lin 1 {FREQ} {FREQ}
let y13_high = i(vh1)
let y33 = -i(vh3)
print y13_high y33

* ----------------------------------------------------------------------------
* Supply at the tone's frequency: bias currents and vcm per volt
* ----------------------------------------------------------------------------

alter va3 ac = 0
alter cref = 1p
alter vdd ac = 1
ac lin 1 {TONE} {TONE}
let ib1_supply = i(vm1)
let ib2_supply = i(vm2)
let ib3_supply = i(vm3) + i(vm3a)
let vcm_supply = v(vcm)
print ib1_supply ib2_supply ib3_supply vcm_supply
alter vdd ac = 0
alter cref = 0

* ----------------------------------------------------------------------------
* Reference raised by {100 * (NUDGE - 1):g} %: each gm against its bias current
* ----------------------------------------------------------------------------

alter iref dc = {10 * NUDGE:g}u
op
let ib1_nudge_ua = i(vm1) * 1e6
let ib2_nudge_ua = i(vm2) * 1e6
let ib3_nudge_ua = (i(vm3) + i(vm3a)) * 1e6
print ib1_nudge_ua ib2_nudge_ua ib3_nudge_ua
alter va1 ac = 1
ac lin 1 {FREQ} {FREQ}
let y21_nudge = i(vh2)
print y21_nudge
alter va1 ac = 0
alter va2 ac = 1
ac lin 1 {FREQ} {FREQ}
let y32_nudge = i(vh3)
print y32_nudge
alter va2 ac = 0
alter va3 ac = 1
ac lin 1 {FREQ} {FREQ}
let y13_nudge = i(vh1)
print y13_nudge
alter iref dc = 10u

* ----------------------------------------------------------------------------
* Large-signal transfer of gm1 and the follower
* ----------------------------------------------------------------------------

* A DC sweep of a node loses the bias loop's operating point, so each pair's
* compression is read from a short sine of DRIVE at 10 MHz instead.
alter va3 ac = 0
set wr_singlescale
set wr_vecnames
alter @va1[sin] = [ 0 {DRIVE} {FREQ} ]
tran 0.5n {LARGE_NS}n
let current = i(vh2)
wrdata large1.dat current
alter @va1[sin] = [ 0 0 {FREQ} ]
alter @va2[sin] = [ 0 {DRIVE} {FREQ} ]
tran 0.5n {LARGE_NS}n
let current = i(vh3)
wrdata large2.dat current
alter @va2[sin] = [ 0 0 {FREQ} ]

* ----------------------------------------------------------------------------
* Loop held: integrator at its low clamp
* ----------------------------------------------------------------------------

* Every drive is back at 0 V, so a new operating point needs no reset.
alter vlhold dc = {vdd}
op
let ib3_low_ua = (i(vm3) + i(vm3a)) * 1e6
print ib3_low_ua
alter va3 ac = 1
ac lin 1 {FREQ} {FREQ}
let y13_low = i(vh1)
print y13_low

alter va3 ac = 0
alter @va3[sin] = [ 0 {DRIVE} {FREQ} ]
tran 0.5n {LARGE_NS}n
let current = -i(vh1)
wrdata large3.dat current
.endc
.end
"""


FIT_NAMES = ("ib1_ua", "ib2_ua", "ib3_fixed_ua", "ib3_high_ua", "ib3_low_ua", "itarget_ua",
             "iota_ua", "vcm_v", "y21", "y11", "y31", "pin_i", "det_i", "y32", "y12", "y22",
             "pin_q", "det_q", "y13_high", "y13_low", "y33", "ib1_supply", "ib2_supply",
             "ib3_supply", "vcm_supply", "ib1_nudge_ua", "ib2_nudge_ua", "ib3_nudge_ua",
             "y21_nudge", "y32_nudge", "y13_nudge")


# ----------------------------------------------------------------------------
# Detector bench, on the netlist's shaqo_agc
# ----------------------------------------------------------------------------

def detector_deck(env):
    with open(os.path.join(ROOT, "benches", "detector.sp")) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return lines[0] + "\n" + includes(env) + "\n".join(body) + "\n"


DETECTOR_NAMES = ("rect_avg_ua", "p_term_ua", "ota_in_ripple_pct", "ota_in_v",
                  "target_in_v_3ua", "loop_low_ua", "loop_high_ua", "ki_per_s")


# ----------------------------------------------------------------------------
# Transistor oscillator at the same code
# ----------------------------------------------------------------------------

def harness():
    """The benches' harness, with its own include made absolute, because
    ngspice reads a nested include from the run folder."""
    with open(os.path.join(ROOT, "benches", "harness.sp")) as handle:
        text = handle.read()
    return text.replace(".include benches/", f".include {ROOT}/benches/")


def osc_deck(env, code):
    bits = "\n".join(f"alterparam b{bit} = {level}" for bit, level in zip((3, 2, 1, 0), code_bits(code)))
    return f"""osc: the oscillator at code {code}, for the model's comparison
{includes(env)}.include {ROOT}/circuits/shaqo.sp
{harness()}
Xdut vdd_ip 0 iref s3 s2 s1 s0 i_p i_n q_p q_n ready shaqo

.control
save i(vmip) i(vmqp)
{bits}
reset
tran 1n {OSC_US}u 0 1n
let i_p = i(vmip)
let q_p = i(vmqp)
set wr_singlescale
set wr_vecnames
wrdata osc.dat i_p q_p
.endc
.end
"""


def transistor_figures(folder):
    waves = measure.read_waves(os.path.join(folder, "osc.dat"))
    freq, i_p = measure.steady(waves, "i_p")
    if freq is None or abs(i_p[0]) * 1e6 < measure.LEAST_UA:
        raise FitError("the transistor oscillator does not oscillate at this code")
    t = waves["time"]
    q_p = measure.fourier(t, measure.column(waves, "q_p"), freq, t[-1], int(measure.WINDOW * freq), 1)[0]
    return {"fo_mhz": freq / 1e6, "i1_amp_ua": abs(i_p[0]) * 1e6, "i2_i1_ratio": abs(q_p) / abs(i_p[0])}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def lag_ns(phasor):
    """Time constant of the one pole that gives the phasor's phase at FREQ.
    A lead, or a lag too short for the model's step, counts as none."""
    angle = -math.atan2(phasor.imag, phasor.real)
    if angle <= 0:
        return 0.0
    tau = math.tan(min(angle, 1.5)) / (2 * math.pi * FREQ) * 1e9
    return tau if tau >= 2 * STEP_NS else 0.0


def pole_gain(ratio, lag):
    """DC gain of a one-pole path whose magnitude at FREQ is ratio."""
    return ratio * math.sqrt(1 + (2 * math.pi * FREQ * lag * 1e-9) ** 2)


def fundamental(folder, name):
    """Fundamental amplitude of a large-signal run's current, last two periods."""
    waves = measure.read_waves(os.path.join(folder, name))
    t = waves["time"]
    return abs(measure.fourier(t, measure.column(waves, "current"), FREQ, t[-1], 2, 1)[0])


def tanh_share(vlim):
    """Describing function of vlim tanh(v / vlim) at DRIVE, over its slope."""
    theta = np.linspace(0, 2 * math.pi, 721)[:-1]
    drive = DRIVE * np.sin(theta)
    return float(np.mean(vlim * np.tanh(drive / vlim) * np.sin(theta)) * 2 / DRIVE)


def compression(large, small):
    """Overdrive of a tanh whose fundamental at DRIVE over the small-signal
    figure matches the pair's; 100 V where the pair does not compress."""
    share = large / (small * DRIVE)
    if share >= tanh_share(100.0):
        return 100.0
    if share <= tanh_share(1e-3):
        raise FitError(f"a pair keeps only {share:.3f} of its gain at {DRIVE} V")
    low, high = 1e-3, 100.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        if tanh_share(middle) < share:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def degrees(phasor):
    return math.degrees(math.atan2(phasor.imag, phasor.real))


def power(gm_ratio, current_ratio, name):
    """Exponent of gm in its bias current between two reference currents."""
    if abs(current_ratio - 1) < 0.01:
        raise FitError(f"the reference step moved {name}'s bias current by only "
                       f"{100 * (current_ratio - 1):.2f} %")
    return math.log(gm_ratio) / math.log(current_ratio)


def parameters(fit, detector, run_us, window_us):
    omega = 2 * math.pi * FREQ

    # Lags of the outputs that reach another node. gm2's pole moves with its
    # tail, so its lag is fitted as 1 / gm2 through both clamps.
    gm1_lag = lag_ns(fit["y21"])
    z2_lag = lag_ns(fit["y32"])
    z1_lag = lag_ns(-fit["y12"])
    gm2_low_lag = lag_ns(-fit["y13_low"])
    gm2_high_lag = lag_ns(-fit["y13_high"])

    # Transconductances are the DC gains of those poles. Each node's own
    # lagging conductances show as part of its capacitance, so they are
    # kept there.
    gm1 = pole_gain(abs(fit["y21"]), gm1_lag)
    gmf = pole_gain(abs(fit["y32"]), z2_lag)
    gm2_low = pole_gain(abs(fit["y13_low"]), gm2_low_lag)
    gm2_high = pole_gain(abs(fit["y13_high"]), gm2_high_lag)
    c1 = fit["y11"].imag / omega
    c2 = fit["y22"].imag / omega
    c3 = fit["y33"].imag / omega
    zc_gain = 1 - fit["y22"].real / gmf
    for name, value in (("c1", c1), ("c2", c2), ("c3", c3), ("gm1", gm1), ("gmf", gmf),
                        ("gm2 at the high clamp", gm2_high), ("gm2 at the low clamp", gm2_low)):
        if not value > 0:
            raise FitError(f"{name} is not above zero ({value:g})")
    gm2_lag_ref = math.sqrt(gm2_low * gm2_high)
    gm2_lag = (gm2_low_lag * gm2_low + gm2_high_lag * gm2_high) / 2 / gm2_lag_ref

    # Copy paths: each pin against the node that its pair or follower reads
    copy_i_lag = lag_ns(fit["pin_i"])
    copy_q_lag = lag_ns(fit["pin_q"])
    copy_i_gain = pole_gain(abs(fit["pin_i"]) / gm1, copy_i_lag)
    copy_q_gain = pole_gain(abs(fit["pin_q"]) / gmf, copy_q_lag)
    det_i_gain = abs(fit["det_i"] / fit["pin_i"]) * copy_i_gain
    det_q_gain = abs(fit["det_q"] / fit["pin_q"]) * copy_q_gain

    # Pair limits from the large-signal runs
    vlim_gm1 = compression(fit["large1"], gm1)
    vlim_f = compression(fit["large2"], gmf)
    vlim_gm2 = compression(fit["large3"], gm2_low)

    # Amplitude loop. The detector bench gives the rectifier's gain, the
    # proportional share, the two error voltages, the ripple and the
    # integral rate; the fit deck gives Ib3 at both clamps, iota and the
    # target at this corner and code.
    rect_gain = detector["rect_avg_ua"] / (2 / math.pi * 40.0)
    prop_share = detector["p_term_ua"] / detector["rect_avg_ua"]
    volts_per_rect = detector["ota_in_v"] / detector["rect_avg_ua"]
    volts_per_target = detector["target_in_v_3ua"] / 3.0
    rect_target = fit["itarget_ua"] * volts_per_target / volts_per_rect
    prop_target = prop_share * rect_target

    # Quadrature detector sum: its 4 fo line is 2/15 of the mean at the
    # input, and two equal poles give the measured remainder.
    ripple = detector["ota_in_ripple_pct"] / 100 / (2 / 15)
    if not 0 < ripple < 1:
        raise FitError(f"detector ripple {detector['ota_in_ripple_pct']:g} % gives no pole")
    pole_mhz = 4 * FREQ / math.sqrt(1 / ripple - 1) / 1e6

    slope = (gm2_high - gm2_low) / ((fit["ib3_high_ua"] - fit["ib3_low_ua"]) * 1e-6)
    idle_prop = fit["ib3_fixed_ua"] - fit["ib3_low_ua"]
    shift = slope * (idle_prop - prop_target) * 1e-6
    gm2_floor = max(gm2_low + shift, 0.0)
    gm2_ceiling = gm2_high + shift
    gm2_prop = slope * prop_target * 1e-6
    loop_span = fit["ib3_high_ua"] - fit["ib3_low_ua"]
    rate = detector["ki_per_s"] * IB3C * fit["iota_ua"] * 1e-6 / IOTA_BENCH
    int_time_us = loop_span * 1e-6 / rate * 1e6

    det_sum = det_i_gain / copy_i_gain + det_q_gain / copy_q_gain
    amp_target = rect_target / rect_gain / (2 / math.pi * det_sum)

    # Supply paths: each bias current's share per volt of supply at the
    # tone, vcm per volt, and each gm's power of its bias current
    supply = {
        "ib1": fit["ib1_supply"] / (fit["ib1_ua"] * 1e-6),
        "ib2": fit["ib2_supply"] / (fit["ib2_ua"] * 1e-6),
        "ib3": fit["ib3_supply"] / (fit["ib3_high_ua"] * 1e-6),
    }
    gm1_power = power(abs(fit["y21_nudge"] / fit["y21"]), fit["ib2_nudge_ua"] / fit["ib2_ua"], "gm1")
    gmf_power = power(abs(fit["y32_nudge"] / fit["y32"]), fit["ib1_nudge_ua"] / fit["ib1_ua"], "gmf")
    gm2_power = power(abs(fit["y13_nudge"] / fit["y13_high"]), fit["ib3_nudge_ua"] / fit["ib3_high_ua"],
                      "gm2")

    return {
        "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "c3_pf": c3 * 1e12,
        "gm1_us": gm1 * 1e6, "rf_kohm": 1 / gmf * 1e-3,
        "vlim_gm1_v": vlim_gm1, "vlim_gm2_v": vlim_gm2, "vlim_f_v": vlim_f,
        "zc_gain": zc_gain,
        "gm1_lag_ns": gm1_lag, "gm2_lag_ns": gm2_lag,
        "gm2_lag_ref_us": gm2_lag_ref * 1e6, "z1_lag_ns": z1_lag, "z2_lag_ns": z2_lag,
        "copy_i_gain": copy_i_gain, "copy_q_gain": copy_q_gain,
        "copy_i_lag_ns": copy_i_lag, "copy_q_lag_ns": copy_q_lag,
        "det_i_gain": det_i_gain, "det_q_gain": det_q_gain,
        "det_pole1_mhz": pole_mhz, "det_pole2_mhz": pole_mhz,
        "int_time_us": int_time_us,
        "gm2_floor_us": gm2_floor * 1e6, "gm2_ceiling_us": gm2_ceiling * 1e6,
        "gm2_prop_us": gm2_prop * 1e6,
        "amp_target_ua": amp_target,
        "seed_mv": 10, "run_us": run_us, "window_us": window_us,
        "tone_mv": 0, "tone_mhz": TONE / 1e6,
        **{f"{name}_supply_{part}": value for name, share in supply.items()
           for part, value in (("per_v", abs(share)), ("deg", degrees(share)))},
        "vcm_supply_v_per_v": abs(fit["vcm_supply"]), "vcm_supply_deg": degrees(fit["vcm_supply"]),
        "gm1_power": gm1_power, "gmf_power": gmf_power, "gm2_power": gm2_power,
    }


def write_params(path, params, corner, code):
    with open(path, "w") as handle:
        handle.write("# " + "-" * 76 + "\n")
        handle.write(f"# {os.path.basename(path)}  model parameters, {corner}, code {code}\n")
        handle.write("# " + "-" * 76 + "\n")
        handle.write("# Generated by model/fit.py from the extracted core, schematic bias and\n")
        handle.write("# loop, and the detector bench. Do not edit.\n\n")
        for name, value in params.items():
            handle.write(f"{name:<19}{value:.6g}\n")


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run_model(folder, params_path):
    binary = os.path.join(folder, "shaqo.vvp")
    if not os.path.exists(binary):
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise FitError(f"{tool} is not installed")
        subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, check=True,
                       capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", binary, f"+params={params_path}"], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FitError("model run failed: " + (result.stdout + result.stderr).strip()[-400:])
    found = figures(result.stdout)
    need(found, ("fo_mhz", "i1_amp_ua", "i2_i1_ratio"), "model")
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def fit_corner(env, folder, code, run_us=12, window_us=4):
    """Parameters at one code, with the runs' own figures."""
    spiceinit(folder)
    fit = ngspice(folder, f"fit{code}", fit_deck(env, code))
    need(fit, FIT_NAMES, "fit deck")
    for number in (1, 2, 3):
        fit[f"large{number}"] = fundamental(folder, f"large{number}.dat")
    detector = ngspice(folder, "detector", detector_deck(env))
    need(detector, DETECTOR_NAMES, "detector bench")
    return parameters(fit, detector, run_us, window_us), fit


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=CODE)
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        corner = env["SIGNOFF_CORNER"]
        params, fit = fit_corner(env, folder, args.code)
        path = os.path.join(folder, f"{corner}.params")
        write_params(path, params, corner, args.code)

        model = run_model(folder, path)
        ngspice(folder, "osc", osc_deck(env, args.code))
        transistor = transistor_figures(folder)
    except (FitError, measure.MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    fo_model = model["fo_mhz"]
    fo_transistor = transistor["fo_mhz"]
    shown = {
        "code": args.code,
        "fo_model_mhz": fo_model,
        "fo_transistor_mhz": fo_transistor,
        "fo_error_pct": 100 * abs(fo_model / fo_transistor - 1),
        "fo_formula_mhz": math.sqrt(params["gm1_us"] * 1e-6 / (params["c1_pf"] * params["c2_pf"] * 1e-24
                                    * params["rf_kohm"] * 1e3)) / (2 * math.pi) * 1e-6,
        "model_i2_i1": model["i2_i1_ratio"],
        "model_i1_amp_ua": model["i1_amp_ua"],
        "transistor_i2_i1": transistor["i2_i1_ratio"],
        "transistor_i1_amp_ua": transistor["i1_amp_ua"],
    }
    shown.update({f"param_{name}": value for name, value in params.items()
                  if name not in ("seed_mv", "run_us", "window_us")})
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
