* agc  amplitude-loop steps of the target alone

.include circuits/shaqo.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Core, bias and loop joined as in the top level
* ----------------------------------------------------------------------------

Xbias vdd 0 iref s3 s2 s1 s0 ib1 ib2 ib3 itarget_bias iota vcm vbnc vbpc
+ shaqo_bias
Xcore vdd 0 n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n idet_i idet_q
+ shaqo_core
Xagc vdd 0 idet_i idet_q itarget iota ib3 vcm vbnc vbpc shaqo_agc

* The bias block's own target output sinks into a diode like the loop's input.
Xtarget_load itarget_bias itarget_bias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Target from the bench
* ----------------------------------------------------------------------------

* 10 uA, then +10 % at 12 us and -10 % of that at 19 us, through 10 Mohm
Vmt     itarget  itsrc  0
Itarget itsrc    0      PWL(0 0 {trise} 10u 12u 10u 12.001u 11u 19u 11u 19.001u 9.9u)
Rtarget itsrc    0      10meg

.control
save i(vmip) i(vmt)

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

tran 1n 26u 0 1n
let i_p = i(vmip)
let target = i(vmt)
set wr_singlescale
set wr_vecnames
wrdata agc.dat i_p target
echo "code = $code"
.endc
.end
