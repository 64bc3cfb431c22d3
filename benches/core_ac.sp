core_ac: admittance of n2 and the zc residue of shaqo_core
* ----------------------------------------------------------------------------
* core_ac.sp  n2 admittance and zc residue of the core
* ----------------------------------------------------------------------------

.include circuits/core.sp

* Ib1 and Ib2 as shaqo_bias gives them at code 6 (bias bench, tt), within
* 2 % at the other corners. Ib3 biases only gm2, which drives the held n1, so
* its value does not reach the figures.
.param ib1_level = 8.88u
.param ib2_level = 13.58u
.param ib3_level = 11.6u

* ----------------------------------------------------------------------------
* Supplies and biases
* ----------------------------------------------------------------------------

* vcm, vbnc and vbpc are corner parameters of signoff/core.toml, each the
* bias bench's level at that corner, because the bias moves vcm from 1.26 V
* (ff_hot) to 1.46 V (ss_cold) and the signal nodes sit there.
Vdd     vdd     0       {vdd}
Vcm     vcm     0       {vcm_level}
Vbnc    vbnc    0       {vbnc_level}
Vbpc    vbpc    0       {vdd - vbpc_drop}
Iib1    ib1     0       {ib1_level}
Iib2    ib2     0       {ib2_level}
Iib3    ib3     0       {ib3_level}
Vload   vload   0       {vdd/2}

* ----------------------------------------------------------------------------
* Core under test
* ----------------------------------------------------------------------------

Xdut    vdd 0 n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n idet_i idet_q
+ 0 vdd vbal vbref 0 shaqo_core

* balance steering at the middle of its span
Vbref   vbref   0       1.1
Vbal    vbal    vbref   0

* n1 and n3 held at vcm, n2 driven
Vn1     n1      0       dc {vcm_level} ac 0
Vn2     n2      0       dc {vcm_level} ac 1
Vn3     n3      0       {vcm_level}

Vdeti   idet_i  0       1.65
Vdetq   idet_q  0       1.65

* I and Q pins into the injector and lock-in load
Vip     i_p     load_ip 0
Rip     load_ip vload   1k
Cip     load_ip vload   2p
Vin     i_n     load_in 0
Rin     load_in vload   1k
Cin     load_in vload   2p
Vqp     q_p     load_qp 0
Rqp     load_qp vload   1k
Cqp     load_qp vload   2p
Vqn     q_n     load_qn 0
Rqn     load_qn vload   1k
Cqn     load_qn vload   2p

.control
save v(n2) i(vn2) i(vip) i(vqp)

* ----------------------------------------------------------------------------
* Admittance of n2 at 10 MHz
* ----------------------------------------------------------------------------

* zc_residue is Re(Y) over Im(Y) of n2, the phase error in radians that n2's
* loss leaves. A positive value is a loss, from a zc that copies less than If
* back onto n2, and a negative one a zc that copies more.
ac lin 1 10meg 10meg
let y_n2 = -i(vn2) / v(n2)
let g_n2 = real(y_n2)
let b_n2 = imag(y_n2)
if b_n2 > 0
  let zc_residue = g_n2 / b_n2
  let n2_cap_pf = b_n2 / (2 * pi * 1e7) * 1e12
  print zc_residue n2_cap_pf
else
  echo "error: n2 shows no capacitance"
end

* ----------------------------------------------------------------------------
* Lags of the I and Q pins behind their nodes
* ----------------------------------------------------------------------------

* i_p from n1 and q_p from n2, printed only. Their difference is the part of
* the phase error that the copy paths make.
alter vn2 ac = 0
alter vn1 ac = 1
ac lin 1 10meg 10meg
let i_lag_deg = -180 / pi * ph(ac2.i(vip))
let q_lag_deg = -180 / pi * ph(ac1.i(vqp))
let lag_difference_deg = i_lag_deg - q_lag_deg
print i_lag_deg q_lag_deg lag_difference_deg
.endc

.end
