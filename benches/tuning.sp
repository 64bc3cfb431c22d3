* tuning  fo and I2/I1 at scale codes 1, 6 and 15

.include circuits/shaqo.sp
.include benches/harness.sp

Xdut vdd_ip 0 iref s3 s2 s1 s0 i_p i_n q_p q_n ready shaqo

.control
save i(vmip) i(vmin) i(vmqp) i(vmqn)
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Code 1
* ----------------------------------------------------------------------------

alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 1
reset
tran 2n 20u 0 2n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
wrdata tuning1.dat i_p i_n q_p q_n

* ----------------------------------------------------------------------------
* Code 6
* ----------------------------------------------------------------------------

alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 0
reset
tran 2n 10u 0 2n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
wrdata tuning6.dat i_p i_n q_p q_n

* ----------------------------------------------------------------------------
* Code 15
* ----------------------------------------------------------------------------

alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
tran 1n 12u 0 1n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
wrdata tuning15.dat i_p i_n q_p q_n
.endc
.end
