* supply  spur on I1 from 20 mVpp at 1 MHz on the supply

.include circuits/shaqo.sp
.include benches/harness.sp

Xdut vdd_ip 0 iref s3 s2 s1 s0 i_p i_n q_p q_n ready shaqo

.control
set n1node = xdut.n1
set vcmnode = xdut.vcm
.endc
.include benches/nearest.sp

.control
save i(vmip)

* 20 mVpp tone on the supply, once the code is chosen on a quiet supply
alterparam ripple = 10m
reset

* ----------------------------------------------------------------------------
* Final run
* ----------------------------------------------------------------------------

tran 1n 14u 0 1n
let i_p = i(vmip)
set wr_singlescale
set wr_vecnames
wrdata supply.dat i_p
echo "code = $code"
.endc
.end
