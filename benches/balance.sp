* balance  I and Q balance loop after a step of C1
* ----------------------------------------------------------------------------
* balance.sp  balance loop step at code 6
* ----------------------------------------------------------------------------

.include circuits/shaqo.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Blocks joined as in the top level
* ----------------------------------------------------------------------------

Xmode vdd_ip 0 s3 s2 s1 s0 ok pd arm shaqo_mode
Xbias vdd_ip 0 iref s3 s2 s1 s0 pd arm ib1 ib2 ib3 itarget iota iint ihr vcm
+ vbnc vbpc hold shaqo_bias
Xhead vdd_ip 0 ihr vcm pd ok shaqo_headroom
Xcore vdd_ip 0 n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n idet_i
+ idet_q mute mute_n vbal vbref pd shaqo_core
Xhold vdd_ip 0 n1 n2 n3 vcm hold mute mute_n ready shaqo_hold
Xagc vdd_ip 0 idet_i idet_q itarget iota iint ib3 vcm vbnc vbpc hold s3 s2 s1
+ s0 vbal vbref shaqo_agc

* ----------------------------------------------------------------------------
* Imbalance
* ----------------------------------------------------------------------------

* 150 fF (10 % of C1) is switched onto n1 at 12 us, which raises I2/I1 by
* about 11 % until the balance loop takes it back. The capacitor rests at vcm
* while it is off, so the switch adds little charge to n1.
Vstep   step    0       PWL(0 0 12u 0 12.01u 1)
Sstep   n1      cstep   step    0       swstep
Cstep   cstep   vcm     150f
Rstep   cstep   vcm     10meg
.model swstep sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
save i(vmip) i(vmqp) v(vbal) v(vbref) v(hold)

tran 2n 26u 0 2n
let i_p = i(vmip)
let q_p = i(vmqp)
let vbal_mv = (v(vbal) - v(vbref)) * 1e3
set wr_singlescale
set wr_vecnames
wrdata balance.dat i_p q_p vbal_mv

* ----------------------------------------------------------------------------
* I2/I1 over 1 us windows
* ----------------------------------------------------------------------------

* Peak-to-peak over ten periods holds within 0.1 % of the fitted amplitude at
* this THD, which is enough for the loop's step.
foreach start 8 10 12.2 13 14 15 16 18 20 22 24
  let from = $start * 1e-6
  let to = from + 1e-6
  let ipp = 0
  let qpp = 0
  meas tran ipp pp i(vmip) from=$&from to=$&to
  meas tran qpp pp i(vmqp) from=$&from to=$&to
  if ipp > 0
    let ratio = qpp / ipp
    let i1_ua = ipp * 0.5e6
    echo "window $start us: i2_i1 = $&ratio, i1_ua = $&i1_ua"
  end
  let vb = 0
  meas tran vb avg v(vbal) from=$&from to=$&to
  let vr = 0
  meas tran vr avg v(vbref) from=$&from to=$&to
  let vdiff_mv = (vb - vr) * 1e3
  echo "window $start us: vbal - vbref = $&vdiff_mv mV"
end
.endc
.end
