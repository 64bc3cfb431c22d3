* nearest  the scale code nearest 10 MHz, for the benches that judge rows there
*
* Included after the circuit and before the bench's own control section, which
* runs after this one. It leaves the scale pins at the chosen code, the circuit
* reset and the code in the shell variable code. The bench sets n1node and
* vcmnode to the names of n1 and vcm. fo is read on n1 against its own mean,
* because the pins carry the servos' DC while those settle after the hold,
* and n1 sits a few mV from vcm, either of which can keep a small start from
* crossing.

.control
save v($n1node) v($vcmnode)

* ----------------------------------------------------------------------------
* Code 6, then the code that the square-root law puts nearest 10 MHz
* ----------------------------------------------------------------------------

* Each trial reads ten periods from 3.8 us, while the envelope still grows
* after the hold ends near 2 us to 3 us, with steps of up to 2 ns. fo moves
* with the amplitude and the step by well under 1 %, against the 8 % between
* neighbouring codes.
tran 2n 5.4u 0 2n
let vn1 = v($n1node) - v($vcmnode)
meas tran vn1_mean avg vn1 from=3.8u to=5.4u
let vn1 = vn1 - vn1_mean
let ta = 0
let tb = 0
meas tran ta when vn1=0 rise=1 td=3.8u
meas tran tb when vn1=0 rise=11 td=3.8u
set best = 6
set best_fo = 1e12
set code = 6
if tb gt ta
  let fo6 = 10/(tb - ta)
  set best_fo = $&fo6
  let fo6_mhz = fo6/1e6
  echo "fo6_mhz = $&fo6_mhz"
  let low = floor(6*(1e7/fo6)^2)
  let high = low + 1
  let guess = low
  if abs(fo6*sqrt(high/6) - 1e7) lt abs(fo6*sqrt(low/6) - 1e7)
    let guess = high
  end
  if guess lt 1
    let guess = 1
  end
  if guess gt 15
    let guess = 15
  end
  set code = $&guess
end

* ----------------------------------------------------------------------------
* Short runs at the predicted code and its neighbour towards 10 MHz
* ----------------------------------------------------------------------------

* The square-root law fails at low codes, where the pairs leave strong
* inversion, so the prediction is measured and its neighbour tried as well.
* A trial code whose start is slow, as code 12 and 13 at ss_cold and 125 C,
* where the envelope falls back after the hold before the loop raises Ib3,
* is read again from 6.8 us of a longer run. A code that gives no oscillation
* even there gives way to its neighbour towards code 6.
* Each pass sets the pins to the code and resets; a pass at a code already
* measured ends the search. The state is kept in shell variables, because
* each reset starts a new plot that does not see the vectors of the last one.
set tries = 0
set done = 0
if $code eq $best
  set done = 1
end
while 1
  set trial = $code
  let rest = $trial
  foreach k 3 2 1 0
    let bval = floor(rest/2^$k)
    let rest = rest - bval*2^$k
    set bval = $&bval
    alterparam b$k = $bval
  end
  reset
  if $done eq 1
    break
  end
  tran 2n 5.4u 0 2n
  let vn1 = v($n1node) - v($vcmnode)
  meas tran vn1_mean avg vn1 from=3.8u to=5.4u
  let vn1 = vn1 - vn1_mean
  let ta = 0
  let tb = 0
  meas tran ta when vn1=0 rise=1 td=3.8u
  meas tran tb when vn1=0 rise=11 td=3.8u
  if tb le ta
    tran 2n 8.4u 0 2n
    let vn1 = v($n1node) - v($vcmnode)
    meas tran vn1_mean avg vn1 from=6.8u to=8.4u
    let vn1 = vn1 - vn1_mean
    let ta = 0
    let tb = 0
    meas tran ta when vn1=0 rise=1 td=6.8u
    meas tran tb when vn1=0 rise=11 td=6.8u
  end
  set done = 1
  if tb gt ta
    let fo_trial = 10/(tb - ta)
    if abs(fo_trial - 1e7) lt abs($best_fo - 1e7)
      set best = $trial
      set best_fo = $&fo_trial
    end
    let next = $trial - 1
    if fo_trial lt 1e7
      let next = $trial + 1
    end
    let count = $tries + 1
    set tries = $&count
    if (next ge 1) & (next le 15) & (next ne 6) & (count lt 2)
      set code = $&next
      set done = 0
    end
  else
    let next = $trial - 1
    if $trial lt 6
      let next = $trial + 1
    end
    let count = $tries + 1
    set tries = $&count
    if (next ne 6) & (count lt 2)
      set code = $&next
      set done = 0
    end
  end
  if $done eq 1
    set code = $best
  end
end
.endc
