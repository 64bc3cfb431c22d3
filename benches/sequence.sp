* sequence  start, power-down, restart, droop, dip and code step in one run

.include circuits/shaqo.sp

.param trise = 1u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* ramp, then a droop of 0.3 V for 2 us at 23 us and a dip to 2.0 V for 2 us
* at 31 us, each with 100 ns edges
Vdd    vdd    0      PWL(0 0 {trise} {vdd} 23u {vdd} 23.1u {vdd-0.3} 25.1u {vdd-0.3}
+ 25.2u {vdd} 31u {vdd} 31.1u 2.0 33.1u 2.0 33.2u {vdd})
Vmdd   vdd    vdd_ip 0

* reference as a cascoded generator on the supply
Iref   vdd    iref   PWL(0 0 {trise} 10u)
Rref   vdd    iref   10meg
Cref   vdd    iref   1p

* ----------------------------------------------------------------------------
* Scale code
* ----------------------------------------------------------------------------

* 15 from the ramp, 0 at 9 us, 1 at 13 us, and at 39 us the code that the osc
* bench finds nearest 10 MHz: 8 at ff_hot, 7 at tt and ss_cold. On the step
* to 8 the falling bit leads the rising one by 3 ns, so the pins pass through
* 0000 as a level shifter's skew would make them.
Vc3    c3     0      PWL(0 1 9u 1 9.002u 0)
Vc2    c2     0      PWL(0 1 9u 1 9.002u 0 39.003u 0 39.005u 1)
Vc1    c1     0      PWL(0 1 9u 1 9.002u 0 39.003u 0 39.005u 1)
Vc0    c0     0      PWL(0 1 9u 1 9.002u 0 13u 0 13.002u 1)
Vc3h   c3h    0      PWL(0 1 9u 1 9.002u 0 39.003u 0 39.005u 1)
Vc0h   c0h    0      PWL(0 1 9u 1 9.002u 0 13u 0 13.002u 1 39u 1 39.002u 0)

* a logic 1 follows the supply of the driver, through 1 kohm
Bs3    s3d    0      V = v(vdd) * (temper > 100 ? v(c3h) : v(c3))
Bs2    s2d    0      V = v(vdd) * (temper > 100 ? 0 : v(c2)) + v(vdd) * (temper > 100 ? v(c2) * (time < 13u) : 0)
Bs1    s1d    0      V = v(vdd) * (temper > 100 ? 0 : v(c1)) + v(vdd) * (temper > 100 ? v(c1) * (time < 13u) : 0)
Bs0    s0d    0      V = v(vdd) * (temper > 100 ? v(c0h) : v(c0))
Rs3    s3d    s3     1k
Rs2    s2d    s2     1k
Rs1    s1d    s1     1k
Rs0    s0d    s0     1k

.include benches/loads.sp

Xdut vdd_ip 0 iref s3 s2 s1 s0 i_p i_n q_p q_n ready shaqo

.control
save i(vmip) i(vmin) i(vmqp) i(vmqn) i(vmdd) v(vdd) v(ready)
tran 2n 47u 0 2n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
let i_vdd = i(vmdd)
let v_vdd = v(vdd)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat i_p i_n q_p q_n i_vdd v_vdd ready
.endc
.end
