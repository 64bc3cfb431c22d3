copies: follower transfer, copy gains and lags, stage by stage
* ----------------------------------------------------------------------------
* copies.sp  follower and copy stage testbench
* ----------------------------------------------------------------------------
* The follower is driven at f with the Q copy stage it holds, as in the
* core. Beside it, shaqo_copy (gm1's stage for the I pins) and shaqo_copy_q
* (the follower's, the same stage) are each driven alone
* by two current sources as gm1 drives its stage. Run with --samples 20 for
* the sigma of each stage and with --at temp=-40,125 for the lags there.

.include circuits/copy.sp
.include circuits/follower.sp

.param vcm_level = 1.5
.param iq_copy = 16.25u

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
Xdut    vdd 0 f z1 z2 zc q_p q_n idet_q ib1 vcm vbnc vbpc 0 vdd vbal vbref
+ 0 shaqo_follower

* balance steering at the middle of its span
Vbref   vbref   0       1.1
Vbal    vbal    vbref   0

* z pins held at vcm, read through their sources
Vz1     z1      0       {vcm_level}
Vz2     z2      0       {vcm_level}
Vzc     zc      0       {vcm_level}
Vdet    idet_q  0       1.65

* Q pins into the lock-in and injector load
Vqp     q_p     load_p  0
Rqp     load_p  vload   1k
Cqp     load_p  vload   2p
Vqn     q_n     load_n  0
Rqn     load_n  vload   1k
Cqn     load_n  vload   2p

* ----------------------------------------------------------------------------
* Copy stages alone, fed as gm1 feeds its stage
* ----------------------------------------------------------------------------

* pos_p is sunk and neg_n sourced with iq_copy, each half carrying half of a
* unit signal S of opposite signs, so out_p carries +k S and det +kd S. The
* 10 fF stand for the drains of gm1's feeds.
Ipos    cpos    0       dc {iq_copy} ac 0.5
Vddc    vddc    0       {vdd}
Ineg    vddc    cneg    dc {iq_copy} ac -0.5
Xcw_cp  cpos    0       cparasitic c=10f
Xcw_cn  cneg    0       cparasitic c=10f
Xcpy    vddc 0 cpos cneg c_op c_on c_det vbnc vbpc 0 vddc 0 shaqo_copy
Vcop    c_op    cload_p 0
Rcop    cload_p vload   1k
Ccop    cload_p vload   2p
Vcon    c_on    cload_n 0
Rcon    cload_n vload   1k
Ccon    cload_n vload   2p
Vcdet   c_det   0       1.65

Iqpos   qcpos   0       dc {iq_copy} ac 0.5
Vddq    vddq    0       {vdd}
Iqneg   vddq    qcneg   dc {iq_copy} ac -0.5
Xcw_qp  qcpos   0       cparasitic c=10f
Xcw_qn  qcneg   0       cparasitic c=10f
Xcpq    vddq 0 qcpos qcneg q_op q_on q_det vbnc vbpc 0 vddq 0 shaqo_copy_q
Vqop    q_op    qload_p 0
Rqop    qload_p vload   1k
Cqop    qload_p vload   2p
Vqon    q_on    qload_n 0
Rqon    qload_n vload   1k
Cqon    qload_n vload   2p
Vqdet   q_det   0       1.65

.control
save v(f) v(vcm) i(vf) i(vz1) i(vz2) i(vzc) i(vqp) i(vqn) i(vdet) i(vdd) i(vddc)
+ i(vcop) i(vcon) i(vcdet) v(cpos) v(cneg) i(vqop) i(vqon) i(vqdet)
+ @n.xdut.xn_m3.nsg13_hv_nmos[ids] @n.xdut.xp_m4.nsg13_hv_pmos[ids]
+ @n.xdut.xp_top_ref.nsg13_hv_pmos[ids] @n.xdut.xp_top_cr.nsg13_hv_pmos[ids]
+ @n.xdut.xn_bot_ref.nsg13_hv_nmos[ids] @n.xdut.xn_bot_cr.nsg13_hv_nmos[ids]
+ @n.xdut.xn_crn.nsg13_hv_nmos[ids] @n.xdut.xn_zcn.nsg13_hv_nmos[ids]
+ @n.xdut.xp_crp.nsg13_hv_pmos[ids] @n.xdut.xp_zcp.nsg13_hv_pmos[ids]
+ @n.xdut.xcopy.xp_pos.nsg13_hv_pmos[ids] @n.xdut.xcopy.xn_neg.nsg13_hv_nmos[ids]

* ----------------------------------------------------------------------------
* Quiescent point at v(f) = vcm
* ----------------------------------------------------------------------------

op
let iq_m3_ua = abs(@n.xdut.xn_m3.nsg13_hv_nmos[ids]) * 1e6
let iq_m4_ua = abs(@n.xdut.xp_m4.nsg13_hv_pmos[ids]) * 1e6
let iq_qpos_ua = abs(@n.xdut.xcopy.xp_pos.nsg13_hv_pmos[ids]) * 1e6
let iq_qneg_ua = abs(@n.xdut.xcopy.xn_neg.nsg13_hv_nmos[ids]) * 1e6
let idd_ua = -i(vdd) * 1e6
let cs_idd_ua = -i(vddc) * 1e6
let if_offset_ua = -i(vf) * 1e6
let zc_offset_ua = i(vzc) * 1e6
let z1_offset_ua = i(vz1) * 1e6
let z2_offset_ua = i(vz2) * 1e6
let q_p_offset_ua = i(vqp) * 1e6
let q_n_offset_ua = i(vqn) * 1e6
let idet_q_offset_ua = i(vdet) * 1e6
let cs_out_p_offset_ua = i(vcop) * 1e6
let cs_out_n_offset_ua = i(vcon) * 1e6
let cs_det_offset_ua = i(vcdet) * 1e6
let cs_pos_v = v(cpos)
let cs_neg_v = v(cneg)
* Vds over Vdsat of M3, M4 and the first stage's diodes, whose nodes top and
* bot have no room to spare (vcm here is 1.5 V; bias bench: 1.46 V at ss_cold)
let m3_room_v = abs(@n.xdut.xn_m3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xn_m3.nsg13_hv_nmos[vdss])
let m4_room_v = abs(@n.xdut.xp_m4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xp_m4.nsg13_hv_pmos[vdss])
let top_ref_room_v = abs(@n.xdut.xp_top_ref.nsg13_hv_pmos[vds]) - abs(@n.xdut.xp_top_ref.nsg13_hv_pmos[vdss])
let bot_ref_room_v = abs(@n.xdut.xn_bot_ref.nsg13_hv_nmos[vds]) - abs(@n.xdut.xn_bot_ref.nsg13_hv_nmos[vdss])
if iq_m3_ua > 1 & iq_m4_ua > 1
  print iq_m3_ua iq_m4_ua iq_qpos_ua iq_qneg_ua idd_ua cs_idd_ua
  print m3_room_v m4_room_v top_ref_room_v bot_ref_room_v
  print if_offset_ua zc_offset_ua z1_offset_ua z2_offset_ua
  print q_p_offset_ua q_n_offset_ua idet_q_offset_ua
  print cs_out_p_offset_ua cs_out_n_offset_ua cs_det_offset_ua cs_pos_v cs_neg_v
else
  echo "error: follower has no quiescent current"
end

* ----------------------------------------------------------------------------
* Linearity of If over vcm +- 0.15 V
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* Gain of each mirror stage, from device currents 5 mV either side of vcm
* ----------------------------------------------------------------------------
* The halves of zc: top_ref to top_cr (first stage, PMOS), then crn to zcn
* (cross stage, NMOS); bot_ref to bot_cr (first, NMOS), then crp to zcp
* (cross, PMOS). Each stage's gain is its output's change over its reference's
* change. The halves add in proportion to the changes of I3 and I4, so a
* stage's gain is the weighted mean of its two halves, and zc at DC is the
* weighted mean of the two products. q_first_gain is the change of the Q copy
* stage's input difference over twice the change of If.

dc vf 1.495 1.505 10m
let i3 = @n.xdut.xn_m3.nsg13_hv_nmos[ids]
let i4 = @n.xdut.xp_m4.nsg13_hv_pmos[ids]
let itr = @n.xdut.xp_top_ref.nsg13_hv_pmos[ids]
let itc = @n.xdut.xp_top_cr.nsg13_hv_pmos[ids]
let ibr = @n.xdut.xn_bot_ref.nsg13_hv_nmos[ids]
let ibc = @n.xdut.xn_bot_cr.nsg13_hv_nmos[ids]
let inr = @n.xdut.xn_crn.nsg13_hv_nmos[ids]
let inz = @n.xdut.xn_zcn.nsg13_hv_nmos[ids]
let ipr = @n.xdut.xp_crp.nsg13_hv_pmos[ids]
let ipz = @n.xdut.xp_zcp.nsg13_hv_pmos[ids]
let iqp = @n.xdut.xcopy.xp_pos.nsg13_hv_pmos[ids]
let iqn = @n.xdut.xcopy.xn_neg.nsg13_hv_nmos[ids]
let d3 = abs(i3[1] - i3[0])
let d4 = abs(i4[1] - i4[0])
let w3 = d3 / (d3 + d4)
let w4 = d4 / (d3 + d4)
let dtr = itr[1] - itr[0]
let dtc = itc[1] - itc[0]
let dbr = ibr[1] - ibr[0]
let dbc = ibc[1] - ibc[0]
let dnr = inr[1] - inr[0]
let dnz = inz[1] - inz[0]
let dpr = ipr[1] - ipr[0]
let dpz = ipz[1] - ipz[0]
let dqp = iqp[1] - iqp[0]
let dqn = iqn[1] - iqn[0]
let first_p_gain = dtc / dtr
let first_n_gain = dbc / dbr
let cross_n_gain = dnz / dnr
let cross_p_gain = dpz / dpr
let zc_first_gain = w3 * first_p_gain + w4 * first_n_gain
let zc_cross_gain = w3 * cross_n_gain + w4 * cross_p_gain
let zc_stage_gain = w3 * first_p_gain * cross_n_gain + w4 * first_n_gain * cross_p_gain
let q_first_gain = abs(dqp - dqn) / (2 * (d3 + d4))
if d3 > 0 & d4 > 0
  print first_p_gain first_n_gain cross_n_gain cross_p_gain w3
  print zc_first_gain zc_cross_gain zc_stage_gain q_first_gain
else
  echo "error: stage gains not found"
end

* ----------------------------------------------------------------------------
* Small-signal transfer, DC and 10 MHz
* ----------------------------------------------------------------------------
* The follower's copies are referred to the conductive part of If, V(f)/Rf.
* The rest of the f current charges the pin capacitance, which adds to C2 in
* the core. The Q pins carry 7.52 If and idet_q 3.76 If (q_p_gain, q_n_gain
* and idet_q_gain are those factors); a lone copy stage's pins
* carry 4 S and its det 2 S. The copy gains are read at 10 MHz, because each
* copy stage's servo takes the pins' signal away below about 0.2 MHz.
* q_first_lag_deg is the Q path's lag before its
* copy stage (the follower's first stage), cs_trim_lag_deg what the trim
* capacitors add to gm1's stage. The I and Q pins lag alike when
* q_p_lag_over_cs_deg equals gm1's lag from xp to its feeds, which is
* gm1_ip_lag_xp_deg less cs_out_p_lag_deg (about 0.7 deg, pairs bench).

ac lin 3 1k 10meg
let ifa = -i(vf)
let gmf = real(ifa[0])
let rf_kohm = 1e-3 / gmf
let cf = imag(ifa) / (2 * pi * frequency)
let f_cap_ff = real(cf[2]) * 1e15
let rzc = i(vzc) / (gmf * v(f))
let rz1 = -i(vz1) / (gmf * v(f))
let rz2 = i(vz2) / (gmf * v(f))
let rqp = i(vqp) / (8 * gmf * v(f))
let rqn = -i(vqn) / (8 * gmf * v(f))
let rdet = i(vdet) / (4 * gmf * v(f))
let pzc = cph(rzc)
let pz1 = cph(rz1)
let pz2 = cph(rz2)
let pqp = cph(rqp)
let pqn = cph(rqn)
let pdet = cph(rdet)
let zc_gain = real(rzc[0])
let z1_gain = -real(rz1[0])
let z2_gain = real(rz2[0])
let q_p_gain = 8 * mag(rqp[2])
let q_n_gain = 8 * mag(rqn[2])
let idet_q_gain = 4 * mag(rdet[2])
let zc_lag_deg = -pzc[2] * 180 / pi
let z1_lag_deg = -pz1[2] * 180 / pi
let z2_lag_deg = -pz2[2] * 180 / pi
let q_p_lag_deg = -pqp[2] * 180 / pi
let q_n_lag_deg = -pqn[2] * 180 / pi
let idet_q_lag_deg = -pdet[2] * 180 / pi
let mzc = mag(rzc)
let zc_gain_10mhz = mzc[2]
let rcp = i(vcop)
let rcn = -i(vcon)
let rcd = i(vcdet)
let cs_out_p_gain = mag(rcp[2])
let cs_out_n_gain = mag(rcn[2])
let cs_det_gain = mag(rcd[2])
let cs_out_p_lag_deg = -cph(rcp[2]) * 180 / pi
let cs_out_n_lag_deg = -cph(rcn[2]) * 180 / pi
let cs_det_lag_deg = -cph(rcd[2]) * 180 / pi
let rqop = i(vqop)
let csq_out_p_gain = mag(rqop[2])
let csq_out_p_lag_deg = -cph(rqop[2]) * 180 / pi
let cs_trim_lag_deg = cs_out_p_lag_deg - csq_out_p_lag_deg
let q_first_lag_deg = q_p_lag_deg - csq_out_p_lag_deg
let q_p_lag_over_cs_deg = q_p_lag_deg - cs_out_p_lag_deg
if gmf > 0
  print rf_kohm f_cap_ff
  print zc_gain z1_gain z2_gain q_p_gain q_n_gain idet_q_gain
  print zc_lag_deg z1_lag_deg z2_lag_deg q_p_lag_deg q_n_lag_deg idet_q_lag_deg
  print zc_gain_10mhz
  print cs_out_p_gain cs_out_n_gain cs_det_gain
  print cs_out_p_lag_deg cs_out_n_lag_deg cs_det_lag_deg
  print csq_out_p_gain csq_out_p_lag_deg cs_trim_lag_deg q_first_lag_deg
  print q_p_lag_over_cs_deg
else
  echo "error: follower draws no signal current"
end
.endc

.end
