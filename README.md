# Shaqo

Shaqo is a 10 MHz quadrature sine source with current outputs, for on-die
power-delivery impedance monitoring in a processor. It feeds I and Q
excitation currents to the chip's scaling injector (i_p, q_p) and inverted
copies to the lock-in as references (i_n, q_n). It is built on IHP SG13G2 with
the kit's sg13_hv MOS at 3.3 V (3.0 V to 3.6 V, -40 C to 125 C).

The oscillator is the third-order loop of one MCCFTA with three grounded
cap_cmim capacitors ("Mixed-Mode Third-Order Quadrature Oscillator Based on
Single MCCFTA", Sections 2 and 3). The oscillation condition is
gm2 = gm1 C3/C1 and the frequency is w0 = sqrt(gm1/(C1 C2 Rf)), with Rf the
follower's input resistance. C2 is four times C1 and C3, which halves the
phase error that a zc gain error leaves, so the internal I2 is half of I1 and
the Q copies carry twice the gain of the I copies. A 4-bit scale code moves
every bias together, so fo goes as the square root of the code while the
condition and I2/I1 hold. An amplitude loop holds I1 at 40 uA peak.

One hold state covers every start. At power-up, at code 0 and whenever the
circuit lacks headroom, the signal nodes are held at vcm, the loop's
integrator at the middle of its span and both output copy stages are muted,
so that each pin carries no current. The hold ends about 1.6 us after the
last request, its timer restarting from zero at each one, and the pin ready
shows its end. Code 0, read through a 100 ns deglitch, powers every bias,
vcm and the loop down, and iref still flows into its pin. A headroom
detector holds the IP when replicas of the follower's feed and of gm1's tail
run out of room on a falling supply.

## 1 Block diagram

```
            iref (10 uA)        scale3..scale0
                 |                  |
          +------v------------------v------+
          | shaqo_bias: low-voltage input, |
          | filtered reference, DAC x N,   |--- vcm, vbnc, vbpc
          | fixed-ratio mirrors, timer     |--- hold
          +--+--------+--------+-------+---+
             |ib1     |ib2     |ib3    |itarget, iota
   +---------v--------v--------v--+  +-v-------------------+
   | shaqo_core (drawn)           |  | shaqo_agc           |
   |  follower   gm1      gm2     |<-|  I and Q rectifier  |
   |  (Rf)       (x1+-)   (x2)    |  |  two-pole filter    |-- ib3 add
   |  C1 ------- C2 ------ C3     |->|  integrating OTA    |
   |  1.5 pF     6 pF     1.5 pF  |  |  proportional copy  |
   |  shaqo_copy, shaqo_copy_q    |  +---------------------+
   +--+------+------+------+------+
      |i_p   |i_n   |q_p   |q_n    (each into 1 kohm and 2 pF to vdd/2)
      n1, n2, n3 held at vcm by shaqo_hold until hold falls
```

The blocks are hand-written SPICE subcircuits under circuits/, one a file.
Their ports, signs and levels are given in doc/interfaces.rst.

| File | Subcircuit | Function |
|---|---|---|
| circuits/shaqo.sp | shaqo | Top level |
| circuits/core.sp | shaqo_core | MCCFTA with C1, C2 and C3 (1.51, 6.02 and 1.51 pF) |
| circuits/follower.sp | shaqo_follower | Class-AB f-terminal follower M1 to M4 with z1, z2, zc and Q copies, and the balance steering of the Q copy |
| circuits/copy.sp | shaqo_copy, shaqo_copy_q | Output copy stage of the I pins, and the same stage for the Q pins, with their pin DC trims |
| circuits/servo.sp | shaqo_servo_cm, shaqo_servo_dm | Common-mode and differential-mode servos of a copy stage's pin DC |
| circuits/gm1.sp | shaqo_gm1 | PMOS pair with x1+, x1-, the I pins and the detector copy |
| circuits/gm2.sp | shaqo_gm2 | PMOS pair of the oscillation condition |
| circuits/bias.sp | shaqo_bias | Reference input, filter, DAC, mirrors, vcm and cascode biases |
| circuits/agc.sp | shaqo_agc | Split rectifier, filter, integrating OTA, proportional copy and the I and Q balance integrator |
| circuits/hold.sp | shaqo_hold | Switches that hold n1, n2 and n3 at vcm, the mute lines and the ready pin |
| circuits/mode.sp | shaqo_mode | Code-0 detector with its deglitch, the power-down and the hold request |
| circuits/headroom.sp | shaqo_headroom | Replicas of the follower's feed and gm1's tail that judge the supply's headroom |

The top-level pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V |
| iref | input | 10 uA into the pin, which is held near 0.33 V (bias bench, tt, schematic) |
| scale3..scale0 | input | Scale code N, CMOS at vdd. N = 0 powers the IP down after about 100 ns, N = 1 to 15 scale the biases by N/6 |
| i_p, i_n | output | +I1 and -I1, 40 uA peak, positive out of the pin |
| q_p, q_n | output | +I2 and -I2, 40 uA peak. q_p lags i_p by 90 deg |
| ready | output | High once the hold has ended, CMOS at vdd. I1 then comes within 5 % of its final amplitude within the start-up time, counted from the start of the supply ramp (row startup). Low at power-up, at code 0 and while the circuit lacks headroom |

The core (shaqo_core) is drawn and extracted. The bias, the loop, the hold
switches, the mode logic and the headroom detector stay schematic blocks with
estimated wire loads, and the benches simulate the core from its extracted
netlist.

The core's layout is written by layout/core.py, a klayout.db script that
places the kit's PCells (nmosHV, pmosHV, rppd, cmim, ptap1 and ntap1) one at
a time and wires them by one Metal3 track a net in the channel over and
under each row, with one Metal4 spine a net. The capacitor array lies at the
left, gm1 with its copy stage fills the first column of rows, and the
follower with its copy stage and gm2 the second. Each copy stage's output
switches sit beside its output cascodes, with the I and Q outputs' switches
drawn alike. Each copy stage's pin DC servos take four more rows of its
column, and their capacitors sit below the array. The core measures 715.4 um
by 433.9 um, an area of 0.310 mm2 (shaqo_core.area_um2 = 3.104e+05 um2 from
`signoff run signoff/core.toml` in the CI run of f2777f9), and
doc/core_layout.png shows it (scripts/layout_png.py).

The matching is written out in the script, as follows.

| Devices | Placement |
|---|---|
| C1, C2, C3 | 12 units of 22.35 um in one array with a ring of 18 dummies. C1 and C3 sit on the diagonals of the centre, so all three share its centroid |
| Follower's first stage (top and bot), cross stage, zc, z2, z1 and the Q taps | Each copy interdigitated finger by finger with its reference, dummies at the group's ends |
| Copy stages | Each input diode interdigitated with its copies, dummies at the ends, degeneration resistors side by side in one row |
| Pairs of gm1 and gm2 | Common-centroid ABBA in one well, dummies at the ends |
| Tails and loads of gm1 and gm2 | Interdigitated, symmetric about the row's centre |

Every NMOS group has substrate ties at most 12 um apart and every PMOS group
well ties, so LU.b and LU.a hold with margin. layout/rules.py measures LU.b
and the wide-metal space rules on the GDS in `make test`. Magic's
extraction (through `signoff extract`) is lightened by layout/reduce.py,
which moves coupling capacitors under 1 fF to ground at both nets, drops the
shorted dummies and joins each device's parallel fingers into one device of
ng fingers, as in the schematic. A 2 us transient of the whole oscillator's
netlist at tt took 8.3 s on it against 33 s on Magic's whole netlist (one run
of each, outside the benches, with other simulations on the machine), and
the I and Q pin lags at 10 MHz move by about 0.1 deg (core_ac bench, tt).
signoff checks that this netlist matches the schematic.

## 2 Results

`make datasheet RUN="..."` writes doc/datasheet.rst and the block below from
the last sign-off run (build/signoff, left by `make test`) and the sweeps in
runs/sweeps.csv, through scripts/datasheet.py, and scripts/plots.py draws its
spectrum, tuning and start-up plots. The source of each figure is
taken from the configuration: the cells that the row's bench reaches, and
which of them signoff/blocks.toml gives a layout. Every oscillator figure
therefore comes from the extracted core (Magic's extraction through signoff,
lightened by layout/reduce.py) with the schematic bias, loop and hold
switches. signoff's own table calls these figures schematic, since their
benches reach undrawn blocks. bias_startup comes from the bias block alone
(schematic). The corners are those of the specification: tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C).

<!-- results: generated by scripts/datasheet.py -->

The table gives every row from the CI run of f2777f9, at each corner, with its
worst figure and its margin to the specification's limit. The osc bench's
search chose code 7 at tt, 7 at ss_cold and 9 at ff_hot. At tt and ss_cold the
search chose code 7, although code 8 gives fo nearer 10 MHz, so the figures at
those corners are at code 7.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Margin | Status | Source |
|---|---|---|---|---|---|---|---|---|
| oscillation_typ | 9 to 11 MHz | 9.574 |  |  | 9.574 at tt | +0.574 MHz | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| oscillation | 9 to 11 MHz | 9.574 | 9.573 | 10.25 | 9.573 at ss_cold | +0.573 MHz | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| startup | at most 10 us | 4.387 | 5.641 | 5.364 | 5.641 at ss_cold | +4.36 us | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| tuning_low | at most 9 MHz | 2.933 | 2.994 | 2.707 | 2.994 at ss_cold | +6.01 MHz | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| tuning_high | at least 11 MHz | 14.33 | 14.34 | 13.2 | 13.2 at ff_hot | +2.2 MHz | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| phase_error | at most 2 deg | 0.4392 | 0.4957 | 0.7829 | 0.7829 at ff_hot | +1.22 deg | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| phase_error_mismatch | at most 2 deg | 0.2296 to 1.191, 20 samples |  |  | 1.191 at tt, sample 19 | +0.809 deg | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| i1_amplitude | 32 to 48 uA | 38.89 | 39.82 | 37.21 | 37.21 at ff_hot | +5.21 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| i2_to_i1 | 0.95 to 1.05 | 1.006 | 1.008 | 1.004 | 1.008 at ss_cold | +0.0417 | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| i1_amplitude_mismatch | 32 to 48 uA | 33.94 to 41.6, 20 samples |  |  | 33.94 at tt, sample 11 | +1.94 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| i2_to_i1_mismatch | 0.95 to 1.05 | 0.9544 to 1.088, 20 samples |  |  | 1.088 at tt, sample 14 | -0.0383 | unmet, pending, best 0.9974 at tt, sample 2 | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| thd | at most 3 % | 0.9102 | 0.9185 | 0.6591 | 0.9185 at ss_cold | +2.08 % | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| supply_spur | at least 40 dB | 49.73 | 47.93 | 49.18 | 47.93 at ss_cold | +7.93 dB | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| power | at most 5 mW | 4.439 |  |  | 4.439 at tt | +0.561 mW | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| thd_stretch | at most 1.5 % | 0.9102 |  |  | 0.9102 at tt | +0.59 % | stretch, met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| phase_error_stretch | at most 1 deg | 0.4392 |  |  | 0.4392 at tt | +0.561 deg | stretch, met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| amplitude_loop | at most 20 % | 0.5265 | 0.4496 | 0.8925 | 0.8925 at ff_hot | +19.1 % | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| bias_startup | at most 2 us | 1.624 | 1.918 | 1.244 | 1.918 at ss_cold | +0.0817 us | met | schematic |
| model_fo | at most 3 % | 0.8256 | 0.1943 | 1.401 | 1.401 at ff_hot | +1.6 % | met | model, fitted on the extracted core with schematic bias and loop |
| reference_inversion (own) | at most 5 % | 4.14 | 4.141 | 4.734 | 4.734 at ff_hot | +0.266 % | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| pin_dc (own) | at most 2 uA | 0.7753 | 0.7728 | 0.9619 | 0.9619 at ff_hot | +1.04 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| pin_dc_mismatch (own) | at most 2 uA | 0.6841 to 3.915, 20 samples |  |  | 3.915 at tt, sample 1 | -1.91 uA | unmet, pending, best 0.6841 uA at tt, sample 3 | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| startup_peak_ratio (own) | at most 1.5 | 1.074 | 1.29 | 1.008 | 1.29 at ss_cold | +0.21 | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| startup_peak_ratio_mismatch (own) | at most 1.5 | 1.053 to 2.11, 20 samples |  |  | 2.11 at tt, sample 4 | -0.61 | unmet, pending, best 1.053 at tt, sample 15 | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| start_low (own) | at most 10 us |  |  |  |  |  | unmet, not measured | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| start_high (own) | at most 10 us | 5.861 | 5.509 | 6.06 | 6.06 at ff_hot | +3.94 us | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| start_peak_low (own) | at most 1.5 | 1.945 | 2.23 | 1.685 | 2.23 at ss_cold | -0.73 | unmet, pending, best 1.685 at ff_hot | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| start_peak_high (own) | at most 1.5 | 1.007 | 1.194 | 1.199 | 1.199 at ff_hot | +0.301 | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| power_down_current (own) | at most 1 uA | 0.3758 | 0.2888 | 0.5598 | 0.5598 at ff_hot | +0.44 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| restart_code0 (own) | at most 10 us | 9.003 | 9.426 | 9.025 | 9.426 at ss_cold | +0.574 us | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| restart_droop (own) | at most 10 us | 6.691 | 6.667 | 6.564 | 6.691 at tt | +3.31 us | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| restart_dip (own) | at most 10 us |  |  |  |  |  | unmet, not measured | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| restart_step (own) | at most 10 us | 1.885 | 2.721 | 2.081 | 2.721 at ss_cold | +7.28 us | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| sequence_peak_ratio (own) | at most 1.5 |  |  |  |  |  | unmet, not measured | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| ready_on_step (own) | at most 0 | 0 | 0 | 0 | 0 at ff_hot | +0 | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| model_i2_i1 (own) | 0.95 to 1.05 | 1.036 | 1.054 | 1.043 | 1.054 at ss_cold | -0.00392 | unmet, pending, best 1.036 at tt | model, fitted on the extracted core with schematic bias and loop |
| tuning_ratio (own) | at most 5 % | 1.445 | 3.758 | 1.203 | 3.758 at ss_cold | +1.24 % | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| core_zc_residue (own) | -0.01 to 0.01 | 0.001339 | 0.001438 | 0.003953 | 0.003953 at ff_hot | +0.00605 | met | extracted core |

The own rows at the crossings of the ranges give these figures.

| Row | Limit | Place | Figure | Margin | Status | Source |
|---|---|---|---|---|---|---|
| crossing_ff_cold_fo | 9 to 11 MHz | ff_hot at -40 C | 10.02 | +0.977 MHz | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ff_cold_i1 | 32 to 48 uA | ff_hot at -40 C | 39.46 | +7.46 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ff_cold_i2_i1 | 0.95 to 1.05 | ff_hot at -40 C | 1.01 | +0.0403 | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ff_cold_thd | at most 3 % | ff_hot at -40 C | 1.742 | +1.26 % | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ff_cold_pin_dc | at most 2 uA | ff_hot at -40 C | 0.5841 | +1.42 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ss_hot_fo | 9 to 11 MHz | ss_cold at 125 C | 9.835 | +0.835 MHz | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ss_hot_i1 | 32 to 48 uA | ss_cold at 125 C | 38.48 | +6.48 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ss_hot_i2_i1 | 0.95 to 1.05 | ss_cold at 125 C | 0.9603 | +0.0103 | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ss_hot_pin_dc | at most 2 uA | ss_cold at 125 C | 1.244 | +0.756 uA | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_ss_hot_thd | at most 3 % | ss_cold at 125 C | 0.1846 | +2.82 % | met | extracted core with schematic bias, loop, mode logic, headroom detector and hold switches |
| crossing_bias_startup | at most 2 us | ff_hot_3v0 | 1.916 | +0.0839 us | met | schematic |
| crossing_bias_startup | at most 2 us | ss_bcs | 1.644 | +0.356 us | met | schematic |
| crossing_bias_startup | at most 2 us | ff_wcs | 1.869 | +0.131 us | met | schematic |

In the same run the core's layout gave DRC pass (no violation) and LVS pass
(380 devices and 22 ports match), and its area is 310403 um2 (0.310 mm2).

<!-- end results -->

The mute removed the spikes that set startup_peak_ratio before, and the row
is met at every corner on the nominal part. Under mismatch the signal nodes'
offsets seed the oscillator with up to 50 mV when the hold ends, and the own
row over the 20 samples stays open. The starts at code 1, the dip of the
sequence bench at code 1 and the I and Q rows under mismatch stay open too.
signoff/pending gives each with its figure, and doc/failures.rst the
attempts.

Own rows crossing_ff_cold_* and crossing_ss_hot_* run the osc bench at the
crossings of the code range: ff_hot's fast MOS and small capacitors at -40 C,
and ss_cold's slow MOS and large capacitors at 125 C. The power row is judged
at tt alone, and the datasheet gives the power at every place that the osc
bench ran. signoff/crossings.toml runs the bias bench at the other crossings
(ff MOS at 125 C and 3.0 V, and the passives against the MOS), and
runs/crossings.md records every block bench and the oscillator there, the
oscillator on the extracted core.

Rows still open are listed in signoff/pending with their reasons, and
doc/failures.rst keeps the attempts at each missed limit.

## 3 Use

The project needs these tools, which the machine provides: ngspice 45, the
IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module, Magic,
Icarus Verilog, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. signoff runs every bench at each
corner and under mismatch, holds each figure to its limit and prints a verdict
as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list. `make datasheet` also needs
matplotlib (`python3 -m pip install matplotlib`), which CI does not install,
because `make test` draws no plot.

    make typ       # the whole oscillator at tt on the extracted core: fo, I1 and I2, phase error, THD
    make layout    # the core's GDS, build/layout/shaqo_core.gds
    make netlist   # its extraction, matched to the schematic and lightened
    make pex       # the whole oscillator at tt on the extracted core
    make model FIT=ss   # the model fitted at ss_cold and compared with the transistors
    make sweeps    # tuning curve, long records and loop steps on the model, into runs/sweeps.md and .csv
    make test      # the rule script, the tests, then the whole sign-off of every configuration
    make datasheet RUN="CI run of <commit>"   # doc/datasheet.rst, its plots and the results above

`make corners` runs every bench at the corners of its rows, the crossing runs
included and mismatch left out, `make mc` runs the osc bench at tt with 20
fixed-seed mismatch samples, `make codes` runs the oscillator forced to codes
5 and 8 and writes runs/codes.md, and `make blocks` runs the block benches. `make crossings` runs the
bias, copies, pairs and detector benches and the oscillator at the crossings
of the specification's ranges (signoff/crossings.toml, and the two crossing
temperatures of the locked corners) and writes runs/crossings.md from the
runs' own logs.
CI runs `.ci/run`, which installs what the tests use and calls `make test`.

The real-number model, model/shaqo.sv, integrates the three node voltages
with C1, C2 and C3 at a fixed 0.02 ns step. The pairs and the follower have
tanh limits, each output that reaches another node (x1+, x2, z1 and z2) and
each copy path lags by one pole, and the saturating amplitude loop closes
through the detector's two poles, the clamped integrator and the
proportional term. gm2's pole moves with its tail, so its lag goes as
1 / gm2. The model reads every parameter from a plain `name value` file and
refuses to run on a missing or garbled one. tests/test_model.py checks it
against fo = sqrt(gm1/(C1 C2 Rf))/2 pi within 0.5 % on an ideal loop
(tests/cases/model_ideal.params) and against a wrong sign of zc.

The command bench model (model/fit.py) takes every parameter from runs at
the corner being judged, at code 7, and from nothing that the transistor
oscillator measures. The core is the extracted one, biased by the schematic
shaqo_bias and shaqo_agc, with n1, n2 and n3 held at vcm:

| Parameter | Run |
|---|---|
| gm1, the x1+ lag, C1 | AC at 10 MHz, n1 driven: current into n2, and n1's own admittance |
| gmf (Rf), z2 and z1 lags, zc gain, C2 | AC at 10 MHz, n2 driven: currents into n3 and n1, and n2's own admittance |
| gm2 at both clamps and its lag, C3 | AC at 10 MHz, n3 driven, with the loop's integrator held and released |
| copy gains and lags, detector gains | the I and Q pins and detector pins against the driven node |
| pair limits | 150 mV sine at 10 MHz on each node, fundamental against the AC figure |
| loop range, integrator, target, proportional term, detector poles | the operating points at both clamps, and the detector bench |

A lagging conductance on a node shows as part of that node's capacitance, so
the lags of x1-, f and zc stay in C1 and C2 as fitted. The bench then runs
the model and the transistor oscillator at the same corner and code, and
prints fo_error_pct and model_i2_i1. `make model FIT=ss` runs it at ss_cold
(FIT = tt or ff for the other corners) and leaves the parameter file in
build/model.

The same fit also gives the supply's path into the model. An AC run from vdd
at 1 MHz reads each bias current and vcm per volt, with the reference's 1 pF
to vdd in place, and a second operating point with iref 10 % higher gives
each gm's power of its bias current (gm1 of ib2, gmf of ib1, gm2 of ib3).
The model moves each gm by its bias current's share of a supply tone and
drives each node through its capacitor from vcm's slope. It leaves out the
supply's paths through the copy stages' output conductance, the detector,
itarget and iota.

`make sweeps` runs the command bench sweeps (model/sweeps.py) at the three
corners on at most JOBS cores (8 by default): the model at every code from
1 to 15, each from its own fit, a 200 us record at code 7 under a 20 mVpp
1 MHz supply tone, and steps of the loop's target by 1.1 and 0.9 through
model/tb_sweeps.sv, with the transistors' tuning bench beside them.
scripts/record_sweeps.py writes runs/sweeps.md and runs/sweeps.csv from
those runs' own output, failures included, with the time each sweep took.

## 4 Benches

Every bench is a plain ngspice deck under benches/. The shared stimulus in
benches/harness.sp ramps vdd from 0 V in 1 us, drives iref from a 10 uA source
with 10 Mohm and 1 pF beside it (all three returning to vdd, so a supply tone
reaches iref as it would on the chip), drives the scale pins through 1 kohm,
and loads each output with 1 kohm and 2 pF to vdd/2 through a 10 ohm source.
No bench sets an initial condition, so oscillation starts from the ramp alone.
The benches that judge rows at the setting nearest 10 MHz (osc, supply and
agc) share one search, benches/nearest.sp: it runs code 6 first, predicts the
nearest code from fo going as the square root of the code, runs 5.4 us at that
code and at its neighbour towards 10 MHz, and keeps the code whose trial fo is
nearest 10 MHz, where the bench makes its own run. Each trial reads ten periods
from 3.8 us, while the envelope still grows, at steps of up to 2 ns.

The sequence bench (benches/sequence.sp) drives its own supply and scale pins
in one 47 us transient at each corner: a start at code 15, code 0 at 9 us,
code 1 at 13 us, a droop of 0.3 V below the corner's supply for 2 us at 23 us,
a dip to 2.0 V for 2 us at 31 us, and at 39 us a step to code 7 at tt and
ss_cold and to code 8 at ff_hot. On the step to 8 the falling bit leads the
rising one by 3 ns, so the pins pass through 0000.
The IP's vdd pin is read through its own ammeter.

The copies, pairs and large benches drive the core's blocks as schematics.
These carry no wire loads since the core was drawn, because the core's
wiring now comes from its extraction, so their printed figures leave the
wiring out.

| Bench | Figures |
|---|---|
| osc | fo_mhz, startup_us, i1_amp_ua, i2_i1_ratio, thd_pct, phase_error_deg, power_mw, startup_peak_ratio, and for the record the code, seed_mv, loop_share_pct, prop_share_pct, phase_departure_deg and inversion_error_pct |
| tuning | fo and I2/I1 at codes 1, 6 and 15, and at codes 1 and 15 the start-up time and the largest pin excursion over the final amplitude |
| sequence | pd_idd_ua over the last microsecond at code 0, restart_code0_us, restart_droop_us, restart_dip_us and restart_step_us (each to I1 within 5 % of that segment's final amplitude), sequence_peak_ratio and ready_fell_on_step |
| headroom | the detector alone: trip and release voltages at codes 1, 7 and 15, whether it holds through the supply tone, and its idle current |
| supply | spur_rejection_db with 20 mVpp at 1 MHz on vdd |
| agc | overshoot_pct, the worse of a +10 % and a -10 % step of the loop's target alone |
| bias | settle_us and the iref pin voltage |
| copies, pairs, detector | block figures: Rf, gm1, gm2, each copy's and each mirror stage's gain and lag at 10 MHz, headroom, detector ripple and loop range |
| large | gm1, gmf and sqrt(gmf/gm1) in large signal at the loop's own amplitude, codes 1, 3, 6 and 15 |
| core_ac | the core alone, biased by bench sources: zc_residue (Re over Im of the n2 admittance at 10 MHz with n1 and n3 held), the n2 capacitance and the I and Q pin lags behind their nodes |
| model | a command bench (model/fit.py): fo_error_pct and model_i2_i1, with the fitted parameters, the model's and the transistors' fo and I2/I1 at code 7 |

benches/measure.py reads the waveforms that a deck writes and prints the
oscillator's figures. Amplitude and phase are those of the fundamental over a
whole number of periods, THD counts harmonics 2 to 10, and the spur comes from
a Blackman-Harris spectrum over 8 us. startup_peak_ratio is the largest
distance of any pin from its final mean, over the whole run, divided by that
pin's final amplitude. Means of Ib3 and its parts are taken over time, since
the simulator's steps are uneven. The osc bench reads Ib3 from the devices of
the bias and the loop that sink and source the ib3 net, because the
extracted core is flat and renumbered. Its tests are in tests/.

## 5 Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of
the project, rebuilds and runs against the row it names. The first lines of
each patch say that it is a deliberate test bug.

| Patch | Slip | Build | Row that must fail |
|---|---|---|---|
| c3_unit_open.patch | the TopVia2 of one C3 unit left out, so its top plate floats | make layout | LVS of the core (signoff/core.toml) |
| zc_copy_short.patch | the zc copy one finger short, in schematic and layout | make netlist | core_zc_residue (signoff/core.toml) |
| follower_pair_half.patch | the follower's output pair M3 and M4 at half width, in schematic and layout | make netlist | i2_to_i1 on the transistors, and model_i2_i1 on the fitted model (signoff/shaqo.toml) |

The follower fault moves a figure of the model, because the model is fitted
on the faulted extraction. No logic is planned, so no logic fault is listed.
