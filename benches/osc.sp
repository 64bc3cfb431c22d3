* osc  whole oscillator at the scale code nearest 10 MHz

.include circuits/shaqo.sp
.include benches/harness.sp

Xdut vdd 0 iref s3 s2 s1 s0 i_p i_n q_p q_n shaqo

.control
save i(vmip) i(vmin) i(vmqp) i(vmqn) i(vdd) v(vdd) v(xdut.n1) v(xdut.vcm)

* The loop's output and proportional devices, and gm2's ib3 diode, by their
* schematic names: the loop's share of Ib3 is printed for the record.
save @n.xdut.xagc.xnoc.nsg13_hv_nmos[ids] @n.xdut.xagc.xpp.nsg13_hv_pmos[ids]
save @n.xdut.xcore.xgm2.xpref.nsg13_hv_pmos[ids]

* ----------------------------------------------------------------------------
* Code 6, then the code that the square-root law puts nearest 10 MHz
* ----------------------------------------------------------------------------

tran 1n 7u 0 1n
let ta = 0
let tb = 0
meas tran ta when i(vmip)=0 rise=1 td=5u
meas tran tb when i(vmip)=0 rise=11 td=5u
let trial = 6
let best_fo = 1e12
if tb > ta
  let fo6 = 10/(tb - ta)
  let best_fo = fo6
  let guess = 6*(1e7/fo6)^2
  let low = floor(guess)
  let high = low + 1
  let trial = low
  if abs(fo6*sqrt(high/6) - 1e7) lt abs(fo6*sqrt(low/6) - 1e7)
    let trial = high
  end
  if trial lt 1
    let trial = 1
  end
  if trial gt 15
    let trial = 15
  end
  let fo6_mhz = fo6/1e6
  echo "fo6_mhz = $&fo6_mhz"
end

* ----------------------------------------------------------------------------
* Short runs at the predicted code and its neighbour towards 10 MHz
* ----------------------------------------------------------------------------

* The square-root law fails at low codes, where the pairs leave strong
* inversion, so the prediction is measured and its neighbour tried as well.
* The search state is kept in shell variables, because each reset starts a
* new plot that does not see the vectors of the last one.
set trial = $&trial
set best_fo = $&best_fo
set best = 6
set tries = 0
while $tries lt 2
  if $trial eq 6
    break
  end
  let bit3 = floor($trial/8)
  let bit2 = floor($trial/4) - 2*bit3
  let bit1 = floor($trial/2) - 2*floor($trial/4)
  let bit0 = $trial - 2*floor($trial/2)
  set bit3 = $&bit3
  set bit2 = $&bit2
  set bit1 = $&bit1
  set bit0 = $&bit0
  alterparam b3 = $bit3
  alterparam b2 = $bit2
  alterparam b1 = $bit1
  alterparam b0 = $bit0
  reset
  tran 1n 7u 0 1n
  let ta = 0
  let tb = 0
  meas tran ta when i(vmip)=0 rise=1 td=5u
  meas tran tb when i(vmip)=0 rise=11 td=5u
  if tb le ta
    break
  end
  let fo_trial = 10/(tb - ta)
  if abs(fo_trial - 1e7) lt abs($best_fo - 1e7)
    set best = $trial
    set best_fo = $&fo_trial
  end
  let next = $trial - 1
  if fo_trial lt 1e7
    let next = $trial + 1
  end
  if next lt 1
    break
  end
  if next gt 15
    break
  end
  set trial = $&next
  let count = $tries + 1
  set tries = $&count
end
set code = $best
let bit3 = floor($code/8)
let bit2 = floor($code/4) - 2*bit3
let bit1 = floor($code/2) - 2*floor($code/4)
let bit0 = $code - 2*floor($code/2)
set bit3 = $&bit3
set bit2 = $&bit2
set bit1 = $&bit1
set bit0 = $&bit0
alterparam b3 = $bit3
alterparam b2 = $bit2
alterparam b1 = $bit1
alterparam b0 = $bit0
reset

* ----------------------------------------------------------------------------
* Final run
* ----------------------------------------------------------------------------

tran 1n 20u 0 1n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
let i_vdd = -i(vdd)
let v_vdd = v(vdd)
let v1 = v(xdut.n1) - v(xdut.vcm)
let i_loop = abs(@n.xdut.xagc.xnoc.nsg13_hv_nmos[ids])
let i_prop = abs(@n.xdut.xagc.xpp.nsg13_hv_pmos[ids])
let i_ib3 = abs(@n.xdut.xcore.xgm2.xpref.nsg13_hv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata osc.dat i_p i_n q_p q_n i_vdd v_vdd v1 i_loop i_prop i_ib3
echo "code = $code"
.endc
.end
