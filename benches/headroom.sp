headroom  trip, release, tone, droop, dip and idle current of shaqo_headroom
* ----------------------------------------------------------------------------
* headroom.sp  supply headroom detector on slow and fast supply moves
* ----------------------------------------------------------------------------

.include circuits/headroom.sp

.param code  = 7
.param fall  = 9u
.param droop = 2.0

* ============================================================================
* Supply
* ============================================================================

* Up in 1 us, then a 20 mVpp 1 MHz tone to 8 us. From fall the supply ramps
* to 2.0 V and back over 20 us each way, so a response of 200 ns moves the
* trip by at most 16 mV. The ramp reaches 2.0 V rather than 2.4 V, because
* ok falls below 2.4 V at code 1 at ff_hot. Then the supply steps down to
* droop in 10 ns for 2 us, and dips to 2.0 V in 10 ns for 2 us.
Vsup      vramp  0      PWL(0 0 1u {vdd} {fall} {vdd} {fall + 20u} 2.0 {fall + 21u} 2.0
+                      {fall + 41u} {vdd} {fall + 43u} {vdd} {fall + 43.01u} {droop}
+                      {fall + 45u} {droop} {fall + 45.01u} {vdd} {fall + 47u} {vdd}
+                      {fall + 47.01u} 2.0 {fall + 49u} 2.0 {fall + 49.01u} {vdd}
+                      {fall + 54u} {vdd})
Btone     vsup   vramp  V = time > 1u && time < 8u ? 10m * sin(6.2831853e6 * (time - 1u)) : 0
Vmdd      vsup   vdd    0

* ============================================================================
* Bias inputs
* ============================================================================

* ihr as the bias block's output, 2 uA x N/6, once the supply is up
Iihr      ihr    0      PWL(0 0 1u 0 1.5u {2u * code / 6})

* vcm at the level of the bias bench at each corner (1.456 V at -40 C,
* 1.355 V at 27 C, 1.263 V at 125 C), as a quadratic in temperature
Bvcm      vcm_src 0     V = 1.39198 - 1.46266e-3 * temper + 3.4466e-6 * temper * temper
Vmvcm     vcm_src vcm   0

Xdut      vdd    0      ihr    vcm    0      ok     shaqo_headroom
Cok       ok     0      20f

.save v(vdd) v(ok) i(Vmdd) i(Vmvcm)

.control
set held = 1
set dips = 1

foreach run 1 7 15

* ----------------------------------------------------------------------------
* Trip and release on the slow ramps
* ----------------------------------------------------------------------------

  alterparam code = $run
  alterparam droop = 2.0
  reset
  tran 2n 63u 0 10n
  let level = v(ok) - 0.5 * v(vdd)
  let t_trip = -1
  let t_release = -1
  meas tran t_trip when level=0 fall=1 from=9u to=30u
  meas tran t_release when level=0 rise=1 from=30u to=51u
  let v_trip = -1
  let v_release = -1
  if t_trip > 9u
    meas tran v_trip find v(vdd) at=t_trip
  end
  if t_release > 30u
    meas tran v_release find v(vdd) at=t_release
  end
  if v_trip > 0
    let trip_v_$run = v_trip
    print trip_v_$run
  end
  if v_release > 0
    let release_v_$run = v_release
    print release_v_$run
  end

* ----------------------------------------------------------------------------
* Tone, droop and dip
* ----------------------------------------------------------------------------

* The same sequence again with the droop 100 mV below the trip just found
  if v_trip > 0
    let droop_v = v_trip - 0.1
    alterparam droop = $&droop_v
    reset
    tran 2n 63u 0 10n
    let level = v(ok) - 0.5 * v(vdd)

    let tone_low = -10
    meas tran tone_low min level from=4u to=8u
    if tone_low < 0
      set held = 0
    end

    let t_droop = -1
    meas tran t_droop when level=0 fall=1 from=52u to=54u
    if t_droop > 52u
      let droop_ns_$run = (t_droop - 52u) * 1e9
      print droop_ns_$run
    end

    let dip_high = 10
    let after_low = -10
    meas tran dip_high max v(ok) from=56.5u to=58u
    meas tran after_low min level from=61u to=63u
    if dip_high > 0.3
      set dips = 0
    end
    if after_low < 0
      set dips = 0
    end
  else
    set held = 0
    set dips = 0
  end
end

echo held_at_tone = $held
echo dip_recovered = $dips

* ----------------------------------------------------------------------------
* Supply and vcm current at code 6
* ----------------------------------------------------------------------------

alterparam code = 6
alterparam droop = 2.0
reset
tran 2n 9u 0 10n
let i_supply = 0
let i_vcm = 1
meas tran i_supply avg i(Vmdd) from=8u to=9u
meas tran i_vcm avg i(Vmvcm) from=8u to=9u
if i_supply > 0
  let idd_ua = i_supply * 1e6
  print idd_ua
end
if abs(i_vcm) < 1m
  let vcm_current_na = i_vcm * 1e9
  print vcm_current_na
end

* ----------------------------------------------------------------------------
* Idle with ihr at zero
* ----------------------------------------------------------------------------

alterparam code = 0
alterparam fall = 100u
reset
tran 2n 20u 0 10n
let i_off = 1
let ok_off = -1
meas tran i_off avg i(Vmdd) from=18u to=20u
meas tran ok_off max v(ok) from=0 to=20u
if abs(i_off) < 1m
  let off_current_na = i_off * 1e9
  print off_current_na
end
if ok_off > -1
  let off_ok_max_v = ok_off
  print off_ok_max_v
end
.endc

.end
