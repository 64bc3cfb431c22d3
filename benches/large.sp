large: fundamental gm1 and gmf at the loop's own amplitude over the codes
* ----------------------------------------------------------------------------
* large.sp  large-signal testbench of gm1 and the follower
* ----------------------------------------------------------------------------

.include circuits/copy.sp
.include circuits/gm1.sp
.include circuits/follower.sp

.param vcm_level = 1.5

* ----------------------------------------------------------------------------
* Supplies and biases
* ----------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vcm     vcm     0       {vcm_level}
Vbnc    vbnc    0       1.25
Vbpc    vbpc    0       {vdd-1.35}
Vload   vload   0       {vdd/2}
Vhold   hold    0       1.5
Vdet    det     0       1.65

* code 6 values, altered for each code below
Iib1    ib1     0       8.5u
Iib2    ib2     0       13u

* ----------------------------------------------------------------------------
* gm1 with its copy stage
* ----------------------------------------------------------------------------

Vsig1   sig1    vcm     dc 0 ac 1 sin(0 10m 10meg)
Xgm1    vdd 0 sig1 vcm xp xn i_p i_n idet_i ib2 vbnc vbpc 0 vdd 0 shaqo_gm1

Vxp     xp      hold    0
Vxn     xn      hold    0
Vdeti   idet_i  det     0
Vip     i_p     load_ip 0
Rip     load_ip vload   1k
Cip     load_ip vload   2p
Vin     i_n     load_in 0
Rin     load_in vload   1k
Cin     load_in vload   2p

* ----------------------------------------------------------------------------
* Follower with its copy stage
* ----------------------------------------------------------------------------

Vf      f       0       dc {vcm_level} ac 1 sin({vcm_level} 10m 10meg)
Xfol    vdd 0 f z1 z2 zc q_p q_n idet_q ib1 vcm vbnc vbpc 0 vdd vbal vbref
+ 0 shaqo_follower

* balance steering at the middle of its span
Vbref   vbref   0       1.1
Vbal    vbal    vbref   0

Vz1     z1      0       1.5
Vz2     z2      0       1.5
Vzc     zc      0       1.5
Vdetq   idet_q  0       1.65
Vqp     q_p     load_qp 0
Rqp     load_qp vload   1k
Cqp     load_qp vload   2p
Vqn     q_n     load_qn 0
Rqn     load_qn vload   1k
Cqn     load_qn vload   2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set fund = 10e6
save i(vxp) i(vxn) i(vip) i(vf) i(vzc) i(vdd)

* Each code is driven at the loop's own internal amplitude and near its own
* frequency: I1 = If = 10 uA peak, or 0.4 of the gm1 tail where the target
* clamp acts, at 10 MHz scaled by gm1 against code 6. The drive is set from
* the small-signal gm and then corrected once from the measured fundamental.
* Values cross plots as variables.
set ratio6 = 0
set pmos_gm1 = ( xgm1.xptail xgm1.xpsrcp xgm1.xpsrcn xgm1.xm1 xgm1.xm2 xgm1.xpcasp xgm1.xpcasn xgm1.xpspos xgm1.xpsneg xgm1.xpcneg )
set nmos_gm1 = ( xgm1.xncas1 xgm1.xncas2 xgm1.xndio1 xgm1.xndio2 xgm1.xncasp xgm1.xnoutp xgm1.xncasn xgm1.xnoutn xgm1.xnfpos xgm1.xncpos xgm1.xnfneg xgm1.xncneg )
set pmos_fol = ( xfol.xp_ib_feed xfol.xp_ib_sink xfol.xp_ib_sink_c xfol.xp_m2 xfol.xp_m4 )
set nmos_fol = ( xfol.xn_sink_ref xfol.xn_sink xfol.xn_m1 xfol.xn_m3 )
foreach code 6 1 3 15
  let nc = $code
  let ib1v = 8.5e-6*nc/6
  let ib2v = 13e-6*nc/6
  alter iib1 dc = $&ib1v
  alter iib2 dc = $&ib2v
  let target = 10e-6
  if 0.4*52e-6*nc/6 lt target
    let target = 0.4*52e-6*nc/6
  end
  set target = "$&target"

  * gm/Id of the pair and of the follower's output devices, and the smallest
  * margin Vds - Vdsat over the devices of gm1 and the follower
  op
  let gmid_pair = @n.xgm1.xm1.nsg13_hv_pmos[gm]/abs(@n.xgm1.xm1.nsg13_hv_pmos[ids])
  let gmid_m3 = @n.xfol.xn_m3.nsg13_hv_nmos[gm]/abs(@n.xfol.xn_m3.nsg13_hv_nmos[ids])
  let gmid_m4 = @n.xfol.xp_m4.nsg13_hv_pmos[gm]/abs(@n.xfol.xp_m4.nsg13_hv_pmos[ids])
  echo gmid_pair_c$code = $&gmid_pair
  echo gmid_m3_c$code = $&gmid_m3
  echo gmid_m4_c$code = $&gmid_m4
  let gm34 = @n.xfol.xn_m3.nsg13_hv_nmos[gm]/@n.xfol.xp_m4.nsg13_hv_pmos[gm]
  let iq_ua = abs(@n.xfol.xn_m3.nsg13_hv_nmos[ids])*1e6
  echo gm3_gm4_c$code = $&gm34
  echo iq_ua_c$code = $&iq_ua
  let worst = 10
  set worst_dev = none
  foreach dev $pmos_gm1
    let m = abs(@n.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.{$dev}.nsg13_hv_pmos[vdss])
    if m lt worst
      let worst = m
      set worst_dev = $dev
    end
  end
  foreach dev $nmos_gm1
    let m = abs(@n.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.{$dev}.nsg13_hv_nmos[vdss])
    if m lt worst
      let worst = m
      set worst_dev = $dev
    end
  end
  let headroom_mv = worst*1e3
  echo headroom_gm1_mv_c$code = $&headroom_mv
  echo worst device at code $code: $worst_dev

  let worst = 10
  set worst_dev = none
  foreach dev $pmos_fol
    let m = abs(@n.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.{$dev}.nsg13_hv_pmos[vdss])
    if m lt worst
      let worst = m
      set worst_dev = $dev
    end
  end
  foreach dev $nmos_fol
    let m = abs(@n.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.{$dev}.nsg13_hv_nmos[vdss])
    if m lt worst
      let worst = m
      set worst_dev = $dev
    end
  end
  let headroom_mv = worst*1e3
  echo headroom_fol_mv_c$code = $&headroom_mv
  echo worst device at code $code: $worst_dev

  * small signal
  ac lin 1 1k 1k
  let g1s = real(i(vxp))
  let gfs = real(-i(vf))
  let a1 = $target/g1s
  let a2 = $target/gfs
  set g1s = "$&g1s"
  set gfs = "$&gfs"
  set a1 = "$&a1"
  set a2 = "$&a2"
  if $code eq 6
    set g1s6 = "$&g1s"
  end
  let fc = $fund*g1s/$g1s6
  let tstop = 4/fc
  let tstart = 2/fc
  let tstep = 1/(200*fc)
  set fc = "$&fc"
  set tstop = "$&tstop"
  set tstart = "$&tstart"
  set tstep = "$&tstep"

  * fundamental in phase with the drive, over two periods after two
  foreach pass 1 2
    alter @vsig1[sin] = [ 0 $a1 $fc ]
    alter @vf[sin] = [ 1.5 $a2 $fc ]
    tran $tstep $tstop $tstart $tstep
    linearize i(vxp) i(vip) i(vf)
    let npts = length(time) - 1
    let t   = time[0,npts-1]
    let w   = 2*pi*$fc*t
    let ix  = i(vxp)[0,npts-1]
    let ip  = i(vip)[0,npts-1]
    let iff = -i(vf)[0,npts-1]
    let x1 = 2*mean(ix*sin(w))
    let p1 = 2*mean(ip*sin(w))
    let f1 = 2*mean(iff*sin(w))
    let x1q = 2*mean(ix*cos(w))
    let f1q = 2*mean(iff*cos(w))
    let x3 = sqrt((2*mean(ix*sin(3*w)))^2 + (2*mean(ix*cos(3*w)))^2)
    let f3 = sqrt((2*mean(iff*sin(3*w)))^2 + (2*mean(iff*cos(3*w)))^2)
    if $pass eq 1
      let a1n = $a1*$target/x1
      let a2n = $a2*$target/f1
      set a1 = "$&a1n"
      set a2 = "$&a2n"
    end
  end

  let gm1_ss_ms = $g1s*1e3
  let gmf_ss_ms = $gfs*1e3
  let gm1_ms = x1/$a1*1e3
  let gmf_ms = f1/$a2*1e3
  let ratio = sqrt(gmf_ms/gm1_ms)
  let ratio_ss = sqrt(gmf_ss_ms/gm1_ss_ms)
  if $code eq 6
    set ratio6 = "$&ratio"
  end
  let shift_pct = 100*(ratio/$ratio6 - 1)
  let i1_ua = x1*1e6
  let if_ua = f1*1e6
  let v1_mv = $a1*1e3
  let v2_mv = $a2*1e3
  let ip_gain = p1/x1
  let gm1_hd3_pct = 100*x3/abs(x1)
  let gmf_hd3_pct = 100*f3/abs(f1)
  let gm1_lag_deg = -180/pi*atan(x1q/x1)
  let gmf_lag_deg = -180/pi*atan(f1q/f1)
  if gm1_ms gt 0.01 and gmf_ms gt 0.01
    echo i1_ua_c$code = $&i1_ua
    echo if_ua_c$code = $&if_ua
    echo v1_mv_c$code = $&v1_mv
    echo v2_mv_c$code = $&v2_mv
    let f_mhz = $fc*1e-6
    echo f_mhz_c$code = $&f_mhz
    echo gm1_ss_ms_c$code = $&gm1_ss_ms
    echo gmf_ss_ms_c$code = $&gmf_ss_ms
    echo gm1_ms_c$code = $&gm1_ms
    echo gmf_ms_c$code = $&gmf_ms
    echo ratio_ss_c$code = $&ratio_ss
    echo ratio_c$code = $&ratio
    echo ratio_shift_pct_c$code = $&shift_pct
    echo ip_gain_c$code = $&ip_gain
    echo gm1_hd3_pct_c$code = $&gm1_hd3_pct
    echo gmf_hd3_pct_c$code = $&gmf_hd3_pct
    echo gm1_lag_deg_c$code = $&gm1_lag_deg
    echo gmf_lag_deg_c$code = $&gmf_lag_deg
  else
    echo "error: no fundamental at code $code"
  end
end
.endc

.end
