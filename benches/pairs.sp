pairs: gm1 and gm2 transconductors with their output copies
* ----------------------------------------------------------------------------
* pairs.sp  testbench of the two transconductors
* ----------------------------------------------------------------------------

.include circuits/copy.sp
.include circuits/gm1.sp
.include circuits/gm2.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* separate supplies, so each block's current can be read
vdd1   vdd1  0 {vdd}
vdd2   vdd2  0 {vdd}
vcm    vcm   0 1.5
vbnc   vbnc  0 1.25
vbpc   vbpc  0 {vdd-1.35}
vload  vload 0 {vdd/2}
vhold  hold  0 1.5
vdet   det   0 1.65

iib2   ib2   0 13u
iib3   ib3   0 13u

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* gm1 is driven on inp and gm2 on inn, as in the core
vsig1  sig1  vcm dc 0 ac 1 sin(0 0.1 10meg)
vsig2  sig2  vcm dc 0 ac 1 sin(0 0.1 10meg)

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

Xgm1 vdd1 0 sig1 vcm xp1 xn1 ip in idet ib2 vbnc vbpc 0 vdd1 0 shaqo_gm1
Xgm2 vdd2 0 vcm sig2 xp2 ib3 vbnc vbpc shaqo_gm2

vxp1   xp1  hold 0
vxn1   xn1  hold 0
vxp2   xp2  hold 0
vdeti  idet det  0

vip    ip   ipl  0
rip    ipl  vload 1k
cip    ipl  vload 2p
vin    in   inl  0
rin    inl  vload 1k
cin    inl  vload 2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set fund = 10e6

* offsets and supply current, inputs equal
op
if abs(v(xgm1.tail) - 2.3) lt 0.5 and abs(v(xgm2.tail) - 2.3) lt 0.5
  let gm1_idd_ua       = -i(vdd1)*1e6
  let gm2_idd_ua       = -i(vdd2)*1e6
  let gm1_xp_offset_ua = i(vxp1)*1e6
  let gm1_xn_offset_ua = i(vxn1)*1e6
  let gm1_ip_offset_ua = i(vip)*1e6
  let gm1_in_offset_ua = i(vin)*1e6
  let gm1_det_offset_ua = i(vdeti)*1e6
  let gm2_xp_offset_ua = i(vxp2)*1e6
  print gm1_idd_ua gm2_idd_ua
  print gm1_xp_offset_ua gm1_xn_offset_ua gm1_ip_offset_ua gm1_in_offset_ua
  print gm1_det_offset_ua gm2_xp_offset_ua
else
  echo operating point out of range
end

* copy gains from two operating points 10 mV either side of vcm, and the
* fixed sources against the tail, each normalized to 1
let ratio_srcp = @n.xgm1.xpsrcp.nsg13_hv_pmos[ids]/@n.xgm1.xptail.nsg13_hv_pmos[ids]
let ratio_srcn = @n.xgm1.xpsrcn.nsg13_hv_pmos[ids]/@n.xgm1.xptail.nsg13_hv_pmos[ids]
let ratio_spos = @n.xgm1.xpspos.nsg13_hv_pmos[ids]/@n.xgm1.xptail.nsg13_hv_pmos[ids]*16/3
let ratio_sneg = @n.xgm1.xpsneg.nsg13_hv_pmos[ids]/@n.xgm1.xptail.nsg13_hv_pmos[ids]*16/13
set ratio_srcp = "$&ratio_srcp"
set ratio_srcn = "$&ratio_srcn"
set ratio_spos = "$&ratio_spos"
set ratio_sneg = "$&ratio_sneg"
foreach side 1 2
  if $side eq 1
    alter vsig1 dc = 10m
  else
    alter vsig1 dc = -10m
  end
  op
  let m1 = @n.xgm1.xm1.nsg13_hv_pmos[ids]
  let m2 = @n.xgm1.xm2.nsg13_hv_pmos[ids]
  let xp = i(vxp1)
  let xn = i(vxn1)
  let fpos = @n.xgm1.xnfpos.nsg13_hv_nmos[ids]
  let fneg = @n.xgm1.xnfneg.nsg13_hv_nmos[ids]
  set m1_$side = "$&m1"
  set m2_$side = "$&m2"
  set xp_$side = "$&xp"
  set xn_$side = "$&xn"
  set fpos_$side = "$&fpos"
  set fneg_$side = "$&fneg"
end
alter vsig1 dc = 0
let dm1 = $m1_1 - $m1_2
let dm2 = $m2_1 - $m2_2
let gm1_xp_copy_gain   = abs(($xp_1 - $xp_2)/(2*dm1))
let gm1_xn_copy_gain   = abs(($xn_1 - $xn_2)/(2*dm2))
let gm1_fpos_copy_gain = abs(($fpos_1 - $fpos_2)/dm2)
let gm1_fneg_copy_gain = abs(($fneg_1 - $fneg_2)/dm2)
let gm1_srcp_ratio = $ratio_srcp
let gm1_srcn_ratio = $ratio_srcn
let gm1_spos_ratio = $ratio_spos
let gm1_sneg_ratio = $ratio_sneg
if abs(dm1) gt 1e-7 and abs(dm2) gt 1e-7
  print gm1_xp_copy_gain gm1_xn_copy_gain gm1_fpos_copy_gain gm1_fneg_copy_gain
  print gm1_srcp_ratio gm1_srcn_ratio gm1_spos_ratio gm1_sneg_ratio
end

* small-signal gm at low frequency
ac lin 1 1k 1k
let gm1_ms = real(i(vxp1))*1e3
let gm2_ms = -real(i(vxp2))*1e3
if gm1_ms gt 0.05 and gm2_ms gt 0.05
  print gm1_ms gm2_ms
end

* lag at 10 MHz against the ideal sign, gain against xp
ac lin 1 $fund $fund
let ref1 = i(vxp1)
let gm1_xp_lag_deg  = -ph(i(vxp1))*180/pi
let gm1_xn_lag_deg  = -ph(-i(vxn1))*180/pi
let gm1_ip_lag_deg  = -ph(i(vip))*180/pi
let gm1_in_lag_deg  = -ph(-i(vin))*180/pi
let gm1_det_lag_deg = -ph(i(vdeti))*180/pi
let gm2_xp_lag_deg  = -ph(-i(vxp2))*180/pi
let gm1_ip_lag_xp_deg  = gm1_ip_lag_deg - gm1_xp_lag_deg
let gm1_in_lag_xp_deg  = gm1_in_lag_deg - gm1_xp_lag_deg
let gm1_det_lag_xp_deg = gm1_det_lag_deg - gm1_xp_lag_deg
let gm1_xn_gain  = -mag(i(vxn1))/mag(ref1)
let gm1_ip_gain  = mag(i(vip))/mag(ref1)
let gm1_in_gain  = -mag(i(vin))/mag(ref1)
let gm1_det_gain = mag(i(vdeti))/mag(ref1)
if mag(ref1) gt 1e-5 and abs(gm1_ip_lag_deg) lt 45 and abs(gm1_in_lag_deg) lt 45
  print gm1_xp_lag_deg gm1_xn_lag_deg gm1_ip_lag_deg gm1_in_lag_deg
  print gm1_det_lag_deg gm2_xp_lag_deg
  print gm1_ip_lag_xp_deg gm1_in_lag_xp_deg gm1_det_lag_xp_deg
  print gm1_xn_gain gm1_ip_gain gm1_in_gain gm1_det_gain
end

* gm2 over the ib3 range
foreach ib 3 8 13 20 30
  let ibv = $ib*1e-6
  alter iib3 dc = $&ibv
  ac lin 1 1k 1k
  let g = -real(i(vxp2))*1e3
  if g gt 0
    echo gm2_ms_ib3_{$ib}ua = $&g
  end
end
alter iib3 dc = 13e-6

* HD3 of xp over five whole periods of a 0.1 V peak input
save i(vxp1) i(vxp2)
tran 0.1n 1u 0.5u 0.1n
linearize i(vxp1) i(vxp2)
let npts = length(time) - 1
let t  = time[0,npts-1]
let w  = 2*pi*$fund*(t - t[0])
let x1 = i(vxp1)[0,npts-1]
let x2 = i(vxp2)[0,npts-1]
let h1a = 2*mean(x1*cos(w))
let h1b = 2*mean(x1*sin(w))
let h3a = 2*mean(x1*cos(3*w))
let h3b = 2*mean(x1*sin(3*w))
let k1a = 2*mean(x2*cos(w))
let k1b = 2*mean(x2*sin(w))
let k3a = 2*mean(x2*cos(3*w))
let k3b = 2*mean(x2*sin(3*w))
let gm1_xp_amp_ua  = sqrt(h1a^2 + h1b^2)*1e6
let gm2_xp_amp_ua  = sqrt(k1a^2 + k1b^2)*1e6
let gm1_xp_hd3_pct = 100*sqrt(h3a^2 + h3b^2)/sqrt(h1a^2 + h1b^2)
let gm2_xp_hd3_pct = 100*sqrt(k3a^2 + k3b^2)/sqrt(k1a^2 + k1b^2)
if gm1_xp_amp_ua gt 5 and gm2_xp_amp_ua gt 5
  print gm1_xp_amp_ua gm1_xp_hd3_pct gm2_xp_amp_ua gm2_xp_hd3_pct
end
.endc

.end
