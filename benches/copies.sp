copies: follower transfer, copy gains and lags
* ----------------------------------------------------------------------------
* copies.sp  follower and copy stage testbench
* ----------------------------------------------------------------------------

.include circuits/copy.sp
.include circuits/follower.sp

.param vcm_level = 1.5

* ----------------------------------------------------------------------------
* Supplies and biases
* ----------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vcm     vcm     0       {vcm_level}
Vbnc    vbnc    0       1.25
Vbpc    vbpc    0       {vdd-1.35}
Iib1    ib1     0       8.5u
Vload   vload   0       {vdd/2}

* ----------------------------------------------------------------------------
* Follower under test
* ----------------------------------------------------------------------------

Vf      f       0       dc {vcm_level} ac 1
Xdut    vdd 0 f z1 z2 zc q_p q_n idet_q ib1 vcm vbnc vbpc shaqo_follower

* z pins held at vcm, read through their sources
Vz1     z1      0       1.5
Vz2     z2      0       1.5
Vzc     zc      0       1.5
Vdet    idet_q  0       1.65

* Q pins into the lock-in and injector load
Vqp     q_p     load_p  0
Rqp     load_p  vload   1k
Cqp     load_p  vload   2p
Vqn     q_n     load_n  0
Rqn     load_n  vload   1k
Cqn     load_n  vload   2p

.control
save v(f) v(vcm) i(vf) i(vz1) i(vz2) i(vzc) i(vqp) i(vqn) i(vdet) i(vdd)
+ @n.xdut.xn_m3.nsg13_hv_nmos[ids] @n.xdut.xp_m4.nsg13_hv_pmos[ids]

* quiescent point at v(f) = vcm
op
let iq_m3_ua = abs(@n.xdut.xn_m3.nsg13_hv_nmos[ids]) * 1e6
let iq_m4_ua = abs(@n.xdut.xp_m4.nsg13_hv_pmos[ids]) * 1e6
let idd_ua = -i(vdd) * 1e6
let if_offset_ua = -i(vf) * 1e6
let zc_offset_ua = i(vzc) * 1e6
let z1_offset_ua = i(vz1) * 1e6
let z2_offset_ua = i(vz2) * 1e6
let q_p_offset_ua = i(vqp) * 1e6
let q_n_offset_ua = i(vqn) * 1e6
let idet_q_offset_ua = i(vdet) * 1e6
if iq_m3_ua > 1 & iq_m4_ua > 1
  print iq_m3_ua iq_m4_ua idd_ua
  print if_offset_ua zc_offset_ua z1_offset_ua z2_offset_ua
  print q_p_offset_ua q_n_offset_ua idet_q_offset_ua
else
  echo "error: follower has no quiescent current"
end

* linearity of If over vcm +- 0.15 V
dc vf 1.35 1.65 5m
let vin = v(f) - v(vcm)
let ifd = -i(vf)
let npoints = length(vin)
let vmean = mean(vin)
let imean = mean(ifd)
let slope = mean((vin - vmean) * (ifd - imean)) / mean((vin - vmean) * (vin - vmean))
let residual = ifd - imean - slope * (vin - vmean)
let if_nonlin_ua = vecmax(abs(residual)) * 1e6
let if_nonlin_pct = 100 * vecmax(abs(residual)) / (slope * 0.15)
let gmf_fit_ms = slope * 1e3
if npoints > 50 & slope > 0
  print gmf_fit_ms if_nonlin_ua if_nonlin_pct
else
  echo "error: linearity sweep failed"
end

* small-signal transfer, DC and 10 MHz
* The copies are referred to the conductive part of If, V(f)/Rf. The rest of
* the f current charges the pin capacitance, which adds to C2 in the core.
ac lin 3 1k 10meg
let ifa = -i(vf)
let gmf = real(ifa[0])
let rf_kohm = 1e-3 / gmf
let cf = imag(ifa) / (2 * pi * frequency)
let f_cap_ff = real(cf[2]) * 1e15
let rzc = i(vzc) / (gmf * v(f))
let rz1 = -i(vz1) / (gmf * v(f))
let rz2 = i(vz2) / (gmf * v(f))
let rqp = i(vqp) / (2 * gmf * v(f))
let rqn = -i(vqn) / (2 * gmf * v(f))
let rdet = i(vdet) / (gmf * v(f))
let pzc = cph(rzc)
let pz1 = cph(rz1)
let pz2 = cph(rz2)
let pqp = cph(rqp)
let pqn = cph(rqn)
let pdet = cph(rdet)
let zc_gain = real(rzc[0])
let z1_gain = -real(rz1[0])
let z2_gain = real(rz2[0])
let q_p_gain = 2 * real(rqp[0])
let q_n_gain = -2 * real(rqn[0])
let idet_q_gain = real(rdet[0])
let zc_lag_deg = -pzc[2] * 180 / pi
let z1_lag_deg = -pz1[2] * 180 / pi
let z2_lag_deg = -pz2[2] * 180 / pi
let q_p_lag_deg = -pqp[2] * 180 / pi
let q_n_lag_deg = -pqn[2] * 180 / pi
let idet_q_lag_deg = -pdet[2] * 180 / pi
let mzc = mag(rzc)
let zc_gain_10mhz = mzc[2]
if gmf > 0
  print rf_kohm f_cap_ff
  print zc_gain z1_gain z2_gain q_p_gain q_n_gain idet_q_gain
  print zc_lag_deg z1_lag_deg z2_lag_deg q_p_lag_deg q_n_lag_deg idet_q_lag_deg
  print zc_gain_10mhz
else
  echo "error: follower draws no signal current"
end
.endc

.end
