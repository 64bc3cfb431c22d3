* supply  spur on I1 from 20 mVpp at 1 MHz on the supply

.include circuits/shaqo.sp
.include benches/harness.sp

Xdut vdd 0 iref s3 s2 s1 s0 i_p i_n q_p q_n shaqo

.control
save i(vmip)

* 20 mVpp tone on the supply
alterparam ripple = 10m
reset

* ----------------------------------------------------------------------------
* Code 6, then the code that the square-root law puts nearest 10 MHz
* ----------------------------------------------------------------------------

tran 1n 7u 0 1n
let ta = 0
let tb = 0
meas tran ta when i(vmip)=0 rise=1 td=5u
meas tran tb when i(vmip)=0 rise=11 td=5u
let code = 6
if tb > ta
  let fo6 = 10/(tb - ta)
  let guess = 6*(1e7/fo6)^2
  let low = floor(guess)
  let high = low + 1
  let code = low
  if abs(fo6*sqrt(high/6) - 1e7) < abs(fo6*sqrt(low/6) - 1e7)
    let code = high
  end
  if code < 1
    let code = 1
  end
  if code > 15
    let code = 15
  end
  let fo6_mhz = fo6/1e6
  echo "fo6_mhz = $&fo6_mhz"
end
set code = $&code
let bit3 = floor(code/8)
let bit2 = floor(code/4) - 2*bit3
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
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

tran 0.5n 20u 0 0.5n
let i_p = i(vmip)
set wr_singlescale
set wr_vecnames
wrdata supply.dat i_p
echo "code = $code"
.endc
.end
