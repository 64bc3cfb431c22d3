detector  rectifier, filter, integrator range and proportional copy of shaqo_agc
* ----------------------------------------------------------------------------
* detector.sp  rectifier, filter and loop current range
* ----------------------------------------------------------------------------

.include circuits/agc.sp

* ============================================================================
* Supply and biases
* ============================================================================

Vramp     vdd    0      PWL(0 0 1u {vdd})
Vvcm      vcm    0      1.5
Vbnc      vbnc   0      1.25
Vbpc      vbpc   vdd    -1.35
* integrator hold released
Vhold     hold   0      0

* ============================================================================
* Stimulus
* ============================================================================

* quadrature detector copies, 20 uA peak at 10 MHz, positive into the pins
Idi       0      idet_i SIN(0 20u 10MEG 1.5u 0 0)
Idq       0      idet_q SIN(0 20u 10MEG 1.5u 0 -90)

* Target sink at 3 uA to 8 us, so the integrator rests at its low clamp,
* 13 uA to 16 us for a sweep inside the OTA's linear range, then 25 uA, so
* it runs to its high clamp.
Itg       itarget 0     PWL(0 0 1u 3u 8u 3u 8.001u 13u 16u 13u 16.001u 25u)
Iot       iota   0      PWL(0 0 1u 10u)
Iin       iint   0      PWL(0 0 1u 1.67u)

* ib3 net: gm2's PMOS diode with the fixed part that shaqo_bias sinks
Vm3       ib3add ib3n   0
XL3       ib3n   ib3n   vdd    vdd  sg13_hv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Ifix      ib3n   0      PWL(0 0 1u 14.7u)

* scale pins at code 6, as the 10 uA of iota
Xdut      vdd 0 idet_i idet_q itarget iota iint ib3add vcm vbnc vbpc hold
+ 0 vdd vdd 0 vbal vbref shaqo_agc

.save v(idet_i) v(idet_q) v(xdut.vd) v(xdut.vt) v(xdut.vint) i(Vm3) i(Vramp)
+ @n.xdut.xds.nsg13_hv_pmos[ids] @n.xdut.xsp1.nsg13_hv_pmos[ids]
+ @n.xdut.xsp2.nsg13_hv_pmos[ids]

.control
tran 1n 24u

* ----------------------------------------------------------------------------
* Low clamp: the pin carries the proportional term alone
* ----------------------------------------------------------------------------

* The schematic's device currents give the sum diode (a quarter of the
* rectified sum) and the proportional copy directly.
let p_low = 0
meas tran p_low avg i(Vm3) from=7u to=8u
let sum_q = 0
let prop1 = 0
let prop2 = 0
meas tran sum_q avg @n.xdut.xds.nsg13_hv_pmos[ids] from=7u to=8u
meas tran prop1 avg @n.xdut.xsp1.nsg13_hv_pmos[ids] from=7u to=8u
meas tran prop2 avg @n.xdut.xsp2.nsg13_hv_pmos[ids] from=7u to=8u
let prop = prop1 + prop2
if sum_q > 0
  let rect_avg_ua = 4 * sum_q * 1e6
  print rect_avg_ua
end
if prop > 0
  let p_term_ua = prop * 1e6
  print p_term_ua
  let p_term_ib3c = p_term_ua / 13
  print p_term_ib3c
end

* ripple of the detector voltage at the OTA input, peak over mean
let vd_max = 0
let vd_min = 0
let vd_avg = 0
meas tran vd_max max v(xdut.vd) from=7u to=8u
meas tran vd_min min v(xdut.vd) from=7u to=8u
meas tran vd_avg avg v(xdut.vd) from=7u to=8u
if vd_avg > 0
  let ota_in_ripple_pct = 50 * (vd_max - vd_min) / vd_avg
  print ota_in_ripple_pct
  let ota_in_v = vd_avg
  print ota_in_v
end
let vt_avg = 0
meas tran vt_avg avg v(xdut.vt) from=7u to=8u
if vt_avg > 0
  let target_in_v_3ua = vt_avg
  print target_in_v_3ua
end

* detector pins stay in 1.3 V to 2.0 V
let pin_max = 0
let pin_min = 0
let q_max = 0
let q_min = 0
meas tran pin_max max v(idet_i) from=3u to=8u
meas tran pin_min min v(idet_i) from=3u to=8u
meas tran q_max max v(idet_q) from=3u to=8u
meas tran q_min min v(idet_q) from=3u to=8u
if pin_max > 0
  let idet_pin_max_v = max(pin_max, q_max)
  let idet_pin_min_v = min(pin_min, q_min)
  print idet_pin_max_v
  print idet_pin_min_v
end

* ----------------------------------------------------------------------------
* High clamp, pin current counted positive when the block sinks
* ----------------------------------------------------------------------------

let p_high = 1
meas tran p_high avg i(Vm3) from=23u to=24u
if p_high < 1
  let ib3add_high_ua = 0 - p_high * 1e6
  print ib3add_high_ua
  let ib3add_low_ua = 0 - p_low * 1e6
  print ib3add_low_ua
  let loop_low_ua = ib3add_low_ua + p_term_ua
  print loop_low_ua
  let loop_high_ua = ib3add_high_ua + p_term_ua
  print loop_high_ua
end

* integral rate in the linear range, normalised to Ib3c = 13 uA and to the
* relative error at the OTA input
* levels 1 uA and 3 uA below the low clamp's, whatever the proportional
* term puts there
let t_a = 0
let t_b = 0
let level_a = p_low - 1u
let level_b = p_low - 3u
meas tran t_a when i(Vm3)=$&level_a fall=1 from=8u to=16u
meas tran t_b when i(Vm3)=$&level_b fall=1 from=8u to=16u
if t_b > t_a
  let vt_hi = 0
  meas tran vt_hi avg v(xdut.vt) from=15u to=16u
  let vd_hi = 0
  meas tran vd_hi avg v(xdut.vd) from=15u to=16u
  let err_rel = (vt_hi - vd_hi) / vt_hi
  let ki_per_s = 2u / (t_b - t_a) / 13u / err_rel
  print ki_per_s
end

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* everything vdd gives the block at the low clamp, less the test diode
let i_all = 0
meas tran i_all avg i(Vramp) from=7u to=8u
let idd_agc_ua = (0 - i_all - 14.7u + p_low) * 1e6
print idd_agc_ua
.endc

.end
