servo: copy stage DC servo, pin DC and settling under a feed imbalance
* ----------------------------------------------------------------------------
* servo.sp  copy stage servo testbench
* ----------------------------------------------------------------------------

.include circuits/copy.sp

.param iq_copy   = 16.25u
.param signal    = 9.5u
.param imbalance = 4u

* ----------------------------------------------------------------------------
* Supplies and biases
* ----------------------------------------------------------------------------

* Every source ramps up over 1 us from zero, as at power-up, because the
* stage has no operating point that ngspice finds reliably once the servo
* closes its loop. The mute holds the servo until 3 us, as the hold does.
Vdd     vdd     0       PWL(0 0 1u {vdd})
Vbnc    vbnc    0       PWL(0 0 1u 1.25)
Vbpc    vbpc    0       PWL(0 0 1u {vdd-1.35})
Vload   vload   0       {vdd/2}
Vdet    det     0       1.65
Vmute   mute    0       PWL(0 0 1u {vdd} 3u {vdd} 3.01u 0)
Vmuten  mute_n  0       PWL(0 0 3u 0 3.01u {vdd})

* ----------------------------------------------------------------------------
* Stage under test, fed as gm1 feeds it
* ----------------------------------------------------------------------------

* pos_p is sunk and neg_n sourced with iq_copy and opposite halves of a
* 10 MHz signal of 4 x signal at the pins. The pos half steps by imbalance
* at 5 us, so out_p and out_n open by 4 x imbalance until the servo closes.
Bpos    pos_p   0       I = min(time/1u, 1) * ({iq_copy} + {signal/2} * sin(2*pi*10meg*time))
Bstep   pos_p   0       I = (time > 5u) * {imbalance}
Bneg    vdd     neg_n   I = min(time/1u, 1) * ({iq_copy} - {signal/2} * sin(2*pi*10meg*time))
Xcw_p   pos_p   0       cparasitic c=10f
Xcw_n   neg_n   0       cparasitic c=10f
Xdut    vdd 0 pos_p neg_n out_p out_n det vbnc vbpc mute mute_n 0
+ shaqo_copy

Vop     out_p   load_p  0
Rop     load_p  vload   1k
Cop     load_p  vload   2p
Von     out_n   load_n  0
Ron     load_n  vload   1k
Con     load_n  vload   2p

.control
save i(vop) i(von) v(xdut.trim_d) v(xdut.trim)

* ----------------------------------------------------------------------------
* Start and a step of the feed imbalance under the signal
* ----------------------------------------------------------------------------

* Each figure is a mean over whole periods of the signal.
tran 2n 12u 0 2n
let i_p = i(vop)
let i_n = i(von)
let trim_d = v(xdut.trim_d)
let trim = v(xdut.trim)
meas tran release_p avg i_p from=3.05u to=3.25u
meas tran start_p avg i_p from=4u to=5u
meas tran start_n avg i_n from=4u to=5u
meas tran step_p avg i_p from=5.1u to=5.3u
meas tran half_p avg i_p from=6u to=6.5u
meas tran late_p avg i_p from=7u to=8u
meas tran final_p avg i_p from=10u to=12u
meas tran final_n avg i_n from=10u to=12u
meas tran swing_p pp i_p from=10u to=12u
meas tran trim_d_v avg trim_d from=10u to=12u
meas tran trim_d_ripple_v pp trim_d from=11.5u to=12u
meas tran trim_v avg trim from=10u to=12u
let release_p_ua = release_p * 1e6
let start_p_ua = start_p * 1e6
let start_n_ua = start_n * 1e6
let step_p_ua = step_p * 1e6
let half_p_ua = half_p * 1e6
let late_p_ua = late_p * 1e6
let final_p_ua = final_p * 1e6
let final_n_ua = final_n * 1e6
let amp_p_ua = swing_p * 0.5e6
let trim_d_ripple_mv = trim_d_ripple_v * 1e3
print release_p_ua start_p_ua start_n_ua step_p_ua half_p_ua late_p_ua final_p_ua final_n_ua
print amp_p_ua trim_d_v trim_v trim_d_ripple_mv
set wr_singlescale
set wr_vecnames
wrdata servo.dat i_p i_n trim_d trim
.endc
.end
