==========================
Shaqo block interfaces
==========================

1 Conventions
=============

Every block is one subcircuit in one file under circuits/, with the port order
given in section 2. Levels below are at the typical corner (tt, 3.3 V, 27 C)
and scale code N = 6 unless a row says otherwise.

The signal nodes n1, n2 and n3 sit at vcm and swing about 0.1 V peak. A signal
voltage is always taken from vcm (V1 = v(n1) - vcm). A signal current is
positive when it flows out of the pin that carries it.

Every signal current output is a bidirectional class-A copy: a cascoded PMOS
source and a cascoded NMOS sink that carry the same quiescent current. Two
servos in each copy stage hold the difference, the pin's DC, near zero. One
takes the common DC of a stage's two pins into trims of their N groups, the
other the difference of their DC into a trim of the stage's feed. Both sense
the groups' degeneration nodes through matched MOS dividers, and both are
held while the outputs are muted. At code 0 pd opens a switch in the middle
of each divider, which would otherwise draw a few uA across vdd. Each such output must stay in saturation for pin
voltages from 1.25 V to 2.0 V, which covers the core nodes (vcm and 0.1 V
either side) and the output pins.

Bias currents cross between blocks as DC currents. The receiving block holds
the pin with a diode-connected PMOS whose source is at vdd, and mirrors it. The
sending block sinks the current with a cascoded NMOS output (gate at vbnc).

2 Ports
=======

The leaf blocks and the signals they exchange are listed below.

+----------------+------------------------------------------------------------------+
| Subcircuit     | Ports                                                            |
+================+==================================================================+
| shaqo_follower | vdd vss f z1 z2 zc q_p q_n idet_q ib1 vcm vbnc vbpc mute mute_n  |
|                | vbal vbref pd                                                    |
+----------------+------------------------------------------------------------------+
| shaqo_copy_q   | vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n pd     |
+----------------+------------------------------------------------------------------+
| shaqo_copy     | vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n pd     |
+----------------+------------------------------------------------------------------+
| shaqo_servo_cm | vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc pd             |
+----------------+------------------------------------------------------------------+
| shaqo_servo_dm | vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc pd             |
+----------------+------------------------------------------------------------------+
| shaqo_gm1      | vdd vss inp inn xp xn i_p i_n idet_i ib2 vbnc vbpc mute mute_n   |
|                | pd                                                               |
+----------------+------------------------------------------------------------------+
| shaqo_gm2      | vdd vss inp inn xp ib3 vbnc vbpc                                 |
+----------------+------------------------------------------------------------------+
| shaqo_core     | vdd vss n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n       |
|                | idet_i idet_q mute mute_n vbal vbref pd                          |
+----------------+------------------------------------------------------------------+
| shaqo_bias     | vdd vss iref scale3 scale2 scale1 scale0 pd arm ib1 ib2 ib3      |
|                | itarget iota iint ihr vcm vbnc vbpc hold                         |
+----------------+------------------------------------------------------------------+
| shaqo_agc      | vdd vss idet_i idet_q itarget iota iint ib3add vcm vbnc vbpc     |
|                | hold scale3 scale2 scale1 scale0 vbal vbref                      |
+----------------+------------------------------------------------------------------+
| shaqo_hold     | vdd vss n1 n2 n3 vcm hold mute mute_n ready                      |
+----------------+------------------------------------------------------------------+
| shaqo_mode     | vdd vss scale3 scale2 scale1 scale0 ok pd arm                    |
+----------------+------------------------------------------------------------------+
| shaqo_headroom | vdd vss ihr vcm pd ok                                            |
+----------------+------------------------------------------------------------------+

The core joins its blocks as follows.

+----------------------+----------------------------------------------------+
| Connection           | Function                                           |
+======================+====================================================+
| gm1 inp = n1         | I(xp) = +gm1 V1 into n2, I(xn) = -gm1 V1 into n1   |
| gm1 inn = vcm        |                                                    |
+----------------------+----------------------------------------------------+
| gm2 inp = vcm        | I(xp) = -gm2 V3 into n1                            |
| gm2 inn = n3         |                                                    |
+----------------------+----------------------------------------------------+
| follower f = n2      | If = V2 / Rf drawn into f                          |
+----------------------+----------------------------------------------------+
| follower zc = n2     | I(zc) = +If                                        |
+----------------------+----------------------------------------------------+
| follower z2 = n3     | I(z2) = +If                                        |
+----------------------+----------------------------------------------------+
| follower z1 = n1     | I(z1) = -If                                        |
+----------------------+----------------------------------------------------+
| hold n1, n2, n3      | each node shorted to vcm while hold is high        |
+----------------------+----------------------------------------------------+

The hold output of shaqo_bias is high while the bias timer runs. The timer
starts from zero whenever arm is high, so the hold lasts from power-up, from
code 0 and from any loss of headroom until about 1.6 us after the request ends.
While hold is high, shaqo_hold keeps the signal nodes at vcm and mutes both
output copy stages, and shaqo_agc keeps its integrator at vc, the middle of the
converter's span. The pin ready is the inverse of hold.

+----------------------+-----------------------------------------------------+
| Signal               | Function                                            |
+======================+=====================================================+
| ok (shaqo_headroom)  | high while replicas of the follower's feed and of   |
|                      | gm1's tail keep their headroom; low with no ihr     |
+----------------------+-----------------------------------------------------+
| arm (shaqo_mode)     | high at code 0 or while ok is low; empties the      |
|                      | hold timer                                          |
+----------------------+-----------------------------------------------------+
| pd (shaqo_mode)      | high about 350 ns after the scale pins read 0000,   |
|                      | so that a code change through 0000 for a few ns     |
|                      | does nothing; powers every bias down and opens the  |
|                      | copy stages' servo dividers                         |
+----------------------+-----------------------------------------------------+
| mute, mute_n         | follow hold through about 70 ns; each output of a   |
|                      | copy stage leaves its pin for the detector line     |
+----------------------+-----------------------------------------------------+

3 Signals and levels
====================

The design values of the interface are these.

+--------------------+-----------------------------+----------------------------------+
| Signal             | Value at N = 6              | Note                             |
+====================+=============================+==================================+
| vcm                | 1.35 V                      | made from the reference current  |
|                    |                             | in shaqo_bias, gate loads and    |
|                    |                             | at most 2 uA DC                  |
+--------------------+-----------------------------+----------------------------------+
| vbnc               | about 1.29 V                | NMOS cascode gates; tracks N     |
+--------------------+-----------------------------+----------------------------------+
| vbpc               | about vdd - 1.37 V          | PMOS cascode gates; tracks N     |
+--------------------+-----------------------------+----------------------------------+
| ib1 pin            | 8.9 uA                      | follower feeds 4:3, Iq 11.3 uA   |
+--------------------+-----------------------------+----------------------------------+
| ib2 pin            | 13 uA                       | gm1 mirrors x4 to a 52 uA tail   |
+--------------------+-----------------------------+----------------------------------+
| ib3 pin            | 13 uA at the condition      | gm2 mirrors x4; shaqo_bias sinks |
|                    |                             | a fixed part, shaqo_agc the loop |
|                    |                             | part through ib3add              |
+--------------------+-----------------------------+----------------------------------+
| itarget pin        | 10 uA, not scaled           | clamped at low codes             |
+--------------------+-----------------------------+----------------------------------+
| iota pin           | 10 uA x N / 6               | loop converter range             |
+--------------------+-----------------------------+----------------------------------+
| iint pin           | 1.67 uA, not scaled         | integrator tails and the         |
|                    |                             | converter reference              |
+--------------------+-----------------------------+----------------------------------+
| ihr pin            | 2 uA x N / 6                | headroom replicas                |
+--------------------+-----------------------------+----------------------------------+
| gm1, gmf, gm2      | about 0.21, 0.20, 0.21 mS   | gm2 at the condition             |
+--------------------+-----------------------------+----------------------------------+
| C1, C2, C3         | 1.51, 6.02, 1.51 pF         | 2, 8 and 2 units of one array    |
+--------------------+-----------------------------+----------------------------------+
| I(i_p), I(i_n)     | +4 I1, -4 I1, 40 uA peak    | into 1 kohm and 2 pF to vdd/2    |
+--------------------+-----------------------------+----------------------------------+
| I(q_p), I(q_n)     | +7.06 If, -7.06 If, 40 uA   | q_p lags i_p by 90 deg           |
|                    | peak                        |                                  |
+--------------------+-----------------------------+----------------------------------+
| I(idet_i), idet_q  | +2 I1, +3.53 If, 20 uA peak | into shaqo_agc, which holds each |
|                    |                             | pin in 1.3 V to 2.0 V            |
+--------------------+-----------------------------+----------------------------------+

I1 is the x1+ current of gm1 into n2, and I2 = If. Because n2 integrates I1,
I2 lags I1 by 90 deg, and with C2 = 4 C1 the internal I2 is half of I1 (10 uA
and 5.3 uA peak). The Q copies therefore carry about twice the gain of the I
copies. The I pins and idet_i pass through shaqo_copy and the Q pins and
idet_q through shaqo_copy_q, the same stage.

4 Copy stage
============

The subcircuits shaqo_copy_q and shaqo_copy (circuits/copy.sp) turn a signal
current S, split into two class-AB halves, into three bidirectional class-A
outputs: out_p = +4 S, out_n = -4 S and det = +2 S (shaqo_copy_q holds
one shaqo_copy). The follower feeds shaqo_copy_q with 1.383 I4 - 0.383 I3
and 1.383 I3 - 0.383 I4, so S = 1.77 If.
gm1 feeds shaqo_copy with its two pair currents, shifted to the same
quiescent current, so S = I1. Every mirror unit sits over a 7 kohm rppd, and
the cascodes take their gates from two local stacks that drop the same.

Each input is held by a low-voltage cascoded diode and takes a quiescent
current of about 11 uA (Q side) or 16 uA (I side) plus or minus S/2. The
feeding block must supply both halves with the same quiescent current,
because any difference appears as a DC current at every output. The ports are
listed below.

+-------+-----------+------------------------------------------------------------+
| Port  | Direction | Function                                                   |
+=======+===========+============================================================+
| pos_p | input     | Diode-connected PMOS (source at vdd over its resistor).    |
|       |           | The feeder sinks Iq + S/2 out of the pin.                  |
+-------+-----------+------------------------------------------------------------+
| neg_n | input     | Diode-connected NMOS (source at vss over its resistor).    |
|       |           | The feeder sources Iq - S/2 into the pin.                  |
+-------+-----------+------------------------------------------------------------+
| out_p | output    | I(out_p) = +4 S                                            |
+-------+-----------+------------------------------------------------------------+
| out_n | output    | I(out_n) = -4 S, through an internal cross stage           |
+-------+-----------+------------------------------------------------------------+
| det   | output    | I(det) = +2 S                                              |
+-------+-----------+------------------------------------------------------------+
| vbnc  | bias      | kept in the port list and not used inside, because the     |
|       |           | stage makes its own cascode gates (nb and pb)              |
+-------+-----------+------------------------------------------------------------+
| vbpc  | bias      | as vbnc                                                    |
+-------+-----------+------------------------------------------------------------+

Every output follows the rules of section 1.
