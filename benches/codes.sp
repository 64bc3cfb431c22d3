* codes  whole oscillator forced to scale codes 5 and 8

.include circuits/shaqo.sp
.include benches/harness.sp

Xdut vdd_ip 0 iref s3 s2 s1 s0 i_p i_n q_p q_n ready shaqo

.control
save i(vmip) i(vmin) i(vmqp) i(vmqn) i(vdd) v(vdd)
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Code 5
* ----------------------------------------------------------------------------

alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 1
reset
tran 1n 16u 0 1n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
let i_vdd = -i(vdd)
let v_vdd = v(vdd)
wrdata codes5.dat i_p i_n q_p q_n i_vdd v_vdd

* ----------------------------------------------------------------------------
* Code 8
* ----------------------------------------------------------------------------

alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
tran 1n 16u 0 1n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
let i_vdd = -i(vdd)
let v_vdd = v(vdd)
wrdata codes8.dat i_p i_n q_p q_n i_vdd v_vdd
.endc
.end
